# ----------------------------------------------------------------------------
# test_datasheet_plots.py  datasheet plots from a synthetic sign-off run
# ----------------------------------------------------------------------------

import math
import shutil
import struct

import numpy as np
import pytest

from tests import synthetic
from upmixer import datasheet_plots, plan, spectrum

NAMES = ("output_spectrum", "cim3_sweep", "gain_corners", "lo_lines", "lte_spectrum")
WIDTH_PX = 640
HEIGHT_PX = 420


def amplitude_at(level_dbm):
    return math.sqrt(2 * plan.LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def tone_steps(levels=(-10.0, -7.6, -4.6, -1.7, 1.0, 3.0), gain=2.8):
    return [{"input": amplitude_at(level) / gain, "wanted": amplitude_at(level),
             "image": 1e-3 * amplitude_at(level), "lo": 3e-5, "cim3": 2e-4 * amplitude_at(level),
             "lo3": 9e-3 * amplitude_at(level)} for level in levels]


# ----------------------------------------------------------------------------
# Synthetic run folder
# ----------------------------------------------------------------------------

def write_lo_waves(path, vdd, periods=3, points=400):
    """Gate pulses of a 33 % LO, each phase a third and each gap a sixth of the period."""
    period = 1 / plan.F_LO
    time = np.linspace(0, periods * period, periods * points)
    phase = (time / period) % 1
    quarter = (phase - 0.25) % 1
    columns = {
        "lo_ip": phase < 1 / 3, "gap_i": ((phase >= 1 / 3) & (phase < 1 / 2)) | (phase >= 5 / 6),
        "lo_in": (phase >= 1 / 2) & (phase < 5 / 6),
        "lo_qp": quarter < 1 / 3, "gap_q": ((quarter >= 1 / 3) & (quarter < 1 / 2)) | (quarter >= 5 / 6),
        "lo_qn": (quarter >= 1 / 2) & (quarter < 5 / 6),
    }
    names = ["time"] + [f"v({name})" for name in columns]
    table = np.column_stack([time] + [vdd * high.astype(float) for high in columns.values()])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def write_sweep(path, gain_db):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("level_dbm,input_v,output_dbm,gain_db,image_dbc,loft_dbc,cim3_dbc,lo3_dbc\n")
        for level in range(-20, 7):
            handle.write(f"{level},{amplitude_at(level) / 10 ** (gain_db / 20):.6g},{level - 0.01},"
                         f"{gain_db},-58.8,-120,{-74 + 2 * (level + 10)},-47\n")


def write_lte(path):
    offset = np.arange(-600, 601) * 1e5
    power = np.where(np.abs(offset) <= 9e6, 1e-2, np.where(np.abs(offset) <= 29e6, 1e-7, 1e-24))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("frequency_hz,power_v2\n")
        for frequency, value in zip(plan.F_LO + offset, power):
            handle.write(f"{frequency:.9g},{value:.6g}\n")


def make_run(root):
    limits = datasheet_plots.read_limits()
    spec = root / "spec"
    tone = spec / "tone" / "tt" / "tone.dat"
    tone.parent.mkdir(parents=True)
    time, columns = synthetic.record(tone_steps())
    # every fourth point, 20 ps apart, still resolves 3fLO and keeps the test fast
    synthetic.write(tone, time[::4], [column[::4] for column in columns])
    for index, corner in enumerate(limits.corners):
        if corner != "tt":
            (spec / "tone" / corner).mkdir(parents=True)
            shutil.copy(tone, spec / "tone" / corner / "tone.dat")
        write_sweep(spec / "model" / corner / "model_sweep.csv", 8.0 + 0.5 * index)
    for corner, vdd in (("tt", 1.2), ("ss_m40C_1v08", 1.08)):
        write_lo_waves(spec / "lo" / corner / "lo_waves_000.txt", vdd)
    write_lte(spec / "model" / "tt" / "model_lte_16qam.csv")
    return root


@pytest.fixture(scope="module")
def source_run(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("signoff"))


@pytest.fixture
def run(source_run, tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(source_run, copy)
    return copy


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_five_plots(run, tmp_path, capsys):
    out = tmp_path / "plots"
    assert datasheet_plots.main([str(run), str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.png" for name in NAMES)
    for name in NAMES:
        assert png_size(out / f"{name}.png") == (WIDTH_PX, HEIGHT_PX)
    assert capsys.readouterr().out.count("wrote ") == len(NAMES)


def test_spectrum_of_chosen_step(source_run):
    steps = tone_steps()
    path = source_run / "spec" / "tone" / "tt" / "tone.dat"
    index = datasheet_plots.nearest_step(steps)
    found = datasheet_plots.step_lines(path, index, [plan.BIN_WANTED, plan.BIN_LO3])
    assert spectrum.dbm(found[plan.BIN_WANTED]) == pytest.approx(-4.6, abs=0.05)
    assert found[plan.BIN_LO3] / found[plan.BIN_WANTED] == pytest.approx(9e-3, rel=0.02)


# ----------------------------------------------------------------------------
# Step nearest -6 dBm
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, expected", [
    ((-7.6, -4.6), -4.6),
    ((-4.6, -7.6), -4.6),
    ((-7.0, -4.0), -7.0),
    ((-4.0, -7.0), -7.0),
    ((-10.0, -7.6, -4.6, -1.7, 1.0, 3.0), -4.6),
    ((3.0, 1.0, -1.7, -4.6, -7.6, -10.0), -4.6),
])
def test_nearest_step(levels, expected):
    steps = [{"wanted": amplitude_at(level)} for level in levels]
    chosen = datasheet_plots.nearest_step(steps)
    assert spectrum.dbm(steps[chosen]["wanted"]) == pytest.approx(expected, abs=1e-9)


def test_no_steps_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.nearest_step([])


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("part", [
    "model/sf_85C_1v08/model_sweep.csv",
    "tone/ff_m40C_1v32/tone.dat",
    "lo/ss_m40C_1v08/lo_waves_000.txt",
    "model/tt/model_lte_16qam.csv",
])
def test_missing_file_fails(run, tmp_path, capsys, part):
    (run / "spec" / part).unlink()
    out = tmp_path / "plots"
    assert datasheet_plots.main([str(run), str(out)]) == 1
    assert part in capsys.readouterr().err
    assert not out.exists()


def test_unreadable_sweep_fails(run, tmp_path, capsys):
    path = run / "spec" / "model" / "tt" / "model_sweep.csv"
    with open(path, "a") as handle:
        handle.write("7,0.3,4.0,nan-ish,-59,-138,-42,-54\n")
    assert datasheet_plots.main([str(run), str(tmp_path / "plots")]) == 1
    assert "model_sweep.csv:29: not a number row" in capsys.readouterr().err


def test_truncated_tone_record_fails(run, tmp_path, capsys):
    path = run / "spec" / "tone" / "tt" / "tone.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert datasheet_plots.main([str(run), str(tmp_path / "plots")]) == 1
    assert "whole steps in the record" in capsys.readouterr().err


def test_missing_column_fails(run, tmp_path, capsys):
    path = run / "spec" / "model" / "tt" / "model_lte_16qam.csv"
    path.write_text(path.read_text().replace("power_v2", "power"))
    assert datasheet_plots.main([str(run), str(tmp_path / "plots")]) == 1
    assert "has no column power_v2" in capsys.readouterr().err
