import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            found[tuple(words[1:5])] = found.get(tuple(words[1:5]), []) + [dict(word.split("=") for word in words[6:])]
    return found


def test_parallel_fingers_merge_with_their_junctions():
    text, fingers, count = merge_fingers.merge_netlist((CASES / "extraction_fingers.spice").read_text(), "block")
    assert (fingers, count) == (4, 2)
    assert text.splitlines()[1] == ".subckt block d g s vss"
    merged = devices(text)[("d", "g", "s", "vss")]
    by_length = {device["l"]: device for device in merged}
    # X1 has its channel ends the other way round, so its 3 and 4 um2 go to s and d
    assert by_length["0.5"] == {"w": "30", "l": "0.5", "nf": "3", "ad": "11", "as": "10", "pd": "41", "ps": "40"}
    assert by_length["0.65"]["nf"] == "1" and by_length["0.65"]["w"] == "10"
    assert "X4 g d sky130_fd_pr__cap_mim_m3_1 l=24 w=24" in text
    assert "C0 d vss 12.5f" in text


def test_width_limit_splits_a_wide_group():
    finger = ("X0", "d", "g", "s", "vss", "sky130_fd_pr__nfet_03v3_nvt",
              {"w": 17.5, "l": 0.65, "ad": 1.0, "as": 2.0, "pd": 3.0, "ps": 4.0})
    merged = merge_fingers.merge([finger] * 8)
    assert [(device[6], device[7]["w"]) for device in merged] == [(5, 87.5), (3, 52.5)]
    assert sum(device[7]["as"] for device in merged) == pytest.approx(16.0)


@pytest.mark.parametrize("name", ["extraction_no_junctions.spice", "extraction_garbled.spice", "extraction_flat_only.spice"])
def test_incomplete_or_garbled_extraction_fails(name):
    with pytest.raises(MergeError):
        merge_fingers.merge_netlist((CASES / name).read_text(), "block")


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), "block", "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
