# ----------------------------------------------------------------------------
# test_split_post.py  lo3_split figures and table on known records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tests import synthetic
from upmixer import lo_post, plan, split_post

VDD = 1.2
T = lo_post.PERIOD_S
EDGE_S = 30e-12
LEAD_S = 10e-12
FIGURES = {"out_lo3_dbc": -48.0, "core_lo3_dbc": -36.0, "gain_db": 8.9, "out_low_dbm": -10.1,
           "out_high_dbm": -2.6, "crossing_drop_v": 0.1, "overshoot_v": 0.02, "rise_ps": 30.0,
           "fall_ps": 30.0, "drain_step_mv": 20.0}


def amplitude_at(level_dbm):
    return math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def steps(levels, gain, lo3):
    return [{"input": amplitude_at(level) / gain, "wanted": amplitude_at(level),
             "lo3": lo3 * amplitude_at(level)} for level in levels]


def write_record(folder, levels=(-10.0, -2.0), out_lo3=0.004, core_lo3=0.02, core_gain=0.4):
    """Balun output with 3fLO - fBB at out_lo3 of the wanted line, core output at core_lo3."""
    time, (control, output, input_i, input_q) = synthetic.record(steps(levels, 3.0, out_lo3))
    _, (_, core, _, _) = synthetic.record(steps(levels, 3.0 * core_gain, core_lo3))
    path = folder / split_post.RECORD
    synthetic.write(path, time, [control, output, core * core_gain, input_i, input_q])
    return path


def ramp_line(time, starts, width):
    """Trapezoids with EDGE_S edges, each fall LEAD_S after the next line's rise begins."""
    values = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE_S, 0, 1)
        fall = np.clip((start + width + LEAD_S + EDGE_S - time) / EDGE_S, 0, 1)
        values = np.maximum(values, VDD * np.minimum(rise, fall))
    return values


def write_shape(folder, cycles=6, drain_step=0.03):
    time = np.arange(0, cycles * T, 1e-12)
    starts = np.arange(-1, cycles + 1) * T
    columns = {"supply": np.full_like(time, VDD)}
    for name, offset, width in (("line_ip", 0, T / 3), ("line_gi", T / 3, T / 6), ("line_in", T / 2, T / 3),
                                ("line_qp", T / 4, T / 3), ("line_gq", 7 * T / 12, T / 6),
                                ("line_qn", 3 * T / 4, T / 3)):
        columns[name] = ramp_line(time, starts + offset, width)
    columns["line_gi"] = np.maximum(columns["line_gi"], ramp_line(time, starts + 5 * T / 6, T / 6))
    columns["line_gq"] = np.maximum(columns["line_gq"], ramp_line(time, starts + T / 12, T / 6))
    bump = drain_step * (np.cos(2 * math.pi * 4 * time / T) + 1) / 2
    for name in ("drain_ip", "drain_in", "drain_qp", "drain_qn"):
        columns[name] = 0.55 + bump
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    path = folder / split_post.SHAPE
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def write_run(root, corner, source, figures=FIGURES, drop=None):
    folder = root / "spec" / "lo3_split" / f"{corner}_generator_{source}.0"
    folder.mkdir(parents=True)
    lines = ["* step 0: input   50.00 mV"] + [f"{name} = {value}" for name, value in figures.items() if name != drop]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_figures_known(tmp_path, capsys):
    write_record(tmp_path)
    write_shape(tmp_path)
    assert split_post.main([str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["out_lo3_dbc"] == pytest.approx(20 * math.log10(0.004), abs=0.05)
    assert figures["core_lo3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert figures["out_low_dbm"] == pytest.approx(-10.0, abs=0.05)
    # straight edges meet (EDGE_S + LEAD_S) / 2 after the rise begins
    assert figures["crossing_drop_v"] == pytest.approx(VDD * (EDGE_S - LEAD_S) / (2 * EDGE_S), rel=0.02)
    assert figures["rise_ps"] == pytest.approx(0.8 * EDGE_S * 1e12, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(0.8 * EDGE_S * 1e12, abs=0.5)
    assert figures["overshoot_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drain_step_mv"] == pytest.approx(30.0, abs=0.1)


def test_core_ratio_on_balun_level(tmp_path, capsys):
    # the core's ratio changes with level, and is read at the balun output's -6 dBm
    time, (control, output, input_i, input_q) = synthetic.record(steps((-10.0, -2.0), 3.0, 0.004))
    _, (_, low, _, _) = synthetic.record(steps((-10.0, -2.0), 3.0, 0.01))
    _, (_, high, _, _) = synthetic.record(steps((-10.0, -2.0), 3.0, 0.04))
    core = np.where(control < control.max() - 1e-9, low, high)
    synthetic.write(tmp_path / split_post.RECORD, time, [control, output, core, input_i, input_q])
    write_shape(tmp_path)
    assert split_post.main([str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["core_lo3_dbc"] == pytest.approx(-40.0 + 0.5 * 12.04, abs=0.1)


def test_unbracketed_level_fails(tmp_path, capsys):
    write_record(tmp_path, levels=(-5.5, -2.0))
    write_shape(tmp_path)
    assert split_post.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "do not bracket" in captured.err
    assert " = " not in captured.out


def test_missing_shape_fails(tmp_path, capsys):
    write_record(tmp_path)
    assert split_post.main([str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_shape_fails(tmp_path, capsys):
    write_record(tmp_path)
    path = write_shape(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = "0.0 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert split_post.main([str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    write_shape(tmp_path)
    assert split_post.main([str(tmp_path)]) == 1
    assert "no record" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_summary_cost(tmp_path, capsys):
    write_run(tmp_path, "tt", 1, FIGURES | {"out_lo3_dbc": -41.1})
    write_run(tmp_path, "tt", 0, FIGURES | {"out_lo3_dbc": -52.8})
    target = tmp_path / "summary.md"
    assert split_post.main(["--summary", str(tmp_path), "tt", str(target)]) == 0
    text = target.read_text()
    assert "| tt | generator | -41.1 | -36.0 |" in text
    assert "| tt | bench lines | -52.8 | -36.0 |" in text
    assert "| tt | -41.1 | -52.8 | 11.7 |" in text


def test_summary_cost_other_order(tmp_path, capsys):
    write_run(tmp_path, "tt", 1, FIGURES | {"out_lo3_dbc": -55.0})
    write_run(tmp_path, "tt", 0, FIGURES | {"out_lo3_dbc": -52.8})
    target = tmp_path / "summary.md"
    assert split_post.main(["--summary", str(tmp_path), "tt", str(target)]) == 0
    assert "| tt | -55.0 | -52.8 | -2.2 |" in target.read_text()


def test_summary_missing_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 1)
    write_run(tmp_path, "tt", 0, drop="fall_ps")
    target = tmp_path / "summary.md"
    assert split_post.main(["--summary", str(tmp_path), "tt", str(target)]) == 1
    assert "no fall_ps" in capsys.readouterr().err
    assert not target.exists()


def test_summary_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 1)
    write_run(tmp_path, "tt", 0)
    target = tmp_path / "summary.md"
    assert split_post.main(["--summary", str(tmp_path), "tt,ss_m40C_1v08", str(target)]) == 1
    assert "0 run folders for ss_m40C_1v08 with generator = 1" in capsys.readouterr().err


def test_summary_unparsed_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 1, FIGURES | {"rise_ps": "none"})
    write_run(tmp_path, "tt", 0)
    assert split_post.main(["--summary", str(tmp_path), "tt", str(tmp_path / "summary.md")]) == 1
    assert "rise_ps is not a number" in capsys.readouterr().err
