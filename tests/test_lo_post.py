# ----------------------------------------------------------------------------
# test_lo_post.py  LO bench figures on synthetic gate waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from upmixer import lo_post

T = lo_post.PERIOD_S
VDD = 1.2
STEP_S = 0.5e-12
RAMP_S = 50e-12
OVERLAP_S = 40e-12
ENABLE_DELAY_S = 50e-12

# an enable is settled, or has left its rail, 0.4 ramp from its midpoint
SETTLE_S = (0.5 - lo_post.SETTLE_FRACTION) * RAMP_S


def trapezoid(time, start, end):
    """Gate in charge from start to end, crossing its neighbours at both."""
    rise = np.clip((time - (start - OVERLAP_S / 2 - RAMP_S / 2)) / RAMP_S, 0, 1)
    fall = np.clip(((end + OVERLAP_S / 2 + RAMP_S / 2) - time) / RAMP_S, 0, 1)
    return VDD * np.minimum(rise, fall)


def square(time, edges, width):
    """Pulses crossing VDD/2 exactly at each edge and width later."""
    values = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / RAMP_S + 0.5, 0, 1)
        fall = np.clip((edge + width - time) / RAMP_S + 0.5, 0, 1)
        values = np.maximum(values, VDD * np.minimum(rise, fall))
    return values


def path_lines(time, offset, widen, first_cycle, cycles):
    """Phase p, phase n and gap of one path; phases widened by widen."""
    phase_p = np.zeros_like(time)
    phase_n = np.zeros_like(time)
    gap = np.zeros_like(time)
    for k in range(first_cycle, cycles):
        base = k * T + offset
        phase_p = np.maximum(phase_p, trapezoid(time, base, base + T / 3 + widen))
        gap = np.maximum(gap, trapezoid(time, base + T / 3 + widen, base + T / 2))
        phase_n = np.maximum(phase_n, trapezoid(time, base + T / 2, base + 5 * T / 6 + widen))
        gap = np.maximum(gap, trapezoid(time, base + 5 * T / 6 + widen, base + T))
    return phase_p, phase_n, gap


def run(widen=0.0, q_shift=0.0, first_cycle=0, enable_shift=0.0, cycles=5, power_w=6e-3):
    time = np.arange(0, cycles * T + 0.3 * T, STEP_S)
    waves = {"time": time, "v(vdd_lo)": np.full_like(time, VDD), "i(vlo)": np.full_like(time, -power_w / VDD)}
    ip, in_, gi = path_lines(time, 0.0, widen, first_cycle, cycles + 1)
    qp, qn, gq = path_lines(time, T / 4 + q_shift, widen, first_cycle, cycles + 1)
    for name, values in (("lo_ip", ip), ("lo_in", in_), ("gap_i", gi), ("lo_qp", qp), ("lo_qn", qn), ("gap_q", gq)):
        waves[f"v({name})"] = values

    # select clocks rise at 0, 60, 30 and 90 degrees of each 3xLO period
    clock_edges = np.arange(-3, 3 * cycles + 3) * T / 3
    for name, degrees in (("cki_p", 0), ("cki_n", 60), ("ckq_p", 30), ("ckq_n", 90)):
        waves[f"v(xlo.{name})"] = square(time, clock_edges + degrees / 360 * T, T / 6)
    # enable N is low for 120 degrees from N degrees plus its delay
    for degrees in range(0, 360, 60):
        starts = np.arange(-1, cycles + 2) * T + degrees / 360 * T + ENABLE_DELAY_S + enable_shift
        waves[f"v(xlo.en{degrees}_b)"] = VDD - square(time, starts, T / 3)
    return waves


