# ----------------------------------------------------------------------------
# test_model.py  behavioural model against known answers
# ----------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from upmixer import lte, model, plan

PERIOD = 1 / plan.F_LO
IDEAL_I = [0.0, PERIOD / 3, PERIOD / 2, 5 * PERIOD / 6]
IDEAL_Q = [0.75 * PERIOD, PERIOD / 12, PERIOD / 4, 7 * PERIOD / 12]
LOAD_OHM = 150.0
DRIVER_GAIN = 4.0
AMPLITUDE = 0.05


def ideal_parameters():
    """Linear transconductors, ideal 33 % LO with zero-width edges, flat load, linear driver."""
    return {
        "corner": "tt",
        "sample": None,
        "source": "synthetic: written by tests/test_model.py",
        "f_lo_hz": plan.F_LO,
        "paths": {"i": {"polynomial": [0.0, 1.0, 0.0, 0.0, 0.0, 0.0]},
                  "q": {"polynomial": [0.0, 1.0, 0.0, 0.0, 0.0, 0.0]}},
        "fit_range_v": 0.3,
        "lo": {"period_s": PERIOD,
               "i": {"crossings_s": list(IDEAL_I), "edges_s": [0.0] * 4},
               "q": {"crossings_s": list(IDEAL_Q), "edges_s": [0.0] * 4}},
        "load": {"frequency_hz": [0.0, 8e9], "impedance_re_ohm": [LOAD_OHM, LOAD_OHM],
                 "impedance_im_ohm": [0.0, 0.0], "gap_conductance_s": 0.0},
        "driver": {"frequency_hz": [1e6, 8e9], "transfer_re": [DRIVER_GAIN, DRIVER_GAIN],
                   "transfer_im": [0.0, 0.0], "input_v": [0.01, 0.1, 0.2],
                   "output_v": [DRIVER_GAIN * 0.01, DRIVER_GAIN * 0.1, DRIVER_GAIN * 0.2]},
        "noise": {"frequency_hz": [plan.F_LO + plan.F_BB, plan.F_LO - 31e6],
                  "phase_v2_hz": [4e-17, 5e-17], "gap_v2_hz": [1e-17, 2e-17]},
    }


def typical_parameters():
    """Every effect of the model switched on, with synthetic values."""
    tree = ideal_parameters()
    tree["paths"]["i"]["polynomial"] = [1e-3, 1.0, 0.05, -2.0, 0.1, 3.0]
    tree["paths"]["q"]["polynomial"] = [-5e-4, 1.01, 0.04, -2.1, 0.1, 3.0]
    tree["lo"]["i"]["crossings_s"][1] += 2e-12
    tree["lo"]["q"]["crossings_s"][0] += 1e-12
    for name in ("i", "q"):
        tree["lo"][name]["edges_s"] = [25e-12, 27e-12, 24e-12, 26e-12]
    frequency = np.linspace(0, 8e9, 81)
    load = LOAD_OHM / (1 + 1j * frequency / 2.5e9)
    tree["load"].update(frequency_hz=list(frequency), impedance_re_ohm=list(load.real),
                        impedance_im_ohm=list(load.imag), gap_conductance_s=1 / 12.4e3)
    frequency = frequency + 1e6
    transfer = DRIVER_GAIN * (1j * frequency / 20e6) / (1 + 1j * frequency / 20e6) / (1 + 1j * frequency / 5e9)
    amplitude = np.linspace(0.01, 0.2, 12)
    gain = abs(np.interp(plan.F_LO, frequency, transfer.real) + 1j * np.interp(plan.F_LO, frequency, transfer.imag))
    tree["driver"].update(frequency_hz=list(frequency), transfer_re=list(transfer.real),
                          transfer_im=list(transfer.imag), input_v=list(amplitude),
                          output_v=list(gain * amplitude * (1 - 0.75 * 8 * amplitude ** 2)))
    return tree


def write(tmp_path, tree, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(tree))
    return path


