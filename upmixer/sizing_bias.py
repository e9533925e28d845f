# ----------------------------------------------------------------------------
# sizing_bias.py  bias block sizes and reference current per corner
# ----------------------------------------------------------------------------
"""Derives the bias block's sizes and writes the reference current of each corner.

Usage: python3 -m upmixer.sizing_bias
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from upmixer import gmid, kit

BIAS = kit.ROOT / "circuits" / "bias.sp"
GM = kit.ROOT / "circuits" / "gm.sp"
QUAD = kit.ROOT / "circuits" / "quad.sp"
CORE = kit.ROOT / "circuits" / "mixer_core.sp"
DRIVER = kit.ROOT / "circuits" / "out_driver.sp"
STARTUP = kit.ROOT / "benches" / "startup.sp"
REFERENCE = kit.ROOT / "upmixer" / "data" / "reference_current.toml"
COMMAND = "python3 -m upmixer.sizing_bias"

# targets
BRANCH_A = 25e-6
RATIO_K = 4
REPLICA_SCALE = 4
DRIVER_TAIL_A = 8e-3
TAIL_VDS_V = 0.29
INPUT_VDS_V = 0.37
RPPD_WIDTH_UM = 1.0

SWEEP_START_A, SWEEP_STOP_A, SWEEP_STEP_A = 2e-6, 80e-6, 0.1e-6


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def device(path, name):
    """Returns (nodes, model, {parameter: value}) of one instance line."""
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == name.lower():
            model_index = next(k for k, word in enumerate(words) if word.startswith(("sg13_", "rppd", "rsil", "cap_")))
            parameters = {}
            for word in words[model_index + 1:]:
                key, value = word.split("=")
                parameters[key.lower()] = value
            return words[1:model_index], words[model_index], parameters
    raise SystemExit(f"{path.name} has no instance {name}")


def microns(value):
    return float(value.rstrip("u"))


def card(name, nodes, model, parameters):
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())])


# ----------------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------------

def resistance(model, width_um, length_um, corner="tt"):
    body = "\n".join([
        "V1 a 0 dc 0.1",
        f"XR1 a 0 0 {model} w={width_um}u l={length_um}u",
        ".control", "op", "let ohm = -0.1/i(v1)", "print ohm", ".endc",
    ])
    return kit.run(body, corner, kit.ROOT / "build" / "sizing" / f"res_{model}_{corner}")["ohm"]


def opened_loop(corner, resistor_length_um=None):
    """Loop current and probe current with the core's loop opened at the XM1 diode.

    A test current feeds the XM1 diode. XM3's drain is held at ngate, as in the
    closed loop, and the loop closes where XM3 returns the test current.
    The cascodes' gate line is fed twice the test current, as XM10 feeds it at
    the crossing. Fed from pgate through XM10, the opened loop also has a
    solution with no current, and the sweep found it at sf_85C_1v08.
    """
    names = ("XM1", "XM2", "XM20", "XM21", "XR1", "XM3", "XM4", "XM11", "XR23")
    cards = {name: device(BIAS, name) for name in names}
    if resistor_length_um is not None:
        cards["XR1"][2]["l"] = f"{resistor_length_um:.3f}u"
    _, probe_model, probe_parameters = device(STARTUP, "XMprobe")

    def as_built(name):
        nodes, model, parameters = cards[name]
        return card(name, ["0" if node == "vss" else node for node in nodes], model, parameters)

    body = "\n".join([
        "Vdd vdd 0 dc {vdd}",
        "Itest vdd test dc 10u",
        "Vtest test ngate dc 0",
        "Fgate vdd vgate Vtest 2",
        *(as_built(name) for name in names if name != "XM3"),
        card("XM3", ["return", "pgate", "vdd", "vdd"], *cards["XM3"][1:]),
        "Ehold return_in 0 ngate 0 1",
        "Vreturn return_in return dc 0",
        card("XMprobe", ["probe", "pgate", "vdd", "vdd"], probe_model, probe_parameters),
        "Vprobe probe 0 dc 0",
        ".control",
        f"dc itest {SWEEP_START_A} {SWEEP_STOP_A} {SWEEP_STEP_A}",
        "wrdata loop.txt i(vreturn) i(vprobe)",
        ".endc",
    ])
    folder = kit.ROOT / "build" / "sizing" / f"bias_loop_{corner}"
    kit.run(body, corner, folder)
    raw = np.loadtxt(folder / "loop.txt")
    test, returned, probe = raw[:, 0], -raw[:, 1], raw[:, 3]
    excess = returned - test
    # the stable crossing is the one where the return falls below the test current
    falling = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if len(falling) != 1:
        raise kit.SimulationError(f"{corner}: the opened loop crosses {len(falling)} times, not once")
    k = falling[0]
    share = excess[k] / (excess[k] - excess[k + 1])
    loop_a = test[k] + share * (test[k + 1] - test[k])
    probe_a = probe[k] + share * (probe[k + 1] - probe[k])
    return loop_a, probe_a


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def core_sizes():
    """XM1 at the driver input's length and current density, then XR1 for BRANCH_A at tt."""
    _, _, pair = device(DRIVER, "XM1")
    length_um = microns(pair["l"])
    density = DRIVER_TAIL_A / (microns(pair["w"]) * 1e-6)
    width_um = BRANCH_A / density * 1e6
    table = gmid.sweep("tt", lengths_um=(length_um,), vds=0.5)[length_um]
    gm_id = float(np.interp(density, table["id_w"], table["gm_id"]))
    # gm of XM1 is (2/R)(1 - 1/sqrt(K)), so R = 1/gm for K = 4
    ohm = 2 * (1 - 1 / math.sqrt(RATIO_K)) / (gm_id * BRANCH_A)
    sheet = resistance("rppd", RPPD_WIDTH_UM, 10.0) / 10.0
    print(f"XM1 unit         W = {width_um:.2f} um at L = {length_um} um, {density:.1f} A/m, gm/ID {gm_id:.1f}")
    print(f"XR1 first guess  {ohm:.0f} ohm, rppd l = {ohm / sheet:.1f} um at w = {RPPD_WIDTH_UM} um")

    # trim the resistor so the closed loop carries the target at tt
    low, high = 0.5 * ohm / sheet, 3.0 * ohm / sheet
    for _ in range(14):
        middle = 0.5 * (low + high)
        loop_a, _ = opened_loop("tt", middle)
        low, high = (middle, high) if loop_a > BRANCH_A else (low, middle)
    trimmed_um = 0.5 * (low + high)
    print(f"XR1 trimmed      rppd w = {RPPD_WIDTH_UM} um, l = {trimmed_um:.1f} um for {BRANCH_A * 1e6:.0f} uA at tt")
    return {"XM1": {"w": f"{width_um:.3g}u", "l": pair["l"]},
            "XM2": {"w": f"{RATIO_K * width_um:.3g}u", "l": pair["l"]},
            "XR1": {"l": f"{trimmed_um:.1f}u"}}


