# ----------------------------------------------------------------------------
# test_spectrum.py  sideband and compression figures on known records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tests import synthetic
from upmixer import plan, spectrum, tone_post


def amplitude_at(level_dbm):
    return math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def tone_steps(gain=4.0, image=0.01, lo=0.003, cim3=0.002, lo3=0.004, drops=None):
    """Six steps at linear outputs of -8, -7, -4, -1, +2 and +5 dBm."""
    levels = [-8, -7, -4, -1, 2, 5]
    drops = drops or [0, 0, 0.2, 0.5, 0.9, 1.7]
    steps = []
    for level, drop in zip(levels, drops):
        wanted = amplitude_at(level) * 10 ** (-drop / 20)
        steps.append({"input": amplitude_at(level) / gain, "wanted": wanted, "image": image * wanted,
                      "lo": lo, "cim3": cim3 * wanted * (amplitude_at(level) / amplitude_at(-6)) ** 2,
                      "lo3": lo3 * wanted})
    return steps


def run_post(tmp_path, steps, bench="tone", end=None, name="tone.dat"):
    time, columns = synthetic.record(steps, end)
    path = tmp_path / name
    synthetic.write(path, time, columns)
    return path


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


# ----------------------------------------------------------------------------
# Known lines
# ----------------------------------------------------------------------------

def test_line_amplitudes_exact():
    time = np.linspace(0, plan.T_BB, 20001)
    value = 0.25 * np.cos(2 * math.pi * plan.F_BB * 87 * time) + 0.05 * np.sin(2 * math.pi * plan.F_BB * 85 * time)
    found = spectrum.lines(spectrum.window(time, value, 0.0), [85, 86, 87])
    assert found[87] == pytest.approx(0.25, rel=2e-3)
    assert found[85] == pytest.approx(0.05, rel=2e-3)
    assert found[86] < 1e-4


def test_tone_figures_known(tmp_path, capsys):
    path = run_post(tmp_path, tone_steps())
    assert tone_post.main(["tone", str(path)]) == 0
    figures = printed(capsys)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.05)
    assert figures["sideband_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["irr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["lo3_dbc"] == pytest.approx(20 * math.log10(0.004), abs=0.1)
    # cim3 rises 2 dB per dB and is interpolated between -7 and -4 dBm linear steps
    assert figures["cim3_dbc"] == pytest.approx(20 * math.log10(0.002), abs=0.3)
    # lo of 3 mV against the wanted line at -6 dBm (0.3162 V)
    assert figures["loft_dbc"] == pytest.approx(20 * math.log10(0.003 / amplitude_at(-6)), abs=0.2)


def test_compression_interpolated(tmp_path, capsys):
    path = run_post(tmp_path, tone_steps())
    tone_post.main(["tone", str(path)])
    figures = printed(capsys)
    # drop 0.9 dB at +2 dBm and 1.7 dB at +5 dBm linear, so outputs 1.1 and 3.3 dBm
    low, high = 2 - 0.9, 5 - 1.7
    expected = low + (1.0 - 0.9) / (1.7 - 0.9) * (high - low)
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.05)


def test_compression_bound_when_no_step_compressed(tmp_path, capsys):
    path = run_post(tmp_path, tone_steps(drops=[0, 0, 0, 0.1, 0.2, 0.4]))
    assert tone_post.main(["tone", str(path)]) == 0
    output = capsys.readouterr().out
    assert "printed as a bound" in output
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in output.splitlines() if " = " in line and not line.startswith("*")}
    assert figures["op1db_dbm"] == pytest.approx(4.6, abs=0.01)


def test_swapped_sidebands(tmp_path, capsys):
    steps = tone_steps()
    for step in steps:
        step["wanted"], step["image"] = step["image"], step["wanted"]
    path = run_post(tmp_path, steps)
    assert tone_post.main(["tone", str(path)]) == 0
    figures = printed(capsys)
    assert figures["sideband_db"] == pytest.approx(-40.0, abs=0.1)


def test_factor_of_two_in_gain_shows(tmp_path, capsys):
    path = run_post(tmp_path, tone_steps(gain=8.0))
    tone_post.main(["tone", str(path)])
    assert printed(capsys)["gain_db"] == pytest.approx(20 * math.log10(8.0), abs=0.05)