def chain_of(tmp_path, tree, **options):
    return model.Chain(model.load_parameters(write(tmp_path, tree)), **options)


def segment_coefficient(segments, harmonic):
    """Fourier coefficient of a piecewise-constant wave, segments (start, stop, level) in seconds."""
    total = 0j
    for start, stop, level in segments:
        omega = 2 * math.pi * harmonic / PERIOD
        total += level * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)
    return total / PERIOD


def three_level_segments(crossings):
    on_positive, off_positive, on_negative, off_negative = crossings
    return [(on_positive, off_positive, 1.0), (on_negative, off_negative, -1.0)]


def envelope_lines(segments_i, segments_q, harmonic, side, transconductance=1.0):
    """Output line at n fLO + fBB (side +1) or n fLO - fBB (side -1) of I = A cos, Q = A sin."""
    c_i = segment_coefficient(segments_i, harmonic)
    c_q = segment_coefficient(segments_q, harmonic)
    return transconductance * AMPLITUDE * abs(c_i - side * 1j * c_q) * DRIVER_GAIN


def same_level(value_db, reference_db, tolerance_db, floor_db=-200.0):
    """Within the tolerance, or both under the floor.

    Under -200 dBc a ratio is double-precision rounding of an empty band, so
    only its being there is compared.
    """
    if value_db < floor_db and reference_db < floor_db:
        return True
    return abs(value_db - reference_db) <= tolerance_db


# ----------------------------------------------------------------------------
# Ideal chain
# ----------------------------------------------------------------------------

def test_ideal_gain_and_clean_lines(tmp_path):
    step = chain_of(tmp_path, ideal_parameters()).tone(AMPLITUDE)
    fundamental = 4 / math.pi * math.sin(math.pi / 3)
    assert step["gain_db"] == pytest.approx(20 * math.log10(fundamental * DRIVER_GAIN), abs=1e-6)
    assert step["image_dbc"] < -150
    assert step["cim3_dbc"] < -150
    assert step["loft_dbc"] < -150
    assert step["lo3_dbc"] < -150


def test_ideal_lte_keeps_signal_floor(tmp_path):
    slot = lte.generate("16qam", 1)
    own_low, own_high = lte.aclr(slot.envelope, slot.rate_hz)
    own_evm = lte.evm(slot.envelope, slot.rate_hz, slot)

    figures = chain_of(tmp_path, ideal_parameters()).lte("16qam", level_dbm=-6, seed=1)
    assert same_level(figures["aclr_low_db"], own_low, 0.1)
    assert same_level(figures["aclr_high_db"], own_high, 0.1)
    assert figures["evm_pct"] == pytest.approx(own_evm, abs=0.05)
    assert figures["output_dbm"] == pytest.approx(-6, abs=0.01)


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def test_cim3_of_known_cubic(tmp_path):
    tree = ideal_parameters()
    a1, a3 = 1.0, -3.0
    for name in ("i", "q"):
        tree["paths"][name]["polynomial"] = [0.0, a1, 0.0, a3, 0.0, 0.0]
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)

    # The cube of I = A cos, Q = A sin leaves a3 A^3 / 4 on the conjugate third harmonic.
    wanted = a1 * AMPLITUDE + 0.75 * a3 * AMPLITUDE ** 3
    conjugate = abs(a3) * AMPLITUDE ** 3 / 4
    assert step["cim3_dbc"] == pytest.approx(20 * math.log10(conjugate / wanted), abs=0.5)


