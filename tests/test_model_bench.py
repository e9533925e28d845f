# ----------------------------------------------------------------------------
# test_model_bench.py  model parameters from synthetic block-deck records
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from upmixer import lo_post, model, model_bench, plan

T = lo_post.PERIOD_S
VDD = 1.2

# grids of the block decks
AC_GRID_HZ = np.linspace(1, 10e9, 401)
NOISE_GRID_HZ = np.array([751e6, 791.093e6])
LO_STEP_S = 2e-12
LO_STOP_S = 10.23e-9
DRIVER_STEP_S = 2e-12
HOLD_S = model_bench.DRIVER_HOLD_PERIODS * T

# LO pattern, crossings from the start of the last period
OVERLAP_S = 20e-12
CROSSINGS_I = np.array([0.10 * T, 0.10 * T + T / 3 + 2e-12, 0.10 * T + T / 2 - 1e-12, 0.10 * T + 5 * T / 6 + 1.5e-12])
CROSSINGS_Q = CROSSINGS_I + T / 4 + 0.7e-12
RAMPS_S = np.array([40e-12, 50e-12, 60e-12, 70e-12])

# Through a handover the gate difference slews at 2 VDD / ramp, so crossing
# the band of +-STEERING_V takes STEERING_V ramp / VDD.
EDGES_S = model_bench.STEERING_V * RAMPS_S / VDD

# transfer curves of the two paths in volts at the core output, c0 to c5
POLYNOMIALS = {"i": np.array([0.02, 2.4, 0.3, -3.1, 1.0, 7.0]),
               "q": np.array([-0.01, 2.5, 0.2, -3.0, 0.5, 6.0])}
LOAD_OHM = 150.0


def write(path, names, columns, fmt="%.12e"):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt=fmt)


# ----------------------------------------------------------------------------
# Synthetic LO records
# ----------------------------------------------------------------------------

def rise_level(ramp):
    """Fraction of VDD at which a rising and a falling gate of one handover cross."""
    return (ramp + OVERLAP_S) / (2 * ramp)


def segment(time, start, stop, start_ramp, stop_ramp):
    rise = np.clip((time - start) / start_ramp + rise_level(start_ramp), 0, 1)
    fall = np.clip((stop - time) / stop_ramp + rise_level(stop_ramp), 0, 1)
    return VDD * np.minimum(rise, fall)


def path_lines(time, crossings):
    """Positive phase, negative phase and gap of one path, crossing exactly at each handover."""
    positive, negative, gap = (np.zeros_like(time) for _ in range(3))
    on_positive, off_positive, on_negative, off_negative = crossings
    ramp = RAMPS_S
    for cycle in range(-2, int(time[-1] / T) + 3):
        base = cycle * T
        positive = np.maximum(positive, segment(time, base + on_positive, base + off_positive, ramp[0], ramp[1]))
        gap = np.maximum(gap, segment(time, base + off_positive, base + on_negative, ramp[1], ramp[2]))
        negative = np.maximum(negative, segment(time, base + on_negative, base + off_negative, ramp[2], ramp[3]))
        gap = np.maximum(gap, segment(time, base + off_negative, base + T + on_positive, ramp[3], ramp[0]))
    return positive, negative, gap


def steering_wave(time, crossings, edges):
    """Three-level steering with linear handovers centred on the crossings."""
    wave = np.zeros_like(time)
    for cycle in range(-2, int(time[-1] / T) + 3):
        base = cycle * T
        for on, off, level in ((0, 1, 1.0), (2, 3, -1.0)):
            rise = np.clip((time - base - crossings[on]) / edges[on] + 0.5, 0, 1)
            fall = np.clip((base + crossings[off] - time) / edges[off] + 0.5, 0, 1)
            wave += level * np.minimum(rise, fall)
    return wave


def gm_current(path, offset, polynomials):
    """Mean transconductor current that puts the polynomial's voltage on the load."""
    return 2 / LOAD_OHM * np.polynomial.polynomial.polyval(offset, polynomials[path])


