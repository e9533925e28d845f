# ----------------------------------------------------------------------------
# test_merge_fingers.py  finger merge of the extracted core
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged(tmp_path, extracted=CASES / "merge_extracted.spice"):
    output = tmp_path / "merged.spice"
    code = merge_fingers.main([str(extracted), str(CASES / "merge_schematic.sp"), str(output)])
    return code, output


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos":
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_merge_under_schematic_names(tmp_path):
    code, output = merged(tmp_path)
    assert code == 0
    found = devices(output)
    assert sorted(found) == ["xm3", "xp.xm1", "xp.xm2"]
    pins, values = found["xp.xm1"]
    assert pins == ["c", "a", "xp_s", "vss"]
    assert float(values["w"]) == pytest.approx(8e-6)
    assert values["ng"] == "2"


def test_swapped_finger_areas_follow_the_drain(tmp_path):
    _, output = merged(tmp_path)
    _, values = devices(output)["xp.xm1"]
    # X0 has its drain on c (ad 1p), X1 its source on c (as 1p)
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(10e-6)
    assert float(values["ps"]) == pytest.approx(13e-6)


def test_dummies_dropped_and_other_lines_kept(tmp_path):
    _, output = merged(tmp_path)
    text = output.read_text()
    assert "vss vss vss vss" not in text
    assert "X6 xp_s vss vss rsil" in text
    assert re.search(r"^C\w* a b 1e-15$", text, re.MULTILINE)
    assert text.splitlines()[-1] == ".ends merge_schematic"


def test_unmatched_finger_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "merge_extracted.spice").read_text().replace("X4 y c d", "X4 y a d"))
    code, _ = merged(tmp_path, bad)
    assert code == 1


def test_device_without_fingers_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    lines = [line for line in (CASES / "merge_extracted.spice").read_text().splitlines()
             if not line.startswith("X4 ")]
    bad.write_text("\n".join(lines) + "\n")
    code, _ = merged(tmp_path, bad)
    assert code == 1


def test_missing_extraction_fails(tmp_path):
    code, _ = merged(tmp_path, tmp_path / "absent.spice")
    assert code == 1


def capacitance(path, a, b):
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and {words[1], words[2]} == {a, b}:
            total += float(words[3])
    return total


def test_series_segments_join_and_floating_net_folds(tmp_path):
    code, output = merged(tmp_path, CASES / "merge_reduce.spice")
    assert code == 0
    text = output.read_text()
    resistors = [line.split() for line in text.splitlines() if " rsil " in line]
    assert len(resistors) == 1
    assert set(resistors[0][1:3]) == {"xp_s", "vss"}
    assert resistors[0][-2:] == ["l=10u", "w=4u"]
    assert "mid" not in text and "body" not in text
    # half of the 2 fF at the joint goes to each end, and vss to vss drops
    assert capacitance(output, "xp_s", "vss") == pytest.approx(1e-15)
    # 3 fF and 6 fF in series, beside the 1 fF already between a and b
    assert capacitance(output, "a", "b") == pytest.approx(3e-15)


def test_resistor_without_length_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "merge_reduce.spice").read_text().replace("l=6u ", ""))
    code, _ = merged(tmp_path, bad)
    assert code == 1
