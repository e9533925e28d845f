# ----------------------------------------------------------------------------
# model_bench.py  block decks, model figures and transistor comparison
# ----------------------------------------------------------------------------
"""Measures the model's parameters on transistors at one corner and prints its figures.

Usage: python3 -m upmixer.model_bench [corner|mismatch]   (a command bench of signoff)

corner runs the block decks, the sweeps, the noise estimate and LTE-20 at the
corner, and at tt also the whole circuit on transistors for one step near
-6 dBm. mismatch runs the block decks of one mismatch sample and prints its
image, LO feedthrough and LTE-20 figures.
"""

import csv
import json
import os
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

from upmixer import decks, lo_post, model, plan, spectrum, tone_post

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model_blocks.sp"
LO = ROOT / "benches" / "model_lo.sp"
TONE = ROOT / "benches" / "imbalance.sp"

# offset pairs of benches/model_lo.sp for the transfer curve, in multiples of its swing
SWING_V = 0.05
PAIRS = ((1, ("a", "b")), (3, ("p3", "m3")), (5, ("p5", "m5")))

# A switch pair steers its current over about +-0.1 V of gate difference
# (sqrt(2) times its overdrive at tt), so a handover lasts the time that the
# two gates take to cross that band.
STEERING_V = 0.1

# one LO period resampled for its Fourier coefficients
PERIOD_SAMPLES = 4096

# driver steps of benches/model_blocks.sp
DRIVER_STEPS = 18
DRIVER_HOLD_PERIODS = 4
DRIVER_MEASURED_PERIODS = 2

# bench elements whose noise is not the IP's
BENCH_NOISE = ("rl_p", "rl_n", "rqp", "rqs", "ri_p", "ri_n", "rq_p", "rq_n", "rnoise")

# quad Q takes lo_qn on its positive port
POSITIVE = {"i": ("lo_ip", "lo_in"), "q": ("lo_qn", "lo_qp")}

LTE_MODULATIONS = ("qpsk", "16qam")
STEP_PERIODS = 2


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def table(path, columns):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if len(names) != data.shape[1] or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return [data[:, names.index(name)] for name in columns]


def last_period(time, *values):
    """The record's last LO period on an even grid of PERIOD_SAMPLES, so means and FFTs weigh no point twice."""
    grid = time[-1] - lo_post.PERIOD_S + np.arange(PERIOD_SAMPLES) * lo_post.PERIOD_S / PERIOD_SAMPLES
    return [np.interp(grid, time, value) for value in values]


# ----------------------------------------------------------------------------
# Parameters from the block decks
# ----------------------------------------------------------------------------

def handover_compression(folder, pairs):
    """The core's output fundamental over its transconductor current, at each pair's amplitude, over its value at zero.

    The quads steer a larger current later, because the gm drains must move
    further at each handover, so the core's output fundamental compresses
    faster than the transconductor current does (a3 of -0.19 against -0.23
    per V^2 of a1 at tt). Pairs a and b, p3 and m3, p5 and m5 offset both paths
    alike, so this ratio is the two paths' together: the fundamental over the
    one that each path's current would give through its steering of runs a to
    d. Its value at zero comes from a fit in even powers of the amplitude.
    """
    steering = steering_harmonics(folder)
    unit = {path: complex(steering[path]["steering_re"][1], steering[path]["steering_im"][1]) for path in ("i", "q")}
    amplitudes, ratios = [], []
    for size, (plus, minus) in pairs:
        records = [table(folder / f"model_lo_{run}.txt", ("time", "core", "i_gm", "q_gm")) for run in (plus, minus)]
        (time, core_plus, i_plus, q_plus), (other, core_minus, i_minus, q_minus) = records
        if len(time) != len(other) or not np.allclose(time, other):
            raise BenchError(f"runs {plus} and {minus} have different time grids")
        core, i_current, q_current = last_period(time, (core_plus - core_minus) / 2,
                                                 (i_plus - i_minus) / 2, (q_plus - q_minus) / 2)
        expected = np.mean(i_current) * unit["i"] + np.mean(q_current) * unit["q"]
        if abs(expected) == 0:
            raise BenchError(f"runs {plus} and {minus} give no transconductor current difference")
        fundamental = np.fft.fft(core)[1] / PERIOD_SAMPLES
        amplitudes.append(SWING_V * size)
        ratios.append(float(np.real(fundamental * np.conj(expected))) / abs(expected) ** 2)
    amplitudes = np.array(amplitudes)
    at_zero = np.linalg.solve(amplitudes[:, None] ** (2 * np.arange(len(pairs))), ratios)[0]
    return np.array(ratios) / at_zero