# (I, Q) offsets of each run of benches/model_lo.sp, in multiples of its swing
RUN_OFFSETS = {"a": (1, 1), "b": (-1, -1), "c": (1, -1), "d": (-1, 1),
               "p3": (3, 3), "m3": (-3, -3), "p5": (5, 5), "m5": (-5, -5)}


def write_lo(folder, step=LO_STEP_S, delay=0.0, drop=None, runs=8, polynomials=POLYNOMIALS, compression=0.0):
    """The first runs of RUN_OFFSETS as model_lo_a.txt and on; drop names a line held low.

    compression scales each run's core current by 1 + compression * x^2, x the run's offset.
    """
    time = np.arange(0, LO_STOP_S + step / 2, step)
    start = time[-1] - T
    crossings = {"i": start + CROSSINGS_I + delay, "q": start + CROSSINGS_Q + delay}
    lines = {}
    lines["lo_ip"], lines["lo_in"], lines["gap_i"] = path_lines(time, crossings["i"])
    lines["lo_qn"], lines["lo_qp"], lines["gap_q"] = path_lines(time, crossings["q"])
    if drop:
        lines[drop] = np.zeros_like(time)
    steering = {path: steering_wave(time, crossings[path], EDGES_S) for path in ("i", "q")}

    # feedthrough and transconductor ripple common to every run
    common = 2e-5 * np.cos(6 * math.pi * time / T)
    ripple = 1e-4 * np.cos(4 * math.pi * time / T + 0.3)

    order = ("lo_ip", "lo_in", "lo_qp", "lo_qn", "gap_i", "gap_q")
    names = ["time", *[f"v({name})" for name in order], "core", "i_gm", "q_gm"]
    for run in list(RUN_OFFSETS)[:runs]:
        offsets = dict(zip(("i", "q"), RUN_OFFSETS[run]))
        level = {path: gm_current(path, model_bench.SWING_V * offsets[path], polynomials) for path in ("i", "q")}
        scale = 1 + compression * (model_bench.SWING_V * offsets["i"]) ** 2
        core = (level["i"] * steering["i"] + level["q"] * steering["q"]) * scale + common
        columns = [time, *[lines[name] for name in order], core, level["i"] + ripple, level["q"] + ripple]
        write(folder / f"model_lo_{run}.txt", names, columns)


def write_flat(folder, currents):
    """Steering runs a to d with constant transconductor currents, each also the core's."""
    time = np.arange(0, LO_STOP_S + LO_STEP_S / 2, LO_STEP_S)
    for run, (i_current, q_current) in zip("abcd", currents):
        i_gm, q_gm = np.full_like(time, i_current), np.full_like(time, q_current)
        write(folder / f"model_lo_{run}.txt", ["time", "core", "i_gm", "q_gm"], [time, i_gm + q_gm, i_gm, q_gm])


def expected_steering(crossings):
    return model.fourier(model.three_level(np.mod(crossings, T) / T, EDGES_S / T))


def harmonics(result):
    return np.array(result["steering_re"]) + 1j * np.array(result["steering_im"])


# ----------------------------------------------------------------------------
# Synthetic block records
# ----------------------------------------------------------------------------

def phase_load(frequency):
    omega = 2 * math.pi * frequency
    return 1 / (1 / LOAD_OHM + 1j * omega * 1e-12) + 1j * omega * 2e-9


def driver_transfer(frequency):
    return 3.5 / (1 + 1j * frequency / 4e9)


def write_load(folder, gap_conductance, transfer=driver_transfer):
    frequency = AC_GRID_HZ
    phase = phase_load(frequency)
    gap = 1 / (1 / phase + gap_conductance)
    driver = transfer(frequency)
    write(folder / "model_load.txt", ["frequency", "z_re", "z_im", "h_re", "h_im"],
          [frequency, phase.real, phase.imag, driver.real, driver.imag])
    write(folder / "model_load_gap.txt", ["frequency", "z_re", "z_im"], [frequency, gap.real, gap.imag])


def step_amplitudes():
    core = 0.012 * 10 ** (np.arange(model_bench.DRIVER_STEPS) / 10)
    return core, 4.0 * core / (1 + (core / 0.25) ** 2)


