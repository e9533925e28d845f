# ----------------------------------------------------------------------------
# test_startup_post.py  settling time on known start-up records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from upmixer import startup_post

REFERENCE_UA = 25.0
VDD = 1.2
RAMP_END = 100e-6
STOP = 105e-6


RAMPS = {"fast": 10e-9, "slow": RAMP_END, "ramp3": 3e-6, "ramp10": 10e-6, "ramp30": 30e-6}


def write_case(folder, fast_rise=0.5e-6, slow_rise=0.2e-6, fast_final=1.0, slow_final=1.0,
               stop=STOP, span=True, corner="tt", fast_shape=None, rises=None, zero_final=1.0):
    """Writes a record, its span file and a reference file; currents rise linearly after each start."""
    rises = {"fast": fast_rise, "slow": slow_rise, "ramp3": 0.1e-6, "ramp10": 0.1e-6, "ramp30": 0.1e-6,
             "zero": 0.1e-6, **(rises or {})}
    time = np.concatenate([np.linspace(0, RAMP_END - 20e-9, 2000), np.arange(RAMP_END - 10e-9, stop + 0.5e-9, 1e-9)])
    supplies, currents = [], []
    after = np.clip(time - RAMP_END, 0, None)
    for name, ramp in RAMPS.items():
        supplies.append(VDD * np.clip((time - (RAMP_END - ramp)) / ramp, 0, 1))
        final = {"fast": fast_final, "slow": slow_final}.get(name, 1.0)
        currents.append(REFERENCE_UA * 1e-6 * final * np.clip(after / rises[name], 0, 1))
    if fast_shape is not None:
        currents[0] = fast_shape(time, after)
    supplies.append(np.full_like(time, VDD))
    currents.append(REFERENCE_UA * 1e-6 * zero_final * np.clip(time / rises["zero"], 0, 1))
    columns = []
    for column in supplies + currents:
        columns += [time, column]
    np.savetxt(folder / startup_post.RECORD, np.column_stack(columns), fmt="%.9e")
    if span:
        (folder / startup_post.SPAN).write_text(f"{RAMP_END:g} {STOP:g}\n")
    reference = folder / "reference.toml"
    reference.write_text(f"[{corner}]\nloop_ua = 24.8\nprobe_ua = {REFERENCE_UA}\n")
    return reference


def run(folder, reference, monkeypatch, corner="tt"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    return startup_post.main([str(folder), str(reference)])


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            assert key not in found
            found[key] = float(value)
    return found


def figure(capsys, name="settle_us"):
    return figures(capsys)[name]


# ----------------------------------------------------------------------------
# Known settling times
# ----------------------------------------------------------------------------

def test_known_settle_time(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, fast_rise=0.5e-6, slow_rise=0.2e-6)
    assert run(tmp_path, reference, monkeypatch) == 0
    # within 2 % once the linear rise passes 98 %
    assert figure(capsys) == pytest.approx(0.49, abs=0.002)


@pytest.mark.parametrize("fast_rise, slow_rise", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_worst_copy_in_both_orders(tmp_path, monkeypatch, capsys, fast_rise, slow_rise):
    reference = write_case(tmp_path, fast_rise=fast_rise, slow_rise=slow_rise)
    assert run(tmp_path, reference, monkeypatch) == 0
    assert figure(capsys) == pytest.approx(0.98 * 1.2, abs=0.002)


def test_leaving_the_band_restarts_the_count(tmp_path, monkeypatch, capsys):
    def overshoot(time, after):
        current = np.full_like(time, REFERENCE_UA * 1e-6)
        current[after <= 0] = 0
        current[(after > 0.6e-6) & (after < 0.9e-6)] *= 1.05
        return current

    reference = write_case(tmp_path, slow_rise=0.1e-6, fast_shape=overshoot)
    assert run(tmp_path, reference, monkeypatch) == 0
    assert figure(capsys) == pytest.approx(0.9, abs=0.002)


def test_settled_before_the_ramp_end_is_zero(tmp_path, monkeypatch, capsys):
    def early(time, after):
        return np.full_like(time, REFERENCE_UA * 1e-6)

    reference = write_case(tmp_path, slow_rise=1e-12, fast_shape=early)
    assert run(tmp_path, reference, monkeypatch) == 0
    assert figure(capsys) == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("copy", ["ramp3", "ramp10", "ramp30"])
def test_each_intermediate_ramp_has_its_own_figure(tmp_path, monkeypatch, capsys, copy):
    reference = write_case(tmp_path, rises={copy: 1.5e-6})
    assert run(tmp_path, reference, monkeypatch) == 0
    found = figures(capsys)
    assert found[f"{copy}_settle_us"] == pytest.approx(0.98 * 1.5, abs=0.002)
    assert found["settle_us"] == pytest.approx(0.49, abs=0.002)
    others = [key for key in found if key.startswith("ramp") and key != f"{copy}_settle_us"]
    assert len(others) == 2 and all(found[key] < 0.1 for key in others)


def test_zero_current_copy_is_timed_from_the_release(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, rises={"zero": 3e-6})
    assert run(tmp_path, reference, monkeypatch) == 0
    # the record's step before the ramps' end is 50 ns
    assert figure(capsys, "zero_settle_us") == pytest.approx(0.98 * 3, abs=0.06)


def test_zero_current_copy_that_stays_off_prints_run_length(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, zero_final=0.0)
    assert run(tmp_path, reference, monkeypatch) == 0
    assert figure(capsys, "zero_settle_us") == pytest.approx(STOP * 1e6, abs=1e-6)


def test_zero_current_copy_without_its_supply_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path)
    path = tmp_path / startup_post.RECORD
    data = np.loadtxt(path)
    data[:, 11] = VDD * np.clip(data[:, 0] / RAMP_END, 0, 1)
    np.savetxt(path, data, fmt="%.9e")
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


# ----------------------------------------------------------------------------
# Wrong final current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fast_final, slow_final", [(1.3, 1.0), (1.0, 0.0), (0.9, 1.0)])
def test_wrong_final_current_prints_run_length(tmp_path, monkeypatch, capsys, fast_final, slow_final):
    reference = write_case(tmp_path, fast_final=fast_final, slow_final=slow_final)
    assert run(tmp_path, reference, monkeypatch) == 0
    assert figure(capsys) == pytest.approx((STOP - RAMP_END) * 1e6, abs=1e-6)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def no_figure(capsys):
    return "settle_us" not in capsys.readouterr().out


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path)
    (tmp_path / startup_post.RECORD).unlink()
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


