#!/usr/bin/env python3
"""Energy a decision of one comparator core with its clock cell, split by the nodes that the supply charges."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import ModelError  # noqa: E402
from model.blocks import ROOT, run_spice  # noqa: E402

# GROUPS
# A device with a terminal on vdd is fed from its group's own zero-volt source. The group is named by
# the net on the device's other terminal.
GROUPS = {
    "comparator_core": {
        "drain_p": "drains", "drain_n": "drains",
        "source": "common_source",
        "latch_p": "latch", "latch_n": "latch", "outp": "latch", "outn": "latch",
        "done_stack": "decision_detect", "undecided": "decision_detect",
    },
    "comparator_clock": {
        "trackb": "switch_drive", "track": "switch_drive",
    },
}
DEFAULT_GROUP = {"comparator_core": "core_other", "comparator_clock": "clock_logic"}
ORDER = ["drains", "common_source", "latch", "decision_detect", "core_other", "switch_drive",
         "clock_logic"]
# The one-core instances of the energy bench, whose supplies are split
INSTANCES = {"comparator_clock": "xclock_one", "comparator_core": "xcore_one"}
PERIODS = 20
PERIOD = 10e-9
START = 20e-9


def energy_deck(header, netlist, supply):
    """The energy bench's own deck on the split netlist, writing every vector for the groups and the wiring."""
    lines = (ROOT / "benches" / "comparator_energy.spice").read_text().splitlines()
    body, saving = [], False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include ../circuits/"):
            continue
        if lowered.startswith(".save") or (saving and lowered.startswith("+")):
            saving = True
            continue
        saving = False
        body.append(line)
        if lowered.startswith("tran "):
            body += ["set filetype=ascii", "write waves.raw all"]
    if not any(line.startswith("write waves.raw") for line in body):
        raise ModelError("comparator_energy.spice has no tran line")
    deck = [lines[0], f".include {header}", f".include {netlist}", f".param vdd={supply}"]
    return "\n".join(deck + body) + "\n", lines


def port_nets(netlist, lines):
    """For each split cell, its ports mapped to the nets of its one-core instance."""
    ports = {}
    for cell, instance in INSTANCES.items():
        header = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.M | re.I)
        line = next((line for line in lines if line.split()[:1] == [instance]), None)
        if not header or not line:
            raise ModelError(f"no subcircuit {cell} or instance {instance}")
        ports[cell] = dict(zip(header.group(1).split(), line.split()[1:-1]))
    return ports


def split_supplies(netlist):
    """The cells with each vdd terminal moved onto its group's rail, and the parasitic capacitors."""
    out, capacitors, cell = [], [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
            out.append(line)
            if cell in GROUPS:
                for group in sorted(set(GROUPS[cell].values()) | {DEFAULT_GROUP[cell]}):
                    out.append(f"V{group} vdd {group}_rail 0")
            continue
        if words and words[0].lower() == ".ends":
            cell = None
        if cell in GROUPS and words and words[0][0] in "Xx" and re.search(r"__[pn]fet_", line):
            drain, gate, source = words[1:4]
            if "vdd" in (drain, source):
                other = source if drain == "vdd" else drain
                rail = GROUPS[cell].get(other, DEFAULT_GROUP[cell]) + "_rail"
                words[1] = rail if drain == "vdd" else drain
                words[3] = rail if source == "vdd" else source
                line = " ".join(words)
        if cell in GROUPS and words and words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((cell, words[1], words[2], words[3]))
        out.append(line)
    return "\n".join(out) + "\n", capacitors


def read_raw(path):
    """Time and every vector of an ASCII rawfile."""
    lines = Path(path).read_text(errors="replace").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    values_at = lines.index("Values:") + 1
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    data = np.array(numbers).reshape(-1, count)
    return dict(zip(names, data.T))


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ModelError(f"unparsed capacitor value {text}")
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12}[match.group(2).lower()]
    return float(match.group(1)) * scale


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist, capacitors = split_supplies(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (work / "cells.spice").write_text(netlist)
    deck, lines = energy_deck(os.environ["SIGNOFF_HEADER"], "cells.spice", supply)
    ports = port_nets(netlist, lines)
    run_spice(deck, work, "energy_by_node")

    waves = read_raw(work / "waves.raw")
    time = waves["time"]
    window = (time >= START) & (time <= START + PERIODS * PERIOD)

    def charge(vector):
        return np.trapezoid(waves[vector][window], time[window])

    def voltage(cell, net):
        name = ports[cell].get(net, f"{INSTANCES[cell]}.{net}")
        if name in ("0", "vss", "gnd"):
            return np.zeros_like(time)
        if f"v({name})" not in waves:
            raise ModelError(f"no waveform for {cell} net {net}")
        return waves[f"v({name})"]

    # SUPPLY CHARGE
    energies = {}
    for group in ORDER:
        core = group == DEFAULT_GROUP["comparator_core"] or group in GROUPS["comparator_core"].values()
        name = f"i(v.{INSTANCES['comparator_core' if core else 'comparator_clock']}.v{group})"
        if name not in waves:
            raise ModelError(f"energy_by_node has no current {name}")
        energies[group] = charge(name) * supply / PERIODS
    total_fj = sum(energies.values()) * 1e15

    # WIRING
    # Each parasitic capacitor is charged by vdd times its capacitance times half its total voltage
    # variation over the window, which counts every rise once.
    wiring = 0.0
    for cell, first, second, size in capacitors:
        difference = voltage(cell, first)[window] - voltage(cell, second)[window]
        wiring += value(size) * supply * np.abs(np.diff(difference)).sum() / 2 / PERIODS

    for group in ORDER:
        print(f"{group}_fj = {energies[group]*1e15:.4g}")
    print(f"total_fj = {total_fj:.4g}")
    print(f"wiring_fj = {wiring*1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"energy_by_node: {error}", file=sys.stderr)
        sys.exit(1)
