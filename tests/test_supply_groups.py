import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power_split  # noqa: E402
import split_supplies  # noqa: E402
from supply_groups import GroupError, assign, logical_lines, split_extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "supply" / "core.spice"


def elements(text):
    return {line.split()[0]: line.split() for line in logical_lines(text) if line and line[0] in "XCR"}


def split_case(text=None):
    text = CASE.read_text() if text is None else text
    return split_extracted(text, "core.spice", power_split.PREFIXES, power_split.OWNED, {"core": "core_split"})


def test_devices_on_the_supply_go_to_their_blocks():
    text, used = split_case()
    split = elements(text)
    assert used == {"digitizer1", "pair", "loop", "startup"}
    assert split["X0"][1:5] == ["vdd_digitizer1", "xdig1_en_b", "xdig1_hdr", "vdd_digitizer1"]
    # the instance's own net wins over a core-level net of another block
    assert split["X1"][1:5] == ["vdd_pair", "g1", "xpair_s1", "vdd_pair"]
    assert split["X2"][3:5] == ["vdd_digitizer1", "vdd_digitizer1"]
    assert split["X3"][1:4] == ["xloop_vrep", "vdd_loop", "vss"]
    assert split["X4"][3:5] == ["vdd_loop", "vdd_loop"]
    assert split["X5"][3:5] == ["vdd_startup", "vdd_startup"]
    # a body alone on the supply moves too
    assert split["X8"][4] == "vdd_loop"


def test_capacitors_dummies_and_other_devices_stay():
    text, _ = split_case()
    split = elements(text)
    assert split["X6"][1:3] == ["vdd", "xpair_s1"]
    assert split["X7"][1:5] == ["vdd"] * 4
    assert split["Cw0"][1:3] == ["vdd", "tp"]
    assert split["X9"][1:5] == ["tp", "tn", "vss", "vss"]
    assert "Rfloat0 net_1_2 0 1e15" in text
    assert text.startswith("* a few devices") and ".subckt core_split tp tn en g1 bias vdd vss" in text
    assert ".ends core_split" in text


@pytest.mark.parametrize("nets, message", [
    (["tp", "en", "vdd", "vdd"], "no net of tp en belongs to a block"),
    (["xdig1_a", "xdig2_b", "vdd", "vdd"], "belong to digitizer1, digitizer2"),
    (["g1", "g2", "vdd", "vdd"], "belong to digitizer1, digitizer2"),
    (["vdd", "vss", "vdd", "vss"], "no net but the rails"),
])
def test_a_device_without_one_block_is_refused(nets, message):
    with pytest.raises(GroupError, match=message):
        assign(nets, power_split.PREFIXES, power_split.OWNED)


def test_every_unassigned_device_is_named_in_one_error():
    text = CASE.read_text().replace(".ends core", "X20 tp en vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
                                                 "X21 vdd vss vdd vss sg13_lv_nmos w=1u l=0.13u\n.ends core")
    with pytest.raises(GroupError, match=r"2 devices on vdd could not be given a block:\n  X20: .*\n  X21: "):
        split_case(text)


def test_missing_extraction_stops_with_a_clear_message(tmp_path, monkeypatch):
    monkeypatch.setattr(power_split, "EXTRACTED", tmp_path / "dco_core.spice")
    with pytest.raises(GroupError, match="dco_core.spice: no such file"):
        power_split.write(tmp_path / "out", "extracted")


def test_schematic_split_meters_every_block(tmp_path):
    groups, post = power_split.write(tmp_path, "schematic")
    assert groups == list(power_split.TITLES)
    core = (tmp_path / "dco_core_split.spice").read_text()
    assert "xdig1 tp g1 en kick vdd_digitizer1 vss dco_digitizer" in core
    assert "xdig2 tn g2 en kick vdd_digitizer2 vss dco_digitizer" in core
    deck = (tmp_path / "power_split.sp").read_text()
    assert f".include {tmp_path / 'dco_core_split.spice'}" in deck
    assert "vm_divider vdd vdd_divider 0" in deck and " dco_top_split\n" in deck
    assert "wrdata supplies.dat v(vdd_src) i(vdd) i(vm_pair)" in deck
    assert post.startswith("python3 -m measure states")


def test_pushing_split_includes_the_core_copy(tmp_path):
    groups, _ = split_supplies.write(tmp_path)
    assert groups == list(split_supplies.GROUPS)
    deck = (tmp_path / "pushing_pair.sp").read_text()
    assert f".include {tmp_path / 'dco_core_split.spice'}" in deck
    core = (tmp_path / "dco_core_split.spice").read_text()
    assert "xstart en tp tn bias gp1 gp2 kick en_b pre vdd_pair vss dco_startup" in core
