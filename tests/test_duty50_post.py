# ----------------------------------------------------------------------------
# test_duty50_post.py  duty50 figures and table on known records
# ----------------------------------------------------------------------------

import math

import pytest

from tests import synthetic
from upmixer import duty50_post, plan

FIGURES = {"cim3_dbc": -70.0, "lo3_dbc": -40.0, "gain_db": 9.0, "out_low_dbm": -12.0, "out_high_dbm": -2.5}


def amplitude_at(level_dbm):
    return math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def two_steps(levels=(-10.0, -2.0), gain=3.0, cim3=0.001, lo3=0.01):
    """CIM3 rises as the square of the output and 3fLO - fBB is a fixed ratio."""
    steps = []
    for level in levels:
        wanted = amplitude_at(level)
        steps.append({"input": wanted / gain, "wanted": wanted,
                      "cim3": cim3 * wanted * (wanted / amplitude_at(-6)) ** 2, "lo3": lo3 * wanted})
    return steps


def write_record(folder, steps):
    time, columns = synthetic.record(steps)
    path = folder / duty50_post.RECORD
    synthetic.write(path, time, columns)
    return path


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def write_run(root, corner, duty, figures=FIGURES, drop=None):
    folder = root / "spec" / "duty50" / f"{corner}_duty_{duty}.0"
    folder.mkdir(parents=True)
    lines = ["* step 0: input   40.00 mV"] + [f"{name} = {value}" for name, value in figures.items() if name != drop]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_figures_known(tmp_path, capsys):
    path = write_record(tmp_path, two_steps())
    assert duty50_post.main([str(path)]) == 0
    figures = printed(capsys)
    assert figures["lo3_dbc"] == pytest.approx(-40.0, abs=0.05)
    # CIM3 is -60 dBc at -6 dBm, and the straight line in dB meets it there
    assert figures["cim3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert figures["out_low_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["out_high_dbm"] == pytest.approx(-2.0, abs=0.05)


def test_record_from_run_folder(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, two_steps())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert duty50_post.main([]) == 0
    assert set(printed(capsys)) == set(duty50_post.FIGURES)


def test_unbracketed_level_fails(tmp_path, capsys):
    path = write_record(tmp_path, two_steps(levels=(-5.5, -2.0)))
    assert duty50_post.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "do not bracket" in captured.err
    assert " = " not in captured.out


def test_missing_record_fails(tmp_path, capsys):
    assert duty50_post.main([str(tmp_path / "none.dat")]) == 1
    assert "no record" in capsys.readouterr().err


def test_wrong_step_count_fails(tmp_path, capsys):
    steps = two_steps() + two_steps(levels=(1.0,))
    path = write_record(tmp_path, steps)
    assert duty50_post.main([str(path)]) == 1
    assert "expected 2" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_summary_margins(tmp_path, capsys):
    write_run(tmp_path, "tt", 33)
    write_run(tmp_path, "tt", 50, FIGURES | {"cim3_dbc": -67.5, "lo3_dbc": -12.0})
    target = tmp_path / "summary.md"
    assert duty50_post.main(["--summary", str(tmp_path), "tt", str(target)]) == 0
    text = target.read_text()
    assert "| tt | 33 % | -70.0 | -40.0 |" in text
    assert "| tt | 50 % | -67.5 | -12.0 |" in text
    assert "| tt | 2.5 | 28.0 |" in text


def test_summary_missing_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 33)
    write_run(tmp_path, "tt", 50, drop="lo3_dbc")
    target = tmp_path / "summary.md"
    assert duty50_post.main(["--summary", str(tmp_path), "tt", str(target)]) == 1
    assert "no lo3_dbc" in capsys.readouterr().err
    assert not target.exists()


def test_summary_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 33)
    write_run(tmp_path, "tt", 50)
    target = tmp_path / "summary.md"
    assert duty50_post.main(["--summary", str(tmp_path), "tt,ff_m40C_1v32", str(target)]) == 1
    assert "0 run folders for ff_m40C_1v32 with duty = 33" in capsys.readouterr().err


def test_summary_unparsed_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 33, FIGURES | {"gain_db": "none"})
    write_run(tmp_path, "tt", 50)
    assert duty50_post.main(["--summary", str(tmp_path), "tt", str(tmp_path / "summary.md")]) == 1
    assert "gain_db is not a number" in capsys.readouterr().err