# ----------------------------------------------------------------------------
# Order of steps
# ----------------------------------------------------------------------------

def test_level_interpolation_either_order():
    steps = [{"wanted": amplitude_at(level), "cim3": amplitude_at(level) * 10 ** (ratio / 20)}
             for level, ratio in ((-7, -60.0), (-4, -54.0))]
    forward = spectrum.at_level(steps, "cim3")
    backward = spectrum.at_level(steps[::-1], "cim3")
    assert forward == pytest.approx(-58.0, abs=1e-6)
    assert backward == pytest.approx(-58.0, abs=1e-6)


def test_nearest_bracket_is_taken_either_order():
    steps = [{"wanted": amplitude_at(level), "cim3": amplitude_at(level) * 10 ** (ratio / 20)}
             for level, ratio in ((-10, -70.0), (-7, -60.0), (-4, -54.0), (-1, -30.0))]
    assert spectrum.at_level(steps, "cim3") == pytest.approx(-58.0, abs=1e-6)
    assert spectrum.at_level(steps[::-1], "cim3") == pytest.approx(-58.0, abs=1e-6)


def test_compression_either_order():
    reference = {"input": 0.01, "wanted": 0.04}
    steps = [reference] + [{"input": 0.01 * scale, "wanted": 0.04 * scale * 10 ** (-drop / 20)}
                           for scale, drop in ((10, 0.5), (20, 1.5))]
    forward, _ = spectrum.compression_point(steps, reference)
    backward, _ = spectrum.compression_point(steps[::-1], reference)
    assert forward == pytest.approx(backward)
    low = spectrum.dbm(0.4 * 10 ** (-0.5 / 20))
    high = spectrum.dbm(0.8 * 10 ** (-1.5 / 20))
    assert forward == pytest.approx(low + 0.5 * (high - low))


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_unbracketed_level_fails(tmp_path, capsys):
    steps = tone_steps()
    for step in steps:
        for name in ("input", "wanted", "image", "cim3", "lo3"):
            step[name] *= 10 ** (8 / 20)
    path = run_post(tmp_path, steps)
    assert tone_post.main(["tone", str(path)]) == 0
    figures = printed(capsys)
    assert figures["cim3_dbc"] == spectrum.FAIL_HIGH
    assert figures["lo3_dbc"] == spectrum.FAIL_HIGH
    assert figures["loft_dbc"] == spectrum.FAIL_HIGH
    assert figures["irr_db"] == spectrum.FAIL_LOW


def test_truncated_record_fails(tmp_path):
    changes, stop = synthetic.schedule(plan.STEPS)
    path = run_post(tmp_path, tone_steps(), end=stop - 20e-9)
    assert tone_post.main(["tone", str(path)]) == 1


def test_missing_step_fails(tmp_path):
    path = run_post(tmp_path, tone_steps()[:5])
    assert tone_post.main(["tone", str(path)]) == 1


def test_garbled_record_fails(tmp_path):
    path = run_post(tmp_path, tone_steps())
    text = path.read_text().splitlines()
    text[1000] = text[1000].replace("e", "x", 1)
    path.write_text("\n".join(text))
    assert tone_post.main(["tone", str(path)]) == 1


def test_missing_record_fails(tmp_path):
    assert tone_post.main(["tone", str(tmp_path / "absent.dat")]) == 1


def test_sparse_record_fails():
    time = np.linspace(0, plan.T_BB, 100)
    with pytest.raises(spectrum.RecordError):
        spectrum.window(time, np.zeros_like(time), 0.0)


# ----------------------------------------------------------------------------
# Imbalance bench
# ----------------------------------------------------------------------------

def test_imbalance_figures(tmp_path, capsys):
    wanted = amplitude_at(-5.5)
    steps = [{"input": 0.05, "wanted": wanted, "image": wanted * 10 ** (-38 / 20), "lo": amplitude_at(-40)}]
    path = run_post(tmp_path, steps, name="imbalance.dat")
    assert tone_post.main(["imbalance", str(path)]) == 0
    figures = printed(capsys)
    assert figures["irr_db"] == pytest.approx(38.0, abs=0.1)
    assert figures["loft_dbc"] == pytest.approx(-34.0, abs=0.1)