def test_lte_aclr_of_known_cubic(tmp_path):
    tree = ideal_parameters()
    a1, a3 = 1.0, -8.0
    for name in ("i", "q"):
        tree["paths"][name]["polynomial"] = [0.0, a1, 0.0, a3, 0.0, 0.0]
    level = -6.0
    figures = chain_of(tmp_path, tree).lte("qpsk", level_dbm=level, seed=2)

    slot = lte.generate("qpsk", 2)
    gain = a1 * 4 / math.pi * math.sin(math.pi / 3) * DRIVER_GAIN
    baseband = math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (level / 10)) / gain * slot.envelope
    direct = [a1 * part + a3 * part ** 3 for part in (baseband.real, baseband.imag)]
    low, high = lte.aclr(direct[0] + 1j * direct[1], slot.rate_hz)
    assert figures["aclr_low_db"] == pytest.approx(low, abs=0.5)
    assert figures["aclr_high_db"] == pytest.approx(high, abs=0.5)
    assert max(low, high) > -60


def test_offset_gives_lo_feedthrough(tmp_path):
    tree = ideal_parameters()
    offset = 1.5e-3
    tree["paths"]["i"]["polynomial"][0] = offset
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)
    assert step["loft_dbc"] == pytest.approx(20 * math.log10(offset / AMPLITUDE), abs=0.2)


# ----------------------------------------------------------------------------
# LO
# ----------------------------------------------------------------------------

def test_width_error_gives_third_harmonic_line(tmp_path):
    tree = ideal_parameters()
    width_error = 3e-12
    tree["lo"]["i"]["crossings_s"][1] += width_error
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)

    distorted = three_level_segments(tree["lo"]["i"]["crossings_s"])
    ideal_q = [(IDEAL_Q[0], PERIOD + IDEAL_Q[1], 1.0), (IDEAL_Q[2], IDEAL_Q[3], -1.0)]
    wanted = envelope_lines(distorted, ideal_q, 1, +1)
    third = envelope_lines(distorted, ideal_q, 3, -1)
    assert step["lo3_dbc"] == pytest.approx(20 * math.log10(third / wanted), abs=0.5)
    assert step["lo3_dbc"] > -60


def test_measured_steering_sets_harmonics_above_the_fundamental(tmp_path):
    tree = ideal_parameters()
    plain = chain_of(tmp_path, tree).tone(AMPLITUDE)

    # the trapezoids' own coefficients change nothing
    for name in ("i", "q"):
        wave = model.three_level(np.array(tree["lo"][name]["crossings_s"]) / PERIOD, np.zeros(4))
        coefficients = model.fourier(wave)
        tree["lo"][name]["steering_re"] = list(coefficients.real)
        tree["lo"][name]["steering_im"] = list(coefficients.imag)
    same = chain_of(tmp_path, tree).tone(AMPLITUDE)
    assert same["gain_db"] == pytest.approx(plain["gain_db"], abs=1e-9)
    assert same["lo3_dbc"] < -150

    # a third harmonic of 1 % of the fundamental gives its line, with the Q wave's sign
    for name in ("i", "q"):
        fundamental = complex(tree["lo"][name]["steering_re"][1], tree["lo"][name]["steering_im"][1])
        third = 0.01 * fundamental ** 3 / abs(fundamental) ** 2
        tree["lo"][name]["steering_re"][3] = third.real
        tree["lo"][name]["steering_im"][3] = third.imag
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)
    assert step["lo3_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.2)
    assert step["gain_db"] == pytest.approx(plain["gain_db"], abs=1e-6)

    # the fundamental keeps the crossings' value, whatever the steering says
    tree["lo"]["q"]["steering_re"][1] *= 1.1
    assert chain_of(tmp_path, tree).tone(AMPLITUDE)["image_dbc"] < -150


def test_steering_of_wrong_length_fails(tmp_path):
    tree = ideal_parameters()
    tree["lo"]["i"]["steering_re"] = [0.0] * 3
    tree["lo"]["i"]["steering_im"] = [0.0] * 3
    with pytest.raises(model.ModelError, match="steering_re"):
        model.load_parameters(write(tmp_path, tree))


@pytest.mark.parametrize("swap", ["paths", "phases"])
def test_swap_puts_tone_on_image(tmp_path, swap):
    tree = ideal_parameters()
    if swap == "paths":
        tree["lo"]["i"], tree["lo"]["q"] = tree["lo"]["q"], tree["lo"]["i"]
    else:
        crossings = tree["lo"]["q"]["crossings_s"]
        tree["lo"]["q"]["crossings_s"] = crossings[2:] + crossings[:2]
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)
    assert step["image_dbc"] > 100