def transconductor(folder, path, load_ohm, runs):
    """Polynomial of the core's output voltage against one path's DC input, under switching.

    Each pair of runs at +-x gives the odd part of the mean transconductor
    current from its difference and the even part from its sum. The core's
    differential output voltage at DC is half the differential current times
    the differential load, so u = load / 2 * i. The odd part also takes the
    quads' handover compression. With two pairs the fit stops at the cube.
    """
    pairs = PAIRS[:runs // 2 - 1]
    amplitudes = SWING_V * np.array([size for size, _ in pairs], float)
    compression = handover_compression(folder, pairs)
    odd, even = [], []
    for (_, (plus, minus)), factor in zip(pairs, compression):
        records = [table(folder / f"model_lo_{run}.txt", ("time", f"{path}_gm")) for run in (plus, minus)]
        (time, gm_plus), (other, gm_minus) = records
        if len(time) != len(other) or not np.allclose(time, other):
            raise BenchError(f"runs {plus} and {minus} have different time grids")
        odd_gm, even_gm = last_period(time, (gm_plus - gm_minus) / 2, (gm_plus + gm_minus) / 2)
        odd.append(load_ohm / 2 * np.mean(odd_gm) * factor)
        even.append(load_ohm / 2 * np.mean(even_gm))
    powers = np.arange(len(pairs))
    odd_terms = np.linalg.solve(amplitudes[:, None] ** (2 * powers + 1), odd)
    even_terms = np.linalg.solve(amplitudes[:, None] ** (2 * powers), even)
    coefficients = np.zeros(model.POLYNOMIAL_TERMS)
    coefficients[1:2 * len(pairs):2] = odd_terms
    coefficients[0:2 * len(pairs):2] = even_terms
    return list(coefficients)


def crossings(folder, vdd):
    """Handover instants and steering times of both paths over the last LO period."""
    waves = lo_post.read_waves(folder / "model_lo_a.txt")
    time = waves["time"]
    start = time[-1] - lo_post.PERIOD_S
    result = {}
    for path, (positive, negative) in POSITIVE.items():
        gap = lo_post.PATHS[path]["gap"]
        events = [event for event in lo_post.path_events(waves, path, vdd) if start <= event[0] < time[-1]]
        found = {}
        for when, _, outgoing, incoming in events:
            role = {(gap, positive): "on_positive", (positive, gap): "off_positive",
                    (gap, negative): "on_negative", (negative, gap): "off_negative"}.get((outgoing, incoming))
            if role is None or role in found:
                raise BenchError(f"path {path}: handover {outgoing} to {incoming} out of pattern")
            found[role] = (when, steering(time, waves[f"v({outgoing})"], waves[f"v({incoming})"], when))
        order = ("on_positive", "off_positive", "on_negative", "off_negative")
        if sorted(found) != sorted(order):
            raise BenchError(f"path {path}: {len(found)} handovers in the last LO period, expected four")
        result[path] = {
            "crossings_s": [float((found[role][0] - start) % lo_post.PERIOD_S) for role in order],
            "edges_s": [float(found[role][1]) for role in order],
        }
    harmonics = steering_harmonics(folder)
    for path in result:
        result[path].update(harmonics[path])
    return result


def steering(time, outgoing, incoming, when):
    """Time that the incoming gate takes from STEERING_V below the outgoing one to STEERING_V above."""
    near = np.abs(time - when) < 0.1 * lo_post.PERIOD_S
    difference = incoming[near] - outgoing[near]
    moment = time[near]
    low = lo_post.level_crossings(moment, difference, -STEERING_V, True)
    high = lo_post.level_crossings(moment, difference, STEERING_V, True)
    if len(low) == 0 or len(high) == 0:
        raise BenchError(f"handover at {when * 1e9:.4f} ns does not pass +-{STEERING_V} V")
    return high[-1] - low[0]


def steering_harmonics(folder):
    """Fourier coefficients of each path's steering over the last LO period, as the core delivers it.

    Runs a to d hold (I, Q) offsets of (x, x), (-x, -x), (x, -x) and (-x, x),
    so a - b + c - d is four times path I's share of the core's short-circuit
    output current and a - b - c + d four times path Q's. Each, over the same
    combination of its transconductor current, is the path's steering. The
    time origin is the one of the crossings.
    """
    records = {run: table(folder / f"model_lo_{run}.txt", ("time", "core", "i_gm", "q_gm")) for run in "abcd"}
    time = records["a"][0]
    for run, record in records.items():
        if len(record[0]) != len(time) or not np.allclose(record[0], time):
            raise BenchError(f"steering run {run} has another time grid")
    signs = {"i": {"a": 1, "b": -1, "c": 1, "d": -1}, "q": {"a": 1, "b": -1, "c": -1, "d": 1}}
    result = {}
    for path, column in (("i", 2), ("q", 3)):
        core = sum(signs[path][run] * record[1] for run, record in records.items())
        current = sum(signs[path][run] * record[column] for run, record in records.items())
        core, current = last_period(time, core, current)
        if np.mean(current) <= 0:
            raise BenchError(f"path {path}: the offset runs give no transconductor current difference")
        coefficients = np.fft.fft(core / np.mean(current))[:model.HARMONICS + 1] / PERIOD_SAMPLES
        result[path] = {"steering_re": list(coefficients.real), "steering_im": list(coefficients.imag)}
    return result


def load_and_driver(folder):
    frequency, z_re, z_im, h_re, h_im = table(folder / "model_load.txt",
                                              ("frequency", "z_re", "z_im", "h_re", "h_im"))
    gap_frequency, gap_re, gap_im = table(folder / "model_load_gap.txt", ("frequency", "z_re", "z_im"))
    if not np.allclose(frequency, gap_frequency):
        raise BenchError("the two load sweeps have different grids")
    phase = np.interp(plan.F_LO, frequency, z_re) + 1j * np.interp(plan.F_LO, frequency, z_im)
    gap = np.interp(plan.F_LO, frequency, gap_re) + 1j * np.interp(plan.F_LO, frequency, gap_im)
    conductance = float(np.real(1 / gap - 1 / phase))
    if conductance < 0:
        raise BenchError("the gap load has less conductance than the phase load")

    # The sweep's first point is 1 Hz and stands for DC.
    load_frequency = frequency.copy()
    load_frequency[0] = 0.0
    z_im = z_im.copy()
    z_im[0] = 0.0

    # driver transfer against v(mix_n) - v(mix_p), the model's orientation
    return {
        "load": {"frequency_hz": list(load_frequency), "impedance_re_ohm": list(z_re),
                 "impedance_im_ohm": list(z_im), "gap_conductance_s": conductance},
        "driver": {"frequency_hz": list(frequency), "transfer_re": list(-h_re), "transfer_im": list(-h_im)},
        "gap_conductance_measured_s": conductance,
    }


def driver_steps(folder):
    """Fundamental amplitudes of the core output and the load over each drive step."""
    time, control, core, output = table(folder / "model_driver.txt", ("time", "control", "vin", "vout"))
    hold = DRIVER_HOLD_PERIODS / plan.F_LO
    inputs, outputs = [], []
    for step in range(DRIVER_STEPS):
        # each step's ramp to the next starts 1 ps before its end
        stop = (step + 1) * hold - 2e-12
        start = stop - DRIVER_MEASURED_PERIODS / plan.F_LO
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 50 or np.ptp(control[inside]) > 1e-6:
            raise BenchError(f"driver step {step} is not a flat stretch of the record")
        phase = 2 * np.pi * plan.F_LO * time[inside]
        weights = np.gradient(time[inside])
        amplitude = []
        for values in (core[inside], output[inside]):
            re = np.sum(values * np.cos(phase) * weights)
            im = np.sum(values * np.sin(phase) * weights)
            amplitude.append(2 * abs(re + 1j * im) / np.sum(weights))
        inputs.append(amplitude[0])
        outputs.append(amplitude[1])
    if np.any(np.diff(inputs) <= 0):
        raise BenchError("the core amplitude does not rise over the driver steps")
    return {"input_v": inputs, "output_v": outputs}


def ip_noise(folder, name):
    """Output noise density of the IP's own devices, V^2/Hz, at the two noise frequencies."""
    columns = ("frequency", "onoise_spectrum", *[f"onoise_{element}" for element in BENCH_NOISE])
    frequency, total, *bench = table(folder / name, columns)
    density = total ** 2 - sum(part ** 2 for part in bench)
    if np.any(density <= 0):
        raise BenchError(f"{name}: the bench's own noise exceeds the total")
    return list(frequency), list(density)


def linear_driver(driver):
    """A driver without compression, for the mismatch runs, which skip its transient."""
    gain = abs(np.interp(plan.F_LO, driver["frequency_hz"], driver["transfer_re"])
               + 1j * np.interp(plan.F_LO, driver["frequency_hz"], driver["transfer_im"]))
    inputs = [0.001, 0.01, 0.1]
    return {"input_v": inputs, "output_v": [gain * value for value in inputs]}


def parameters(folder, corner, sample, vdd, source, runs, compression):
    measured = load_and_driver(folder)
    frequency, phase = ip_noise(folder, "model_noise_phase.txt")
    _, gap = ip_noise(folder, "model_noise_gap.txt")
    driver = measured["driver"]
    driver.update(driver_steps(folder) if compression else linear_driver(driver))
    load_ohm = measured["load"]["impedance_re_ohm"][0]
    # the wanted line first, then the receive band below it
    order = [1, 0] if frequency[1] > frequency[0] else [0, 1]
    return {
        "corner": corner,
        "sample": sample,
        "source": source,
        "f_lo_hz": plan.F_LO,
        "paths": {path: {"polynomial": transconductor(folder, path, load_ohm, runs)} for path in ("i", "q")},
        "fit_range_v": SWING_V * PAIRS[runs // 2 - 2][0],
        "lo": {"period_s": 1 / plan.F_LO, **crossings(folder, vdd)},
        "load": measured["load"],
        "driver": driver,
        "noise": {
            "frequency_hz": [frequency[index] for index in order],
            "phase_v2_hz": [phase[index] for index in order],
            "gap_v2_hz": [gap[index] for index in order],
        },
    }


# ----------------------------------------------------------------------------
# Transistor step at tt
# ----------------------------------------------------------------------------

def transistor_step(folder, header, netlist):
    """Lines and input amplitude of one whole-circuit step, at reltol 1e-4 and 2 ps.

    The step runs two baseband periods and reads the last. With the ring
    started in slot 0 both paths conduct from the operating point, and the
    second period reads a CIM3 of -73.9 dBc at tt, against -73.75 with
    reltol 1e-5 and 1 ps; the first still carries the vcm loop's settling.
    """
    deck = decks.assemble(TONE, header, netlist, folder, {"reference": 1, "periods": STEP_PERIODS})
    decks.run(deck, folder)
    try:
        step = tone_post.measure(folder / "imbalance.dat", 1)[0]
    except spectrum.RecordError as error:
        raise BenchError(f"transistor step: {error}") from None
    return step


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def write_sweep(path, rows):
    names = ("level_dbm", "input_v", "output_dbm", "gain_db", "image_dbc", "loft_dbc", "cim3_dbc", "lo3_dbc")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for level, row in rows:
            writer.writerow([level] + [f"{row[name]:.6g}" for name in names[1:]])


def write_spectrum(path, frequency, amplitude, names):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for f, a in zip(frequency, amplitude):
            writer.writerow([f"{f:.9g}", f"{a:.6g}"])


def lte_figures(chain, folder, figures, spectra, aclr=True):
    for modulation in LTE_MODULATIONS:
        result = chain.lte(modulation)
        if aclr:
            figures[f"aclr_{modulation}_low_db"] = result["aclr_low_db"]
            figures[f"aclr_{modulation}_high_db"] = result["aclr_high_db"]
        figures[f"evm_{modulation}_pct"] = result["evm_pct"]
        figures[f"lte_{modulation}_dbm"] = result["output_dbm"]
        if spectra:
            frequency, amplitude = result["spectrum"]
            # 100 kHz bins keep the file small for the datasheet plot
            width = 50
            usable = len(amplitude) // width * width
            power = np.mean((amplitude[:usable] ** 2).reshape(-1, width), axis=1)
            centre = np.mean(frequency[:usable].reshape(-1, width), axis=1)
            write_spectrum(folder / f"model_lte_{modulation}.csv", centre, power, ("frequency_hz", "power_v2"))


def corner_figures(chain, folder):
    figures = {}
    small = chain.tone(0.05)
    figures["gain_db"] = small["gain_db"]
    figures["sideband_db"] = -small["image_dbc"]

    level = chain.tone(chain.input_for_level(plan.LEVEL_DBM))
    figures["input_mv"] = 1e3 * level["input_v"]
    for name in ("cim3_dbc", "lo3_dbc", "loft_dbc"):
        figures[name] = level[name]
    figures["irr_db"] = -level["image_dbc"]
    figures["op1db_dbm"] = chain.op1db()
    frequency, amplitude = level["spectrum"]
    write_spectrum(folder / "model_tone.csv", frequency, amplitude, ("frequency_hz", "amplitude_v"))

    write_sweep(folder / "model_sweep.csv",
                list(zip(model.SWEEP_LEVELS_DBM, chain.sweep())))

    noise = chain.noise()
    figures["noise_wanted_dbm_hz"] = noise["wanted_dbm_hz"]
    figures["noise_receive_dbm_hz"] = noise["receive_dbm_hz"]
    figures["noise_receive_dbc_hz"] = noise["receive_dbc_hz"]

    fifty = chain.duty50()
    step = fifty.tone(fifty.input_for_level(plan.LEVEL_DBM))
    figures["duty50_cim3_dbc"] = step["cim3_dbc"]
    figures["duty50_lo3_dbc"] = step["lo3_dbc"]

    lte_figures(chain, folder, figures, spectra=True)
    return figures, [noise["note"]]


def mismatch_figures(chain, folder):
    level = chain.tone(chain.input_for_level(plan.LEVEL_DBM))
    figures = {"irr_db": -level["image_dbc"], "loft_dbc": level["loft_dbc"]}
    lte_figures(chain, folder, figures, spectra=False, aclr=False)
    return figures, ["the mismatch runs take the driver as linear, so they print EVM, image and LO "
                     "feedthrough, and no ACLR or CIM3"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if argv else "corner"
    if mode not in ("corner", "mismatch"):
        print("usage: python3 -m upmixer.model_bench [corner|mismatch]", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except (KeyError, ValueError) as error:
        print(f"model_bench: no signoff environment: {error!r}", file=sys.stderr)
        return 1
    sample = int(seed) if seed else None
    if (mode == "mismatch") != (sample is not None):
        print(f"model_bench: mode {mode} with seed {seed!r}", file=sys.stderr)
        return 1
    source = (f"block decks at {corner}" + (f", mismatch sample {sample}" if sample else "")
              + ": extracted mixer core, schematic LO generator, driver and bias")
    notes = [f"every figure below comes from the model, on parameters from {source}"]

    # The mismatch runs need the offsets and the I/Q balance, so they stop the
    # transfer curve at the cube and take the driver as linear, to save time.
    runs, compression = (8, True) if mode == "corner" else (6, False)
    try:
        decks.run(decks.assemble(BLOCKS, header, netlist, folder, {"driver_steps": int(compression)}), folder)
        decks.run(decks.assemble(LO, header, netlist, folder, {"swing": SWING_V, "runs": runs, "start0": 1}), folder)
        values = parameters(folder, corner, sample, vdd, source, runs, compression)
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(values, indent=1))
        chain = model.Chain(model.load_parameters(path))
        if mode == "corner":
            figures, more = corner_figures(chain, folder)
        else:
            figures, more = mismatch_figures(chain, folder)
        notes += more

        # transistor comparison, typical corner only
        if mode == "corner" and corner == "tt":
            step = transistor_step(folder, header, netlist)
            transistor = spectrum.relative(step, "cim3")
            modelled = chain.tone(step["input"])["cim3_dbc"]
            figures["cim3_transistor_dbc"] = transistor
            figures["cim3_model_dbc"] = modelled
            figures["cim3_error_db"] = abs(modelled - transistor)
            notes.append(f"cim3_transistor_dbc is the whole circuit on transistors at "
                         f"{spectrum.dbm(step['wanted']):.2f} dBm in its second baseband period, reltol 1e-4 "
                         f"and 2 ps, and "
                         f"cim3_model_dbc the model at the same input of {step['input'] * 1e3:.2f} mV")
    except (decks.DeckError, BenchError, model.ModelError, lo_post.WaveError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"* {note}")
    return spectrum.print_figures("model_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
