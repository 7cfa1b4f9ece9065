# ---------------------------------------------------------------------------
# test_fingers.py  merging the parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from r2r import fingers

CASES = Path(__file__).resolve().parent / "cases" / "fingers"


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] == "X" and len(words) > 5 and "fet" in words[5]:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def merged(name):
    text, count, kept = fingers.merge((CASES / name).read_text())
    return text, count, kept, devices(text)


def test_fingers_of_one_device_sum_by_net():
    text, count, kept, found = merged("three_fingers.spice")
    nets, values = found["X0"]
    assert nets == ["a", "g", "vdd", "vdd"]
    assert float(values["w"]) == 30 and values["nf"] == "3" and float(values["l"]) == 2
    # X1 is turned: its source lies on a, so its as and ps go to the drain side
    assert float(values["ad"]) == 1 + 5 + 7
    assert float(values["as"]) == 2 + 3 + 11
    assert float(values["pd"]) == 4 + 12 + 16
    assert float(values["ps"]) == 6 + 8 + 20


def test_other_gate_or_length_stays_apart():
    _, count, kept, found = merged("three_fingers.spice")
    assert {"X3", "X4", "X5"} <= set(found)
    assert "X1" not in found and "X2" not in found
    assert count == 8 and kept == 5


def test_dummy_on_one_net_is_dropped_and_a_loading_one_kept():
    _, _, _, found = merged("three_fingers.spice")
    assert "X6" not in found
    assert found["X7"][0] == ["b", "vss", "b", "vss"]


def test_wiring_and_resistors_pass_unchanged():
    text, *_ = merged("three_fingers.spice")
    assert "X8 a b vss sky130_fd_pr__res_high_po_1p41 l=20" in text.split("\n")
    assert "Cw0 a b 1.5e-15" in text.split("\n")
    assert ".ends blk" in text


def test_no_m_multiplier():
    text, *_ = merged("three_fingers.spice")
    assert " m=" not in text


@pytest.mark.parametrize("name", ["no_width.spice", "garbled.spice", "no_transistor.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(fingers.NetlistError):
        fingers.merge((CASES / name).read_text())


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "out.spice"
    assert fingers.main([str(CASES / "three_fingers.spice"), str(target)]) == 0
    assert "merged by r2r/fingers.py" in target.read_text().split("\n")[0]
    assert "w=30 " in target.read_text()
