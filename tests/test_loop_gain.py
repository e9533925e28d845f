# ----------------------------------------------------------------------------
# test_loop_gain.py  loop margins on known loops and netlists
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from upmixer import loop_gain

FREQUENCY = np.logspace(2, 10, 801)


def returned(gain, poles_hz):
    """Voltage returned for a negative-feedback loop of DC gain and real poles."""
    loop = np.full(FREQUENCY.shape, gain, complex)
    for pole in poles_hz:
        loop = loop / (1 + 1j * FREQUENCY / pole)
    return -loop


def expected(gain, poles_hz):
    loop = lambda f: gain / np.prod([abs(1 + 1j * f / p) for p in poles_hz])
    low, high = FREQUENCY[0], FREQUENCY[-1]
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - sum(math.degrees(math.atan(unity / p)) for p in poles_hz)


# ----------------------------------------------------------------------------
# Known loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("poles_hz", [(1e4, 1e8), (1e4, 3e6), (3e6, 1e4)])
def test_two_pole_loop(poles_hz):
    gain_db, unity, margin = loop_gain.margins(FREQUENCY, returned(100.0, poles_hz))
    unity_expected, margin_expected = expected(100.0, poles_hz)
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert unity == pytest.approx(unity_expected, rel=0.01)
    assert margin == pytest.approx(margin_expected, abs=0.5)


def test_three_pole_loop():
    poles_hz = (1e3, 3e5, 1e6)
    _, unity, margin = loop_gain.margins(FREQUENCY, returned(1000.0, poles_hz))
    unity_expected, margin_expected = expected(1000.0, poles_hz)
    assert unity == pytest.approx(unity_expected, rel=0.01)
    assert margin == pytest.approx(margin_expected, abs=0.5)
    assert margin < 20


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_positive_feedback_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, -returned(100.0, (1e4, 1e8)))


def test_gain_below_one_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, returned(0.5, (1e4,)))


def test_sweep_that_never_crosses_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY[:100], returned(100.0, (1e8,))[:100])


def test_missing_record_fails(tmp_path):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_record(tmp_path / "loop.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 2.0 1e3\n2e3 x 2e3 0.1\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_record(path)


# ----------------------------------------------------------------------------
# Opened netlist
# ----------------------------------------------------------------------------

BIAS = """.subckt bias vcm vgate nbias vdd vss
XM15 amir vset atail vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM16 vcm svcm atail vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends bias
"""


def test_sense_gate_is_opened():
    text = loop_gain.opened_bias(BIAS)
    assert text.splitlines()[0] == ".subckt bias_open vcm vgate nbias vdd vss svcm loop_in"
    assert "XM16 vcm loop_in atail" in text
    assert "XM15 amir vset atail" in text


def test_netlist_without_the_sense_device_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.opened_bias(BIAS.replace("XM16", "XM20"))


def test_sense_device_on_another_gate_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.opened_bias(BIAS.replace("XM16 vcm svcm", "XM16 vcm vset"))