def test_missing_span_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, span=False)
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


def test_truncated_record_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, stop=STOP - 2e-6)
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


def test_cut_last_line_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path)
    path = tmp_path / startup_post.RECORD
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path)
    path = tmp_path / startup_post.RECORD
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path, corner="tt")
    assert run(tmp_path, reference, monkeypatch, corner="ss_unlisted") != 0
    assert no_figure(capsys)


def test_supply_that_never_ramps_fails(tmp_path, monkeypatch, capsys):
    reference = write_case(tmp_path)
    path = tmp_path / startup_post.RECORD
    data = np.loadtxt(path)
    data[:, 3] = VDD
    np.savetxt(path, data, fmt="%.9e")
    assert run(tmp_path, reference, monkeypatch) != 0
    assert no_figure(capsys)


# ----------------------------------------------------------------------------
# Whole upconverter, one copy
# ----------------------------------------------------------------------------

def write_top(folder, start, rise, stop=30e-6, final=1.0):
    """One copy, ramped from 1 us to start, or up from 0 when start is 0."""
    time = np.arange(0, stop + 0.5e-9, 2e-9)
    if start > 0:
        supply = VDD * np.clip((time - 1e-6) / (start - 1e-6), 0, 1)
    else:
        supply = np.full_like(time, VDD)
    current = REFERENCE_UA * 1e-6 * final * np.clip((time - start) / rise, 0, 1)
    np.savetxt(folder / startup_post.TOP_RECORD, np.column_stack([time, supply, time, current]), fmt="%.9e")
    (folder / startup_post.TOP_SPAN).write_text(f"{start:g} {stop:g}\n")
    reference = folder / "reference.toml"
    reference.write_text(f"[tt]\nloop_ua = 24.8\nprobe_ua = {REFERENCE_UA}\n")
    return reference


@pytest.mark.parametrize("start", [11e-6, 0.0])
def test_top_copy_is_timed_from_its_start(tmp_path, monkeypatch, capsys, start):
    reference = write_top(tmp_path, start, rise=1e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert startup_post.main(["top", str(tmp_path), str(reference)]) == 0
    assert figure(capsys) == pytest.approx(0.98, abs=0.004)


def test_top_copy_that_stays_off_prints_run_length(tmp_path, monkeypatch, capsys):
    reference = write_top(tmp_path, 11e-6, rise=1e-6, final=0.0)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert startup_post.main(["top", str(tmp_path), str(reference)]) == 0
    assert figure(capsys) == pytest.approx(19.0, abs=0.004)