def write_driver(folder, core=None, output=None, bump_step=None):
    """18 drive steps, each ramping to the next over the last picosecond of its hold."""
    if core is None:
        core, output = step_amplitudes()
    time = np.arange(0, model_bench.DRIVER_STEPS * HOLD_S + DRIVER_STEP_S / 2, DRIVER_STEP_S)
    control = np.zeros_like(time)
    for step in range(1, model_bench.DRIVER_STEPS):
        control += np.clip((time - (step * HOLD_S - 1e-12)) / 1e-12, 0, 1)
    index = np.minimum((time / HOLD_S).astype(int), model_bench.DRIVER_STEPS - 1)
    phase = 2 * math.pi * plan.F_LO * time
    vin = core[index] * np.sin(phase + 0.4)
    vout = output[index] * np.sin(phase + 1.1)
    if bump_step is not None:
        # a glitch in the middle of the step's measured window
        middle = (bump_step + 1) * HOLD_S - T
        control[np.abs(time - middle) < 10e-12] += 0.01
    write(folder / "model_driver.txt", ["time", "control", "vin", "vout"], [time, control, vin, vout])


BENCH_SHARES_V2 = np.array([[3e-18, 3e-18, 1e-19, 4e-19, 2e-19, 2e-19, 2e-19, 2e-19, 5e-20],
                            [3.1e-18, 3.1e-18, 1.1e-19, 4.1e-19, 2e-19, 2e-19, 2e-19, 2e-19, 6e-20]]).T


def write_noise(folder, name, own_v2):
    """Total and bench parts in V/sqrt(Hz), as ngspice writes them."""
    total = np.sqrt(np.asarray(own_v2) + BENCH_SHARES_V2.sum(axis=0))
    names = ["frequency", "onoise_spectrum", *[f"onoise_{element}" for element in model_bench.BENCH_NOISE]]
    write(folder / name, names, [NOISE_GRID_HZ, total, *np.sqrt(BENCH_SHARES_V2)])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "record.txt"
    write(path, ["Time", "v(a)", "b"], [np.arange(4.0), 10 + np.arange(4.0), -np.arange(4.0)])
    second, first = model_bench.table(path, ("b", "time"))
    assert list(first) == [0, 1, 2, 3]
    assert list(second) == [0, -1, -2, -3]


def test_table_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    write(path, ["time", "a"], [np.arange(4.0), np.arange(4.0)])
    with pytest.raises(model_bench.BenchError, match="no column b"):
        model_bench.table(path, ("time", "b"))


@pytest.mark.parametrize("row", ["1.0 abc 2.0", "1.0 2.0", "1.0 nan 2.0"])
def test_table_garbled_row_fails(tmp_path, row):
    path = tmp_path / "record.txt"
    write(path, ["time", "a", "b"], [np.arange(4.0)] * 3)
    lines = path.read_text().splitlines()
    lines[2] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(path, ("time", "a"))


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path / "absent.txt", ("time",))


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def test_transconductor_polynomial_known_answer(tmp_path):
    write_lo(tmp_path)
    for path in ("i", "q"):
        polynomial = np.array(model_bench.transconductor(tmp_path, path, LOAD_OHM, 8))
        expected = POLYNOMIALS[path]
        assert len(polynomial) == model.POLYNOMIAL_TERMS
        assert polynomial[1] == pytest.approx(expected[1], rel=1e-6)
        assert polynomial[3] == pytest.approx(expected[3], rel=1e-3)
        assert polynomial[5] == pytest.approx(expected[5], rel=1e-3)
        assert np.allclose(polynomial[2::2], expected[2::2], rtol=1e-6, atol=0)
        # The ripple that every run shares leaks into the offset alone, about
        # 1e-3 of its 7.5 mV swing on the load.
        assert polynomial[0] == pytest.approx(expected[0], abs=2e-5)


def test_transconductor_cubic_from_two_pairs(tmp_path):
    cubic = {path: np.concatenate([values[:4], [0.0, 0.0]]) for path, values in POLYNOMIALS.items()}
    write_lo(tmp_path, runs=6, polynomials=cubic)
    polynomial = np.array(model_bench.transconductor(tmp_path, "q", LOAD_OHM, 6))
    assert polynomial[1] == pytest.approx(cubic["q"][1], rel=1e-6)
    assert polynomial[3] == pytest.approx(cubic["q"][3], rel=1e-3)
    assert polynomial[4] == 0 and polynomial[5] == 0


