import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from sim.ngspice import SimulationError  # noqa: E402


def copy(tmp_path, name):
    # the runner writes its log beside the deck
    return Path(shutil.copy(CASES / name, tmp_path / name))


# DECKS

def test_divider_prints_its_figure(tmp_path):
    output, temp_c = ngspice.run(copy(tmp_path, "ngspice_divider.sp"), minutes=1, temp_c=27)
    assert ngspice.printed(output, ["out_v"])["out_v"] == pytest.approx(0.75, abs=1e-6)
    assert temp_c == pytest.approx(27)
    assert (tmp_path / "ngspice_divider.log").is_file()


def test_wrong_temperature_fails(tmp_path):
    with pytest.raises(SimulationError, match="not the corner's 70 C"):
        ngspice.run(copy(tmp_path, "ngspice_divider.sp"), minutes=1, temp_c=70)


def test_failing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice_unknown_subckt"):
        ngspice.run(copy(tmp_path, "ngspice_unknown_subckt.sp"), minutes=1)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        ngspice.run(tmp_path / "absent.sp", minutes=1)


# OUTPUT

def test_last_value_wins():
    output = (CASES / "ngspice_garbled.log").read_text()
    assert ngspice.printed(output, ["gain_db", "out_v"]) == {"gain_db": 42.0, "out_v": 0.74}


@pytest.mark.parametrize("name, message", [
    ("phase_deg", "not a number"), ("noise_nv", "nan"), ("swing_mv", "no swing_mv"),
])
def test_garbled_line_fails(name, message):
    output = (CASES / "ngspice_garbled.log").read_text()
    with pytest.raises(SimulationError, match=message):
        ngspice.printed(output, ["out_v", name])


def test_transient_operating_point_fails_unless_allowed():
    output = (CASES / "ngspice_transient_op.log").read_text()
    with pytest.raises(SimulationError, match="Transient op finished"):
        ngspice.check(output, "deck", "deck.log")
    assert ngspice.check(output, "deck", "deck.log", transient_op=True) == pytest.approx(27)


def test_output_without_analysis_fails():
    with pytest.raises(SimulationError, match="ran no analysis"):
        ngspice.check("out_v = 0.75\n", "deck", "deck.log")


def test_subcircuit_block_from_netlist_text():
    text = "* top\n.subckt inner a b\nr1 a b 1k\n.ends inner\n.subckt outer a\nxi a 0 inner\n.ends\n"
    assert ngspice.subcircuit(text, "inner") == ".subckt inner a b\nr1 a b 1k\n.ends inner"
    assert ngspice.subcircuit(text, "outer").splitlines()[1] == "xi a 0 inner"
    assert ngspice.subcircuit(text, "inn") is None
    assert ngspice.subcircuit(text, "missing") is None


def test_core_subcircuit_is_the_top_level_core():
    block = ngspice.core_subcircuit()
    assert block.splitlines()[0].split()[:2] == [".subckt", "wickstart_core"]
    assert any(line.split()[-1] == "ring4" for line in block.splitlines())