@pytest.mark.parametrize("gain_error, phase_error_deg", [(0.01, 0.0), (0.0, 1.0), (0.01, 1.0), (-0.01, -1.0)])
def test_image_rejection_of_gain_and_phase_error(tmp_path, gain_error, phase_error_deg):
    tree = ideal_parameters()
    tree["paths"]["q"]["polynomial"][1] = 1 + gain_error
    shift = phase_error_deg / 360 * PERIOD
    tree["lo"]["q"]["crossings_s"] = [(time + shift) % PERIOD for time in IDEAL_Q]
    step = chain_of(tmp_path, tree).tone(AMPLITUDE)

    ratio, phase = 1 + gain_error, math.radians(phase_error_deg)
    rejection = (1 + 2 * ratio * math.cos(phase) + ratio ** 2) / (1 - 2 * ratio * math.cos(phase) + ratio ** 2)
    assert -step["image_dbc"] == pytest.approx(10 * math.log10(rejection), abs=0.2)


def test_fifty_percent_gain(tmp_path):
    chain = chain_of(tmp_path, ideal_parameters())
    thirty_three, fifty = chain.tone(AMPLITUDE), chain.duty50().tone(AMPLITUDE)
    assert fifty["gain_db"] - thirty_three["gain_db"] == pytest.approx(
        20 * math.log10(1 / math.sin(math.pi / 3)), abs=1e-6)
    assert fifty["lo3_dbc"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert thirty_three["lo3_dbc"] < -150


# ----------------------------------------------------------------------------
# Driver and amplifier
# ----------------------------------------------------------------------------

def band_limited(tree):
    """Load that passes only the lines around fLO, so the core output is one tone."""
    tree["load"].update(frequency_hz=[0.0, 1.3 * plan.F_LO, 1.7 * plan.F_LO, 8e9],
                        impedance_re_ohm=[LOAD_OHM, LOAD_OHM, 0.0, 0.0], impedance_im_ohm=[0.0] * 4)
    return tree


def fundamental_of(function, amplitude, samples=256):
    phase = 2 * np.pi * np.arange(samples) / samples
    return 2 * abs(np.fft.rfft(function(amplitude * np.cos(phase)))[1]) / samples


def test_driver_fit_and_compression(tmp_path):
    b3 = -12.0
    tree = band_limited(ideal_parameters())
    transfer = DRIVER_GAIN * np.exp(0.4j)
    amplitude = np.linspace(0.01, 0.15, 15)
    tree["driver"].update(transfer_re=[transfer.real] * 2, transfer_im=[transfer.imag] * 2,
                          input_v=list(amplitude),
                          output_v=[DRIVER_GAIN * fundamental_of(lambda x: x + b3 * x ** 3, value)
                                    for value in amplitude])
    params = model.load_parameters(write(tmp_path, tree))
    fitted_b3, fitted_b5 = model.fit_driver(params)
    assert fitted_b3 == pytest.approx(b3, rel=0.01)
    assert abs(fitted_b5) < 1e-6 * abs(b3)

    compressed = 10 ** (-plan.COMPRESSION_DB / 20)
    core = math.sqrt((compressed - 1) / (0.75 * b3))
    output = DRIVER_GAIN * core * compressed
    expected = 10 * math.log10(output ** 2 / (2 * plan.LOAD_OHM) / 1e-3)
    assert model.Chain(params).op1db() == pytest.approx(expected, abs=0.1)


def test_amplifier_turns_third_harmonic_into_cim3(tmp_path):
    tree = ideal_parameters()
    tree["load"].update(frequency_hz=[0.0, 3.3 * plan.F_LO, 3.7 * plan.F_LO, 8e9],
                        impedance_re_ohm=[LOAD_OHM, LOAD_OHM, 0.0, 0.0], impedance_im_ohm=[0.0] * 4)
    iip3_dbm = 20.0
    chain = chain_of(tmp_path, tree).duty50()
    linear = chain.tone(AMPLITUDE)
    amplified = chain.with_pa(iip3_dbm).tone(AMPLITUDE)

    # Third-order term 2 f1 - f3 of y = x - 4/3 x^3 / A^2, against the compressed wanted line
    intercept = math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (iip3_dbm / 10))
    wanted = 10 ** (linear["output_dbm"] / 20) * math.sqrt(2 * plan.LOAD_OHM * 1e-3)
    third = wanted * 10 ** (linear["lo3_dbc"] / 20)
    cubic = 4 / (3 * intercept ** 2)
    cim3 = 0.75 * cubic * wanted ** 2 * third
    compressed = wanted * (1 - 0.75 * cubic * (wanted ** 2 + 2 * third ** 2))
    assert amplified["cim3_dbc"] == pytest.approx(20 * math.log10(cim3 / compressed), abs=0.05)
    assert linear["cim3_dbc"] < -150


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def test_input_for_level_and_sweep(tmp_path):
    chain = chain_of(tmp_path, typical_parameters())
    amplitude = chain.input_for_level(-6.0)
    assert chain.tone(amplitude)["output_dbm"] == pytest.approx(-6.0, abs=1e-6)

    steps = chain.sweep()
    assert len(steps) == 27
    assert not steps[0]["extrapolated"]
    assert chain.tone(0.31)["extrapolated"]
    drops = [steps[0]["gain_db"] - step["gain_db"] for step in steps]
    assert drops[0] == 0 and drops[-1] > 0.2
    assert steps[0]["output_dbm"] == pytest.approx(-20.0, abs=0.05)


