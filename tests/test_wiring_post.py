# ----------------------------------------------------------------------------
# test_wiring_post.py  wiring figures on a small known case
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from upmixer import wiring_post

CASES = Path(__file__).parent / "cases"
VDD = 1.2
FOOT = 0.130
STAR_OHM = 2.0

# unit currents in amperes, two units a device
CURRENTS = {
    "xgmi_s_p": (190e-6, 191e-6),
    "xgmi_s_n": (190e-6, 190e-6),
    "xgmq_s_p": (190e-6, 190e-6),
    "xgmq_s_n": (190e-6, 190e-6),
}

# tap delays in seconds: line, tap, edge
DELAYS = {
    "lo_ip": {0: (2e-12,), 1: (3e-12,)},
    "gap_i": {0: (2.5e-12, 1e-12), 1: (2.5e-12, 4e-12)},
    "lo_in": {0: (2e-12,), 1: (2e-12,)},
    "lo_qn": {0: (2e-12,), 1: (2e-12,)},
    "gap_q": {0: (2e-12, 2e-12), 1: (2e-12, 2e-12)},
    "lo_qp": {0: (2e-12,), 1: (2e-12,)},
}

# port waves: (start level, [(edge start, rising)])
EDGE = 30e-12
PORTS = {
    "lo_ip": (VDD, [(20e-12, False)]),
    "lo_qn": (VDD, [(20e-12, False)]),
    "gap_i": (0.0, [(20e-12, True), (120e-12, False)]),
    "gap_q": (0.0, [(20e-12, True), (120e-12, False)]),
    "lo_in": (0.0, [(120e-12, True)]),
    "lo_qp": (0.0, [(120e-12, True)]),
}


def write_raw(path, vectors):
    names = list(vectors)
    points = len(next(iter(vectors.values())))
    header = ["Title: wiring case", "Date: none", "Plotname: case", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def tap_wave(time, start, edges, shifts):
    """A line that follows its port's edges, each by its own delay."""
    level = np.full_like(time, start)
    previous = start
    for (begin, rising), shift in zip(edges, shifts):
        ramp = np.clip((time - begin - shift) / EDGE, 0, 1)
        target = VDD if rising else 0.0
        level = np.where(time >= begin + shift, previous + (target - previous) * ramp, level)
        previous = target
    return level


def operating_point(currents=CURRENTS, vdd_pieces=(1.197, 1.196), vss_pieces=(0.002, 0.001)):
    op = {"v(vdd)": [VDD], "v(vcm)": [0.42], "v(xcore.vdd__t0)": [vdd_pieces[0]], "v(xcore.vdd__t1)": [vdd_pieces[1]],
          "v(xcore.vss__f)": [vss_pieces[0]], "v(xcore.vss__b)": [vss_pieces[1]]}
    for source, pair in currents.items():
        op[f"v(xcore.{source}__n)"] = [FOOT]
        for unit, current in enumerate(pair):
            op[f"v(xcore.{source}__t{unit})"] = [FOOT + STAR_OHM * current]
    return op


def transient(delays=DELAYS):
    time = np.arange(0, 220e-12, 0.5e-12)
    tran = {"time": time}
    for line, (start, edges) in PORTS.items():
        tran[f"v({line})"] = tap_wave(time, start, edges, [0.0] * len(edges))
        for tap, shifts in delays[line].items():
            tran[f"v(xcore.{line}__t{tap})"] = tap_wave(time, start, edges, shifts)
    return tran


def case(folder, op=None, tran=None):
    shutil.copy(CASES / "wiring_cells.spice", folder / wiring_post.NETLIST)
    shutil.copy(CASES / "wiring_run.sp", folder / wiring_post.DECK)
    write_raw(folder / wiring_post.OP_RAW, op or operating_point())
    write_raw(folder / wiring_post.TRAN_RAW, tran or transient())
    return folder


def test_known_case(tmp_path):
    values = wiring_post.figures(case(tmp_path))
    assert values["vdd_drop_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["vss_drop_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["supply_drop_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["source_spread_i_mv"] == pytest.approx(1e3 * STAR_OHM * 191e-6, rel=1e-6)
    assert values["unit_spread_i_pct"] == pytest.approx(100 * 1e-6 / (761e-6 / 4), rel=1e-6)
    assert values["unit_spread_q_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["iq_current_pct"] == pytest.approx(100 * (761e-6 / 4 - 190e-6) / ((761e-6 / 4 + 190e-6) / 2), rel=1e-6)
    assert values["lo_ip_skew_ps"] == pytest.approx(1.0, abs=1e-6)
    assert values["gap_i_skew_ps"] == pytest.approx(3.0, abs=1e-6)
    assert values["tap_skew_ps"] == pytest.approx(3.0, abs=1e-6)
    assert values["handover_skew_ps"] == pytest.approx(2.0, abs=1e-6)
    assert values["gap_i_delay_ps"] == pytest.approx(4.0, abs=1e-6)


def test_worst_in_both_orders(tmp_path):
    swapped = {"xgmi_s_p": CURRENTS["xgmq_s_p"], "xgmi_s_n": CURRENTS["xgmq_s_n"],
               "xgmq_s_p": CURRENTS["xgmi_s_p"], "xgmq_s_n": CURRENTS["xgmi_s_n"]}
    delays = dict(DELAYS, gap_i=DELAYS["gap_q"], gap_q=DELAYS["gap_i"], lo_ip=DELAYS["lo_qn"], lo_qn=DELAYS["lo_ip"])
    first = wiring_post.figures(case(tmp_path))
    other = tmp_path / "other"
    other.mkdir()
    second = wiring_post.figures(case(other, operating_point(swapped, (1.196, 1.197), (0.001, 0.002)), transient(delays)))
    for name in ("supply_drop_mv", "source_spread_mv", "unit_spread_pct", "iq_current_pct", "tap_skew_ps", "handover_skew_ps"):
        assert second[name] == pytest.approx(first[name], rel=1e-6, abs=1e-9), name
    assert second["source_spread_q_mv"] == pytest.approx(first["source_spread_i_mv"], rel=1e-6)
    assert second["gap_q_skew_ps"] == pytest.approx(first["gap_i_skew_ps"], abs=1e-6)


def test_missing_raw_fails(tmp_path, capsys):
    case(tmp_path)
    (tmp_path / wiring_post.TRAN_RAW).unlink()
    assert wiring_post.main([str(tmp_path)]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_cut_raw_fails(tmp_path, capsys):
    case(tmp_path)
    path = tmp_path / wiring_post.OP_RAW
    path.write_bytes(path.read_bytes()[:-16])
    assert wiring_post.main([str(tmp_path)]) == 1
    assert "cut short" in capsys.readouterr().err


def test_capacitance_only_netlist_fails(tmp_path, capsys):
    case(tmp_path)
    path = tmp_path / wiring_post.NETLIST
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("Rw")))
    assert wiring_post.main([str(tmp_path)]) == 1
    assert "no resistors" in capsys.readouterr().err


def test_tap_that_never_switches_fails(tmp_path, capsys):
    tran = transient()
    tran["v(xcore.lo_in__t1)"] = np.zeros_like(tran["time"])
    case(tmp_path, tran=tran)
    assert wiring_post.main([str(tmp_path)]) == 1
    assert "does not follow the edge of lo_in" in capsys.readouterr().err
