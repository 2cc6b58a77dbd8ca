import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import ModelError
from model.channel import FrontEnd
from model.fit import fit_csa, fit_shaper, fit_tracking
from model.spice_data import read_table

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# TRACK AND HOLD
# The track switches are closed from about half a nanosecond after the latch has decided until the
# rising edge. 7 ns stands for that window, which runs from about 6.3 ns at slow to 8.2 ns at fast. The
# tracking fit and the model use the same window, so an error in it moves the fitted tau_track and
# largely cancels.
TRACK_WINDOW = 7e-9
CLOCK_PERIOD = 10e-9

# COMPARATOR NOISE
# kT/C of the two 56 fF holds, an estimate: the preamplifier's own noise in the decision is not simulated.
HOLD_CAPACITANCE = 56e-15
BOLTZMANN = 1.380649e-23


# DECKS
# A command bench gets the corner's models in $SIGNOFF_HEADER and the blocks in $SIGNOFF_NETLIST,
# so each deck drops its own includes of circuits/ and takes the levels above the leaves here.

def parent_subcircuits():
    text = []
    for name in ("csa.spice", "shaper.spice", "comparator.spice", "channel.spice"):
        for line in (ROOT / "circuits" / name).read_text().splitlines():
            if not line.lower().startswith(".include"):
                text.append(line)
    return "\n".join(text)


def kit_subcircuit(name):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{path} has no subcircuit {name}")
    return match.group(0)


def deck_text(bench, nominal):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../circuits/")]
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}"]
    if nominal:
        deck.append(".param MC_MM_SWITCH=0")
    deck += [f".include {os.environ['SIGNOFF_NETLIST']}", parent_subcircuits()]
    if any("sky130_fd_sc_hd__dfxtp_1" in line for line in body):
        deck.append(kit_subcircuit("sky130_fd_sc_hd__dfxtp_1"))
    return "\n".join(deck + body) + "\n"


def run_spice(text, folder, name):
    """Runs one deck in its own folder and returns the figures that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name} in {folder}, exit {result.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered:
            raise ModelError(f"{name} in {folder}: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(bench, folder, nominal=False):
    return run_spice(deck_text(bench, nominal), folder, bench)


def require(figures, name, bench):
    if name not in figures:
        raise ModelError(f"{bench} printed no {name}")
    return figures[name]


# BLOCK PARAMETERS

def read_csa_steps(folder):
    """The CSA outputs at 1 and 4 fC from the charge's arrival at 100 ns, less their baselines."""
    arrival = 100e-9
    times, outputs = None, []
    for name in ("csa_1fc.txt", "csa_4fc.txt"):
        table = read_table(Path(folder) / name, 2)
        before = table[:, 0] < arrival - 1e-9
        if before.sum() < 10 or table[-1, 0] < arrival + 500e-9:
            raise ModelError(f"{name} does not span 100 ns before and 500 ns after the charge")
        baseline = table[before, 1][-200:].mean()
        after = table[:, 0] >= arrival
        times = table[after, 0] - arrival
        outputs.append(table[after, 1] - baseline)
    length = min(len(output) for output in outputs)
    return times[:length], [output[:length] for output in outputs]


def csa_parameters(folder):
    run_deck("csa_step.spice", folder, nominal=True)
    times, outputs = read_csa_steps(folder)

    # Every tenth point of the 0.05 ns grid, over the first 600 ns, is ample for the fit.
    kept = slice(0, 12000, 10)
    return fit_csa(times[kept], [output[kept] for output in outputs], [1e-15, 4e-15])


def shaper_parameters(folder):
    run_deck("shaper_ac.spice", folder, nominal=True)
    table = read_table(Path(folder) / "shaper_ac.txt", 3)
    # Above about 10 MHz the OTA's mirror pole and the comparator's input network add phase that
    # the model leaves out, and the fit up to 15 MHz missed by 3 % at slow. The 1 fC pulse, which
    # peaks near 4 MHz, has little of its energy there.
    band = (table[:, 0] >= 100e3) & (table[:, 0] <= 10e6)
    return fit_shaper(table[band, 0], table[band, 1] + 1j*table[band, 2])


def read_noise_spectrum(folder):
    table = read_table(Path(folder) / "noise_spectrum.txt", 2)
    frequency, density = table[:, 0], table[:, 1]
    if frequency[0] > 10e3 or frequency[-1] < 100e6 or np.any(density <= 0):
        raise ModelError("noise_spectrum.txt must run from 10 kHz or below to 100 MHz or above, "
                         "with a positive density")
    return frequency, density


def noise_spectrum(folder):
    run_deck("front_end_noise.spice", folder, nominal=True)
    return read_noise_spectrum(folder)


def tracking_parameters(folder):
    figures = run_deck("track.spice", folder, nominal=True)
    if "track_failures" in figures:
        raise ModelError("track.spice could not read the held input")
    fractions = np.array([require(figures, f"fraction_{index}", "track.spice") for index in range(1, 7)])
    return fit_tracking(fractions, TRACK_WINDOW)


def nominal_baseline(folder):
    figures = run_deck("baseline.spice", folder, nominal=True)
    return require(figures, "baseline_mv", "baseline.spice")*1e-3


def front_end(work):
    """Nominal block simulations at the corner of $SIGNOFF_HEADER, fitted into the model's parameters."""
    work = Path(work)
    csa = csa_parameters(work / "csa_step")
    shaper = shaper_parameters(work / "shaper_ac")
    frequency, density = noise_spectrum(work / "front_end_noise")
    tau_track = tracking_parameters(work / "track")
    baseline = nominal_baseline(work / "baseline_nominal")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return FrontEnd(
        cf=csa["cf"], tau_rise=csa["tau_rise"], return_current=csa["return_current"],
        linear_range=csa["linear_range"], return_lag=csa["return_lag"], shaper_gain=shaper["shaper_gain"], tau_1=shaper["tau_1"],
        tau_2=shaper["tau_2"], ota_unity_gain=shaper["ota_unity_gain"], baseline=baseline, tau_track=tau_track, track_window=TRACK_WINDOW,
        clock_period=CLOCK_PERIOD,
        comparator_sigma=np.sqrt(2*BOLTZMANN*temperature/HOLD_CAPACITANCE),
        noise_frequency=frequency, noise_density=density,
    )