def test_without_mismatch(tmp_path):
    chain = chain_of(tmp_path, typical_parameters())
    matched = chain.without_mismatch()
    assert np.allclose(matched.polynomials["i"], matched.polynomials["q"])
    assert matched.polynomials["i"][0] == 0
    assert matched.polynomials["i"][1] == pytest.approx(1.005)
    assert matched.tone(AMPLITUDE)["loft_dbc"] < chain.tone(AMPLITUDE)["loft_dbc"] - 20


# ----------------------------------------------------------------------------
# Record rate
# ----------------------------------------------------------------------------

def test_figures_hold_when_rate_doubles(tmp_path):
    params = model.load_parameters(write(tmp_path, typical_parameters()))
    names = ("gain_db", "image_dbc", "loft_dbc", "cim3_dbc", "lo3_dbc")
    for variant in (lambda chain: chain, lambda chain: chain.duty50().with_pa(15.0)):
        base = variant(model.Chain(params)).tone(0.12)
        double = variant(model.Chain(params, samples_per_period=2 * model.SAMPLES_PER_PERIOD)).tone(0.12)
        for name in names:
            assert double[name] == pytest.approx(base[name], abs=0.01), name


def test_sixteen_samples_alias_the_gap_product(tmp_path):
    with pytest.raises(model.ModelError, match="alias"):
        chain_of(tmp_path, ideal_parameters(), samples_per_period=16)


# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------

def test_noise_weights_by_phase_share(tmp_path):
    chain = chain_of(tmp_path, ideal_parameters())
    noise = chain.noise(level_dbm=-6)
    wanted = 1e-17 + (2 / 3) * (4e-17 - 1e-17)
    receive = 2e-17 + (2 / 3) * (5e-17 - 2e-17)
    assert noise["wanted_dbm_hz"] == pytest.approx(10 * math.log10(wanted / plan.LOAD_OHM / 1e-3), abs=1e-9)
    assert noise["receive_dbm_hz"] == pytest.approx(10 * math.log10(receive / plan.LOAD_OHM / 1e-3), abs=1e-9)
    assert noise["receive_dbc_hz"] == pytest.approx(noise["receive_dbm_hz"] + 6, abs=1e-9)
    assert "estimate" in noise["note"]