def runs(**changes):
    """The four bench runs; changes maps a run name to run() arguments."""
    return {name: run(**changes.get(name, {})) for name in lo_post.RUNS}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_nominal_pattern():
    result = lo_post.figures(runs())
    assert result["width_err_ps"] == pytest.approx(0, abs=0.05)
    assert result["skew_ps"] == pytest.approx(0, abs=0.05)
    # the rising gate is at (overlap + ramp) / (2 ramp) of the supply at the crossing
    assert result["crossing_drop_v"] == pytest.approx(VDD * (1 - (OVERLAP_S + RAMP_S) / (2 * RAMP_S)), abs=1e-3)
    assert result["lo_power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_width_error_known_answer():
    result = lo_post.figures(runs(**{name: {"widen": 4e-12} for name in lo_post.RUNS}))
    assert result["width_err_ps"] == pytest.approx(4.0, abs=0.05)


def test_skew_known_answer():
    result = lo_post.figures(runs(**{name: {"q_shift": 0.7e-12} for name in lo_post.RUNS}))
    assert result["skew_ps"] == pytest.approx(0.7, abs=0.05)


def test_swapped_quadrature_sign():
    # Q leading I by a quarter period is the wrong sideband
    result = lo_post.figures(runs(**{name: {"q_shift": -T / 2} for name in lo_post.RUNS}))
    assert result["skew_ps"] == pytest.approx(T / 2 * 1e12, abs=0.5)


def test_slack_known_answer():
    # the tightest take is the Q select edge 30 degrees after the launching I edge
    result = lo_post.figures(runs())
    assert result["setup_slack_ps"] == pytest.approx((T / 12 - ENABLE_DELAY_S - SETTLE_S) * 1e12, abs=0.1)
    assert result["hold_slack_ps"] == pytest.approx((ENABLE_DELAY_S - SETTLE_S) * 1e12, abs=0.1)


def test_slack_follows_late_enables():
    result = lo_post.figures(runs(**{"110": {"enable_shift": 10e-12}}))
    assert result["setup_slack_ps"] == pytest.approx((T / 12 - ENABLE_DELAY_S - 10e-12 - SETTLE_S) * 1e12, abs=0.1)
    assert result["hold_slack_ps"] == pytest.approx((ENABLE_DELAY_S - SETTLE_S) * 1e12, abs=0.1)


def test_enable_moving_while_selected_fails_hold():
    # enables that move 20 ps before the I edge change while that edge still selects them
    shift = -ENABLE_DELAY_S - 20e-12
    result = lo_post.figures(runs(**{"101": {"enable_shift": shift}}))
    assert result["hold_slack_ps"] == pytest.approx((-20e-12 - SETTLE_S) * 1e12, abs=0.1)


def test_start_cycles_known_answer():
    # lines begin in cycle 2; the pattern counts as right from its first full handover in cycle 3
    result = lo_post.figures(runs(**{"101": {"first_cycle": 2, "cycles": 6}}))
    assert result["start_cycles"] == 3


def test_start_after_doubled_handover():
    # Path I starts late. Before its first lo_ip both phases hand over to
    # gap_i 1 ps apart, so the interval ahead of that gap is garbled, and the
    # pattern counts as right from the lo_ip that follows the gap.
    waves = run()
    late = run(first_cycle=1)
    time = waves["time"]
    for name in ("v(lo_ip)", "v(lo_in)", "v(gap_i)"):
        waves[name] = late[name]
    waves["v(lo_ip)"] = np.maximum(waves["v(lo_ip)"], trapezoid(time, T / 3, 5 * T / 6))
    waves["v(lo_in)"] = np.maximum(waves["v(lo_in)"], trapezoid(time, T / 2, 5 * T / 6 - 1e-12))
    waves["v(gap_i)"] = np.maximum(waves["v(gap_i)"], trapezoid(time, 5 * T / 6, T))
    assert lo_post.settle_time(waves, VDD) == pytest.approx(T, abs=2e-12)


def test_start_never_right():
    waves = run()
    waves["v(lo_qn)"] = np.zeros_like(waves["time"])
    assert lo_post.start_cycles(waves, VDD, "000") == int(waves["time"][-1] / T) + 1


# ----------------------------------------------------------------------------
# Worst of unequal values, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first,second", [(1e-12, 2.5e-12), (2.5e-12, 1e-12)])
def test_worst_width_either_order(first, second):
    result = lo_post.figures(runs(**{"000": {"widen": first}, "111": {"widen": second}}))
    assert result["width_err_ps"] == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("first,second", [(0.3e-12, 0.9e-12), (0.9e-12, 0.3e-12)])
def test_worst_skew_either_order(first, second):
    result = lo_post.figures(runs(**{"000": {"q_shift": first}, "111": {"q_shift": second}}))
    assert result["skew_ps"] == pytest.approx(0.9, abs=0.05)


@pytest.mark.parametrize("first,second", [(5e-12, 15e-12), (15e-12, 5e-12)])
def test_worst_setup_either_order(first, second):
    result = lo_post.figures(runs(**{"110": {"enable_shift": first}, "101": {"enable_shift": second}}))
    assert result["setup_slack_ps"] == pytest.approx((T / 12 - ENABLE_DELAY_S - 15e-12 - SETTLE_S) * 1e12, abs=0.1)


@pytest.mark.parametrize("first,second", [(-5e-12, -15e-12), (-15e-12, -5e-12)])
def test_worst_hold_either_order(first, second):
    result = lo_post.figures(runs(**{"110": {"enable_shift": first}, "101": {"enable_shift": second}}))
    assert result["hold_slack_ps"] == pytest.approx((ENABLE_DELAY_S - 15e-12 - SETTLE_S) * 1e12, abs=0.1)


# ----------------------------------------------------------------------------
# Broken patterns and inputs
# ----------------------------------------------------------------------------

def test_stuck_path_fails_width():
    broken = runs()
    for name in lo_post.NOMINAL_RUNS:
        broken[name]["v(gap_q)"] = np.zeros_like(broken[name]["time"])
    result = lo_post.figures(broken)
    assert result["width_err_ps"] > 1000


def test_missing_run_fails():
    partial = runs()
    del partial["111"]
    with pytest.raises(lo_post.WaveError):
        lo_post.figures(partial)


def test_missing_vector_fails():
    broken = runs()
    del broken["000"]["v(gap_i)"]
    with pytest.raises(lo_post.WaveError):
        lo_post.figures(broken)


def test_short_record_fails():
    short = runs()
    keep = short["000"]["time"] < 2 * T
    short["000"] = {name: values[keep] for name, values in short["000"].items()}
    with pytest.raises(lo_post.WaveError):
        lo_post.figures(short)


def write(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]))


def test_file_round_trip(tmp_path):
    for name, waves in runs().items():
        write(tmp_path / lo_post.WAVES.format(run=name), waves)
    assert lo_post.main([str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    for name, waves in runs().items():
        if name != "110":
            write(tmp_path / lo_post.WAVES.format(run=name), waves)
    assert lo_post.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    for name, waves in runs().items():
        write(tmp_path / lo_post.WAVES.format(run=name), waves)
    path = tmp_path / lo_post.WAVES.format(run="101")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    assert lo_post.main([str(tmp_path)]) == 1


def test_header_missing_fails(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((200, 3)))
    with pytest.raises(lo_post.WaveError):
        lo_post.read_waves(path)


def test_missing_enable_fails():
    broken = runs()
    del broken["110"]["v(xlo.en180_b)"]
    with pytest.raises(lo_post.WaveError):
        lo_post.figures(broken)


def test_stuck_enables_fail_slack():
    broken = runs()
    for name in [key for key in broken["101"] if key.startswith("v(xlo.en")]:
        broken["101"][name] = np.full_like(broken["101"]["time"], VDD)
    with pytest.raises(lo_post.WaveError):
        lo_post.figures(broken)
