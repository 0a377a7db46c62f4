import re
from collections import Counter
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "switch_core.tcl"
SWITCHES = ["0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n"]


def tcl_list(name, text=None):
    text = SCRIPT.read_text() if text is None else text
    match = re.search(r"^set " + name + r" \{(.*?)\}", text, re.S | re.M)
    if not match:
        raise ValueError(f"no list {name} in {SCRIPT}")
    return match.group(1).split()


def unit_positions(slots):
    if len(slots) % 2 == 0:
        raise ValueError("the unit row needs a centre slot")
    centre = len(slots) // 2
    positions = {}
    for index, switch in enumerate(slots):
        positions.setdefault(switch, []).append(index - centre)
    return positions


def test_unit_row_shares_one_centroid():
    slots = tcl_list("slots")
    positions = unit_positions(slots)
    assert slots[0] == slots[-1] == slots[len(slots) // 2] == "dummy"
    assert sorted(positions) == sorted(SWITCHES + ["dummy"])
    for switch in SWITCHES:
        assert len(positions[switch]) == 7
        assert sum(positions[switch]) == 0, switch


def test_unit_row_spreads_each_switch():
    slots = tcl_list("slots")
    active = [switch for switch in slots if switch != "dummy"]
    for start in range(0, len(active), 8):
        assert sorted(active[start:start + 8]) == sorted(SWITCHES)


def test_rdeg_row_is_mirrored_with_dummies():
    segments = tcl_list("segments")
    assert segments[0] == segments[-1] == "dummy"
    assert segments == segments[::-1]
    assert Counter(segments[1:-1]) == Counter({switch: 2 for switch in SWITCHES})


def test_offset_switch_is_caught():
    slots = tcl_list("slots")
    swapped = list(slots)
    first, second = swapped.index("0p"), swapped.index("90n")
    swapped[first], swapped[second] = swapped[second], swapped[first]
    assert sum(unit_positions(swapped)["0p"]) != 0


def test_missing_list_fails():
    with pytest.raises(ValueError):
        tcl_list("slots", "set other {a b}\n")
