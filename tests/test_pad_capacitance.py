# ----------------------------------------------------------------------------
# test_pad_capacitance.py  reading the extracted bond pad
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from upmixer.pad_capacitance import substrate_ff

CASES = Path(__file__).parent / "cases"


def test_extracted_pad():
    text = (CASES / "bondpad_flat.spice").read_text()
    assert substrate_ff(text) == pytest.approx(89.8197)


@pytest.mark.parametrize("line, value", [
    ("C0 pad sub 0.0898197p", 89.8197),
    ("C0 sub pad 89819.7a", 89.8197),
    ("C1 pad sub 9e-14", 90.0),
])
def test_units_and_order(line, value):
    assert substrate_ff(f"* pad\n\n{line} **FLOATING\n") == pytest.approx(value)


@pytest.mark.parametrize("text", [
    "",
    "* SPICE3 file with no devices\n",
    "C0 pad sub 89.8f\nC1 pad sub 1.0f\n",
    "C0 pad vdd 89.8f\n",
])
def test_missing_or_garbled(text):
    with pytest.raises(ValueError):
        substrate_ff(text)