def test_noise_share_is_the_mean_of_both_paths_in_either_order(tmp_path):
    shares = []
    for wide in ("i", "q"):
        tree = ideal_parameters()
        crossings = tree["lo"][wide]["crossings_s"]
        crossings[1] = (crossings[1] + 0.05 * PERIOD) % PERIOD
        shares.append(chain_of(tmp_path, tree).noise()["phase_share"])
    assert shares[0] == pytest.approx(2 / 3 + 0.025, abs=1e-12)
    assert shares[1] == pytest.approx(shares[0], abs=1e-12)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")


def test_not_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{corner: tt")
    with pytest.raises(model.ModelError, match="garbled.json: not JSON"):
        model.load_parameters(path)


def remove(tree, key):
    node = tree
    parts = key.split(".")
    for part in parts[:-1]:
        node = node[part]
    del node[parts[-1]]


@pytest.mark.parametrize("key", ["corner", "paths.q.polynomial", "lo.i.edges_s", "load.gap_conductance_s",
                                 "driver.output_v", "noise.gap_v2_hz"])
def test_missing_key(tmp_path, key):
    tree = ideal_parameters()
    remove(tree, key)
    with pytest.raises(model.ModelError, match=rf"parameters.json: {key}: missing"):
        model.load_parameters(write(tmp_path, tree))


def garble(tree, edit):
    tree = copy.deepcopy(tree)
    edit(tree)
    return tree


BAD_VALUES = [
    ("f_lo_hz", lambda tree: tree.update(f_lo_hz="782e6")),
    ("sample", lambda tree: tree.update(sample="one")),
    ("fit_range_v", lambda tree: tree.update(fit_range_v=float("nan"))),
    ("paths.i.polynomial", lambda tree: tree["paths"]["i"].update(polynomial=[0, 0, 0, 0, 0, 0])),
    ("paths.q.polynomial", lambda tree: tree["paths"]["q"].update(polynomial=[0, 1, 0])),
    ("paths.q.polynomial[3]", lambda tree: tree["paths"]["q"]["polynomial"].__setitem__(3, float("inf"))),
    ("lo.q.crossings_s", lambda tree: tree["lo"]["q"]["crossings_s"].__setitem__(0, PERIOD)),
    ("lo.i.crossings_s", lambda tree: tree["lo"]["i"].update(crossings_s=[0, PERIOD / 2, PERIOD / 3, 5 * PERIOD / 6])),
    ("lo.i.edges_s", lambda tree: tree["lo"]["i"].update(edges_s=[0, 0.4 * PERIOD, 0.4 * PERIOD, 0])),
    ("load.frequency_hz", lambda tree: tree["load"].update(frequency_hz=[0, 8e9, 7e9],
                                                           impedance_re_ohm=[1, 1, 1], impedance_im_ohm=[0, 0, 0])),
    ("load.frequency_hz", lambda tree: tree["load"].update(frequency_hz=[0, 6e9])),
    ("load.impedance_im_ohm", lambda tree: tree["load"].update(impedance_im_ohm=[0])),
    ("load.impedance_re_ohm", lambda tree: tree["load"].update(impedance_im_ohm=[5.0, 0.0])),
    ("driver.input_v", lambda tree: tree["driver"].update(input_v=[0.2, 0.1, 0.01])),
    ("noise.frequency_hz", lambda tree: tree["noise"].update(frequency_hz=[plan.F_LO - 31e6, plan.F_LO])),
]


@pytest.mark.parametrize("key, edit", BAD_VALUES)
def test_garbled_value(tmp_path, key, edit):
    tree = garble(ideal_parameters(), edit)
    with pytest.raises(model.ModelError, match=rf"parameters.json: {re_key(key)}: "):
        model.load_parameters(write(tmp_path, tree))


def re_key(key):
    return key.replace(".", r"\.").replace("[", r"\[").replace("]", r"\]")