def test_transconductor_takes_handover_compression(tmp_path):
    # A core fundamental of (1 + k x^2) times the current turns a1 x + a3 x^3
    # into a1 x + (a3 + k a1) x^3 + k a3 x^5.
    k = -0.5
    cubic = {path: np.concatenate([values[:4], [0.0, 0.0]]) for path, values in POLYNOMIALS.items()}
    write_lo(tmp_path, polynomials=cubic, compression=k)
    for path in ("i", "q"):
        polynomial = np.array(model_bench.transconductor(tmp_path, path, LOAD_OHM, 8))
        a1, a3 = cubic[path][1], cubic[path][3]
        assert polynomial[1] == pytest.approx(a1, rel=1e-5)
        assert polynomial[3] == pytest.approx(a3 + k * a1, rel=1e-3)
        assert polynomial[5] == pytest.approx(k * a3, rel=1e-2)


def test_transconductor_missing_run_fails(tmp_path):
    write_lo(tmp_path)
    (tmp_path / "model_lo_m3.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.transconductor(tmp_path, "i", LOAD_OHM, 8)


# ----------------------------------------------------------------------------
# LO crossings and steering
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def lo_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lo")
    write_lo(folder)
    return folder


@pytest.fixture(scope="module")
def lo_result(lo_folder):
    return model_bench.crossings(lo_folder, VDD)


@pytest.mark.parametrize("path,crossings", [("i", CROSSINGS_I), ("q", CROSSINGS_Q)])
def test_crossings_known_answer(lo_result, path, crossings):
    assert np.allclose(lo_result[path]["crossings_s"], np.mod(crossings, T), rtol=0, atol=0.1e-12)
    assert np.allclose(lo_result[path]["edges_s"], EDGES_S, rtol=0, atol=0.1e-12)


@pytest.mark.parametrize("path,crossings", [("i", CROSSINGS_I), ("q", CROSSINGS_Q)])
def test_steering_harmonics_known_answer(tmp_path, path, crossings):
    # The window's end weighting scales with the step, so a 0.5 ps grid keeps
    # it near 2e-4. The deck's own 2 ps grid is the case below.
    write_lo(tmp_path, step=0.5e-12)
    result = model_bench.steering_harmonics(tmp_path)[path]
    assert np.max(np.abs(harmonics(result) - expected_steering(crossings))) < 1e-3


def test_steering_harmonics_on_deck_grid(lo_folder):
    for path, crossings in (("i", CROSSINGS_I), ("q", CROSSINGS_Q)):
        result = model_bench.steering_harmonics(lo_folder)[path]
        assert np.max(np.abs(harmonics(result) - expected_steering(crossings))) < 1e-3


def test_constant_steering_has_no_harmonics(tmp_path):
    write_flat(tmp_path, [(1.3e-4, 1.2e-4), (-1.1e-4, -1.0e-4), (1.3e-4, -1.0e-4), (-1.1e-4, 1.2e-4)])
    for coefficients in map(harmonics, model_bench.steering_harmonics(tmp_path).values()):
        assert coefficients[0] == pytest.approx(1.0, abs=1e-9)
        assert np.max(np.abs(coefficients[1:])) < 1e-4


def test_delay_moves_harmonic_phases(tmp_path):
    delay = 37e-12
    write_lo(tmp_path, step=0.5e-12)
    before = harmonics(model_bench.steering_harmonics(tmp_path)["i"])
    write_lo(tmp_path, step=0.5e-12, delay=delay)
    after = harmonics(model_bench.steering_harmonics(tmp_path)["i"])
    for order in (1, 5, 7):
        assert abs(before[order]) > 0.05
        expected = -2 * math.pi * order * delay / T
        assert np.angle(after[order] / before[order]) == pytest.approx(expected, abs=0.01)


def test_delay_moves_crossings(tmp_path):
    delay = 37e-12
    write_lo(tmp_path, delay=delay)
    result = model_bench.crossings(tmp_path, VDD)
    assert np.allclose(result["i"]["crossings_s"], np.mod(CROSSINGS_I + delay, T), rtol=0, atol=0.1e-12)
    assert np.allclose(result["q"]["crossings_s"], np.mod(CROSSINGS_Q + delay, T), rtol=0, atol=0.1e-12)


@pytest.mark.parametrize("line", ["lo_qp", "lo_in"])
def test_missing_handover_fails(tmp_path, line):
    write_lo(tmp_path, drop=line)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossings(tmp_path, VDD)


def test_steering_without_current_difference_fails(tmp_path):
    write_flat(tmp_path, [(1.3e-4, 1.2e-4)] * 4)
    with pytest.raises(model_bench.BenchError):
        model_bench.steering_harmonics(tmp_path)


def test_steering_run_on_other_grid_fails(tmp_path):
    write_lo(tmp_path, runs=4)
    # run a again on a coarser grid than b to d
    write_lo(tmp_path, step=4e-12, runs=1)
    with pytest.raises(model_bench.BenchError, match="time grid"):
        model_bench.steering_harmonics(tmp_path)


# ----------------------------------------------------------------------------
# Load and driver
# ----------------------------------------------------------------------------

def test_gap_conductance_known_answer(tmp_path):
    write_load(tmp_path, 1 / 12.4e3)
    result = model_bench.load_and_driver(tmp_path)
    assert result["load"]["gap_conductance_s"] == pytest.approx(1 / 12.4e3, rel=1e-3)
    assert result["gap_conductance_measured_s"] == pytest.approx(1 / 12.4e3, rel=1e-3)


def test_load_dc_point(tmp_path):
    write_load(tmp_path, 1 / 12.4e3)
    load = model_bench.load_and_driver(tmp_path)["load"]
    assert load["frequency_hz"][0] == 0.0
    assert load["impedance_im_ohm"][0] == 0.0
    assert load["frequency_hz"][1:] == pytest.approx(list(AC_GRID_HZ[1:]), rel=1e-9)
    assert load["impedance_re_ohm"] == pytest.approx(list(phase_load(AC_GRID_HZ).real), rel=1e-9)
    assert load["impedance_im_ohm"][1:] == pytest.approx(list(phase_load(AC_GRID_HZ[1:]).imag), rel=1e-9)


def test_driver_transfer_orientation(tmp_path):
    # h is against v(mix_p) - v(mix_n), the model's transfer against v(mix_n) - v(mix_p)
    write_load(tmp_path, 1 / 12.4e3)
    driver = model_bench.load_and_driver(tmp_path)["driver"]
    transfer = np.array(driver["transfer_re"]) + 1j * np.array(driver["transfer_im"])
    assert driver["frequency_hz"] == pytest.approx(list(AC_GRID_HZ), rel=1e-9)
    assert np.allclose(transfer, -driver_transfer(AC_GRID_HZ), rtol=1e-9, atol=0)


def test_swapped_load_records_fail(tmp_path):
    write_load(tmp_path, 1 / 12.4e3)
    phase, gap = tmp_path / "model_load.txt", tmp_path / "model_load_gap.txt"
    gap_lines = gap.read_text().splitlines()
    phase_lines = phase.read_text().splitlines()
    swapped_phase = [" ".join(new.split()[:3] + old.split()[3:]) for new, old in zip(gap_lines, phase_lines)]
    swapped_gap = [" ".join(old.split()[:3]) for old in phase_lines]
    phase.write_text("\n".join(swapped_phase) + "\n")
    gap.write_text("\n".join(swapped_gap) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.load_and_driver(tmp_path)


# ----------------------------------------------------------------------------
# Driver steps
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def driver_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    write_driver(folder)
    return model_bench.driver_steps(folder)


def test_driver_steps_known_answer(driver_result):
    core, output = step_amplitudes()
    assert len(driver_result["input_v"]) == model_bench.DRIVER_STEPS
    assert np.allclose(driver_result["input_v"], core, rtol=1e-3, atol=0)
    assert np.allclose(driver_result["output_v"], output, rtol=1e-3, atol=0)


def test_driver_control_not_flat_fails(tmp_path):
    write_driver(tmp_path, bump_step=7)
    with pytest.raises(model_bench.BenchError, match="step 7"):
        model_bench.driver_steps(tmp_path)


def test_driver_falling_input_fails(tmp_path):
    core, output = step_amplitudes()
    core[[5, 6]] = core[[6, 5]]
    write_driver(tmp_path, core, output)
    with pytest.raises(model_bench.BenchError):
        model_bench.driver_steps(tmp_path)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_ip_noise_removes_bench_share_in_power(tmp_path):
    own = [2.0e-17, 1.5e-17]
    write_noise(tmp_path, "model_noise_phase.txt", own)
    frequency, density = model_bench.ip_noise(tmp_path, "model_noise_phase.txt")
    assert frequency == pytest.approx(list(NOISE_GRID_HZ), rel=1e-12)
    assert density == pytest.approx(own, rel=1e-9, abs=0)


def test_ip_noise_below_bench_share_fails(tmp_path):
    write_noise(tmp_path, "model_noise_gap.txt", [2.0e-17, 1.5e-17])
    path = tmp_path / "model_noise_gap.txt"
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    # total below the two load resistors alone
    fields[1] = f"{math.sqrt(5e-18):.12e}"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ip_noise(tmp_path, "model_noise_gap.txt")


def test_ip_noise_missing_bench_part_fails(tmp_path):
    write_noise(tmp_path, "model_noise_phase.txt", [2.0e-17, 1.5e-17])
    path = tmp_path / "model_noise_phase.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("onoise_rnoise", "onoise_rother")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ip_noise(tmp_path, "model_noise_phase.txt")


# ----------------------------------------------------------------------------
# Whole parameter file
# ----------------------------------------------------------------------------

def write_blocks(folder, runs):
    write_lo(folder, runs=runs)
    write_load(folder, 1 / 12.4e3)
    write_driver(folder)
    write_noise(folder, "model_noise_phase.txt", [2.0e-17, 1.5e-17])
    write_noise(folder, "model_noise_gap.txt", [1.0e-17, 0.5e-17])


def test_parameters_load_into_model(tmp_path):
    write_blocks(tmp_path, runs=8)
    tree = model_bench.parameters(tmp_path, "tt", None, VDD, "synthetic records", 8, True)
    assert tree["paths"]["i"]["polynomial"][1] == pytest.approx(POLYNOMIALS["i"][1], rel=1e-6)
    assert tree["lo"]["q"]["crossings_s"] == pytest.approx(list(np.mod(CROSSINGS_Q, T)), rel=0, abs=0.1e-12)
    assert tree["fit_range_v"] == pytest.approx(0.25, rel=1e-12)

    # the wanted line first
    assert tree["noise"]["frequency_hz"] == pytest.approx([791.093e6, 751e6], rel=1e-12)
    assert tree["noise"]["phase_v2_hz"] == pytest.approx([1.5e-17, 2.0e-17], rel=1e-9, abs=0)
    assert tree["noise"]["gap_v2_hz"] == pytest.approx([0.5e-17, 1.0e-17], rel=1e-9, abs=0)

    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(tree))
    model.load_parameters(path)


def test_mismatch_parameters_take_linear_driver(tmp_path):
    write_blocks(tmp_path, runs=6)
    (tmp_path / "model_driver.txt").unlink()
    tree = model_bench.parameters(tmp_path, "tt", 3, VDD, "synthetic records", 6, False)
    gain = abs(driver_transfer(plan.F_LO))
    assert np.allclose(tree["driver"]["output_v"], gain * np.array(tree["driver"]["input_v"]), rtol=1e-3)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(tree))
    model.load_parameters(path)


def test_mismatch_fit_range_follows_runs(tmp_path):
    write_blocks(tmp_path, runs=6)
    tree = model_bench.parameters(tmp_path, "tt", 3, VDD, "synthetic records", 6, False)
    assert tree["fit_range_v"] == pytest.approx(0.15, rel=1e-12)