def replica_sizes():
    """Quarter transconductor side, quarter switch and its share of one load."""
    _, _, pair = device(GM, "XM1")
    _, _, degeneration = device(GM, "XR1")
    _, _, switch = device(QUAD, "XM1")
    _, _, load = device(CORE, "XRL1")
    width_um = microns(pair["w"]) / REPLICA_SCALE
    print(f"vcm replica      XM9 w={width_um:g}u l={pair['l']}, XM8 w={microns(switch['w']) / REPLICA_SCALE:g}u "
          f"l={switch['l']}, {REPLICA_SCALE} degenerations and {2 * REPLICA_SCALE} loads in series")
    expected = {
        "XM9": {"w": f"{width_um:g}u", "l": pair["l"], "ng": str(int(pair["ng"]) // REPLICA_SCALE)},
        "XM8": {"w": f"{microns(switch['w']) / REPLICA_SCALE:g}u", "l": switch["l"]},
    }
    for k in range(REPLICA_SCALE):
        expected[f"XR{10 + k}"] = {"w": degeneration["w"], "l": degeneration["l"]}
    for k in range(2 * REPLICA_SCALE):
        expected[f"XR{2 + k}"] = {"w": load["w"], "l": load["l"]}
    return expected


def vgs_at(density, length_um, vds, vsb):
    table = gmid.sweep("tt", lengths_um=(length_um,), vds=round(vds, 3), vsb=round(vsb, 3))[length_um]
    return float(np.interp(density, table["id_w"], table["vgs"]))


def vgate_drop(density, length_um):
    """Drop on XR23 that puts the driver tail at TAIL_VDS_V.

    The diode replica XM11 runs at a higher VDS than the driver's input device,
    and its short channel then needs less VGS, so the drop exceeds the tail VDS.
    """
    vgs_input = vgs_at(density, length_um, INPUT_VDS_V, TAIL_VDS_V)
    drop = TAIL_VDS_V
    for _ in range(3):
        drop = TAIL_VDS_V + vgs_input - vgs_at(density, length_um, vgs_input, drop)
    return drop


def driver_replica_sizes():
    _, _, pair = device(DRIVER, "XM1")
    _, _, tail = device(DRIVER, "XM3")
    fingers = int(tail["ng"])
    branch_a = DRIVER_TAIL_A / fingers
    density = DRIVER_TAIL_A / (microns(pair["w"]) * 1e-6)
    drop = vgate_drop(density, microns(pair["l"]))
    ohm = drop / branch_a
    length_um = ohm / (resistance("rppd", RPPD_WIDTH_UM, 10.0) / 10.0)
    print(f"driver replicas  one finger each, {branch_a * 1e6:.0f} uA a branch, mirror ratio {branch_a / BRANCH_A:g}")
    print(f"XR23             {drop:.3f} V, {ohm:.0f} ohm, rppd l = {length_um:.1f} um for {TAIL_VDS_V} V of tail VDS at tt")
    return {
        "XR23": {"l": f"{length_um:.1f}u"},
        "XM11": {"w": f"{microns(pair['w']) / int(pair['ng']):g}u", "l": pair["l"], "ng": "1"},
        "XM13": {"w": f"{microns(pair['w']) / int(pair['ng']):g}u", "l": pair["l"], "ng": "1"},
        "XM14": {"w": f"{microns(tail['w']) / fingers:g}u", "l": tail["l"], "ng": "1"},
    }


def check(expected):
    """Lists every device of bias.sp whose size differs from the derived one."""
    stale = []
    for name, sizes in expected.items():
        _, _, found = device(BIAS, name)
        for key, value in sizes.items():
            if not math.isclose(microns(found[key]), microns(value), rel_tol=1e-3):
                stale.append(f"{name} {key}={found[key]} (derived {value})")
    return stale


# ----------------------------------------------------------------------------
# Reference current per corner
# ----------------------------------------------------------------------------

def write_reference():
    lines = [
        f"# Generated by {COMMAND}; do not edit.",
        "# Reference current of circuits/bias.sp at each corner of signoff/upconverter.limits.toml",
        "# and benches/crossings.toml,",
        "# from a DC sweep of the reference core with its loop opened at the XM1 diode.",
        "# loop_ua is the core's branch current; probe_ua is what the start-up bench's probe",
        "# (a copy of its PMOS with the drain at 0 V) carries at that point.",
    ]
    for corner in kit.corners():
        loop_a, probe_a = opened_loop(corner)
        lines += ["", f"[{corner}]", f"loop_ua  = {loop_a * 1e6:.3f}", f"probe_ua = {probe_a * 1e6:.3f}"]
        print(f"{corner:14s} loop {loop_a * 1e6:7.2f} uA   probe {probe_a * 1e6:7.2f} uA")
    REFERENCE.parent.mkdir(parents=True, exist_ok=True)
    REFERENCE.write_text("\n".join(lines) + "\n")


def main():
    expected = core_sizes() | replica_sizes() | driver_replica_sizes()
    stale = check(expected)
    for item in stale:
        print(f"stale in bias.sp: {item}")
    write_reference()
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
