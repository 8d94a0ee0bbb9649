import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "layout" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_merge_into_one_device_with_summed_diffusion():
    merged = devices(merge_fingers.merge(CASE.read_text(), str(CASE)))
    assert sorted(merged) == ["X0", "X4", "X7"]

    nets, parameters = merged["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "8u" and parameters["ng"] == "4" and parameters["l"] == "0.13u"
    # area on a: X0 ad, X1 as, X2 ad, X3 as; on b: the others
    assert float(parameters["ad"][:-1]) == pytest.approx(0.38 + 0.38 + 0.38 + 0.0)
    assert float(parameters["as"][:-1]) == pytest.approx(0.68 + 0.0 + 0.0 + 0.68)
    assert float(parameters["pd"][:-1]) == pytest.approx(2.38 * 3)
    assert float(parameters["ps"][:-1]) == pytest.approx(4.68 * 2)


def test_continuation_lines_and_other_elements_are_kept():
    text = merge_fingers.merge(CASE.read_text(), str(CASE))
    merged = devices(text)
    assert merged["X4"][1]["w"] == "2u" and merged["X4"][1]["ng"] == "2"
    assert "X6 a b cap_cmim l=10u w=10u" in text
    assert "C0 a vss 1.5e-15" in text
    # a finger of another length stays its own device
    assert merged["X7"][1]["l"] == "0.3u" and merged["X7"][1]["ng"] == "1"


def test_bad_inputs_stop_with_a_clear_message(tmp_path):
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                              "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0 and "no such file" in missing.stderr

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt pair a g vss\nX0 a g a vss sg13_lv_nmos w=2u l=0.13u ad=zero\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError, match="cannot read the value 'zero'"):
        merge_fingers.merge(garbled.read_text(), str(garbled))

    unfinished = tmp_path / "unfinished.spice"
    unfinished.write_text(".subckt pair a g vss\nX0 a g a vss sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(merge_fingers.NetlistError, match="without .ends"):
        merge_fingers.merge(unfinished.read_text(), str(unfinished))

    multiplied = tmp_path / "multiplied.spice"
    multiplied.write_text(".subckt pair a g vss\nX0 a g a vss sg13_lv_nmos w=2u l=0.13u m=2\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError, match="m=2"):
        merge_fingers.merge(multiplied.read_text(), str(multiplied))


def test_a_source_given_to_a_neighbour_keeps_a_token_area(tmp_path):
    shared = tmp_path / "shared.spice"
    shared.write_text(".subckt pair sd g1 g2 vss\n"
                      "X0 sd g1 sd vss sg13_lv_nmos ad=0.38p pd=2.38u as=1.2p ps=8u w=2u l=0.3u pre_layout=0\n"
                      "X1 sd g2 sd vss sg13_lv_nmos ad=0p pd=0u as=0p ps=0u w=2u l=0.3u pre_layout=0\n.ends\n")
    merged = devices(merge_fingers.merge(shared.read_text(), str(shared)))
    assert float(merged["X1"][1]["as"][:-1]) > 0
    assert float(merged["X0"][1]["as"][:-1]) == pytest.approx(1.2)
