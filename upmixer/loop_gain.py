# ----------------------------------------------------------------------------
# loop_gain.py  loop gain and phase margin of the vcm loop
# ----------------------------------------------------------------------------
"""Opens the bias block's vcm loop at the error amplifier's sense gate and prints
its loop gain, unity-gain frequency and phase margin.

Usage: python3 -m upmixer.loop_gain   (a command bench of signoff)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

SENSE_DEVICE = "xm16"
SENSE_NODE = "svcm"
RECORD = "loop.txt"
ROOT = Path(__file__).resolve().parent.parent


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Opened netlist
# ----------------------------------------------------------------------------

def opened_bias(netlist):
    """Returns the bias subcircuit as bias_open, its sense gate on a port of its own."""
    match = re.search(r"(?ims)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not match:
        raise LoopError("the netlist holds no subcircuit bias")
    ports, body = match.group(1).split(), match.group(2)
    lines, opened = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == SENSE_DEVICE:
            if words[2].lower() != SENSE_NODE:
                raise LoopError(f"{words[0]} has its gate on {words[2]}, not {SENSE_NODE}")
            words[2] = "loop_in"
            line, opened = " ".join(words), opened + 1
        lines.append(line)
    if opened != 1:
        raise LoopError(f"found {opened} instances {SENSE_DEVICE} in bias, not one")
    head = " ".join([".subckt bias_open", *ports, SENSE_NODE, "loop_in"])
    return "\n".join([head, *lines, ".ends bias_open"])


def deck(header, netlist):
    return "\n".join([
        "* vcm loop gain",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'mixer_core.sp'}",
        opened_bias(Path(netlist).read_text()),
        "Vdd vdd 0 {vdd}",
        "xbias vcm vgate nbias vdd 0 sense loop_in bias_open",
        "",
        "* the core's transconductors, on vcm through the 50 ohm baseband pins",
        "xcore bbi_p bbi_n bbq_p bbq_n vdd 0 vdd 0 0 0 mix_p mix_n vdd 0 mixer_core",
        "Rmix_p vdd mix_p 1",
        "Rmix_n vdd mix_n 1",
        "Ri_p vcm bbi_p 50",
        "Ri_n vcm bbi_n 50",
        "Rq_p vcm bbq_p 50",
        "Rq_n vcm bbq_n 50",
        "Cw_vcm vcm 0 20f",
        "",
        "* The inductor closes the loop at DC only, and the source drives the gate above it.",
        "Lbreak sense loop_in 1e6",
        "Cinject loop_in inject 1",
        "Vinject inject 0 dc 0 ac 1",
        ".control",
        "ac dec 40 100 10g",
        "let returned = v(sense)/v(loop_in)",
        f"wrdata {RECORD} real(returned) imag(returned)",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def margins(frequency, returned):
    """Loop gain in dB at the lowest frequency, unity-gain frequency and phase margin.

    returned is the voltage that comes back at the sense node for 1 V at the gate;
    the loop gain is its negative.
    """
    frequency = np.asarray(frequency, float)
    loop = -np.asarray(returned, complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop)):
        raise LoopError("the record is not an increasing sweep of finite values")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below 1")
    if np.real(loop[0]) <= 0:
        raise LoopError("the loop is positive feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError("the loop gain never falls below 1 in the sweep")
    k = below[0]
    low, high = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = low / (low - high)
    unity = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(loop))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 20 * math.log10(magnitude[0]), unity, 180 + math.degrees(phase_at)


def read_record(path):
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if raw.ndim != 2 or raw.shape[1] != 4:
        raise LoopError(f"{path}: expected four columns")
    return raw[:, 0], raw[:, 1] + 1j * raw[:, 3]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        (folder / "loop.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "loop.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
            raise LoopError(f"ngspice failed in {folder}: see loop.log")
        gain_db, unity_hz, margin_deg = margins(*read_record(folder / RECORD))
    except (KeyError, LoopError, subprocess.TimeoutExpired) as error:
        print(f"loop_gain failed: {error!r}", file=sys.stderr)
        return 1
    print(f"loop_gain_db = {gain_db:.2f}")
    print(f"unity_mhz = {unity_hz / 1e6:.4f}")
    print(f"phase_margin_deg = {margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
