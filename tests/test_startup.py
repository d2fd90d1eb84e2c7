import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import startup  # noqa: E402
import sweep  # noqa: E402
import vddmin  # noqa: E402
from circuit import BenchError  # noqa: E402

PHI_27C = 25.8649e-3  # kT/q at 300.15 K


# SYNTHETIC DEVICES

def weak_inversion(path, n, current=1e-6, start=0.002, stop=0.1, step=0.002, temp_c=27):
    """Weak-inversion law with V_T0 = 0: I_F and I_R in exp(V_P/phi_t), V_P = V_G/n."""
    phi = startup.thermal_voltage(temp_c)
    vdd = np.arange(start, stop + step / 2, step)
    forward = current * np.exp(vdd / (n * phi))
    reverse = current * np.exp(vdd / (n * phi) - vdd / phi)
    startup.write_sweep(path, temp_c, vdd, forward - reverse, forward / phi, reverse / phi, (forward - reverse) / (n * phi))
    return path


def _inverse_level(target):
    """Inversion level i with sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1) = target, by bisection."""
    low, high = np.full_like(target, 1e-12), np.full_like(target, 1e6)
    for _ in range(200):
        middle = np.sqrt(low * high)
        value = np.sqrt(1 + middle) - 2 + np.log(np.sqrt(1 + middle) - 1)
        low, high = np.where(value < target, middle, low), np.where(value < target, high, middle)
    return np.sqrt(low * high)


def all_region(path, n, specific_current, threshold, start=0.002, stop=0.3, step=0.002, temp_c=27):
    """Long-channel all-region law, which obeys equation (5) exactly for a fixed I_S."""
    phi = startup.thermal_voltage(temp_c)
    vdd = np.arange(start, stop + step / 2, step)
    pinch = (vdd - threshold) / n
    forward, reverse = _inverse_level(pinch / phi), _inverse_level((pinch - vdd) / phi)
    gms = 2 * specific_current / phi * (np.sqrt(1 + forward) - 1)
    gmd = 2 * specific_current / phi * (np.sqrt(1 + reverse) - 1)
    startup.write_sweep(path, temp_c, vdd, specific_current * (forward - reverse), gms, gmd, (gms - gmd) / n)
    return path


# EQUATIONS BY HAND

def test_lossless_even_ring_limit_is_18_mv():
    assert startup.thermal_voltage(27) == pytest.approx(PHI_27C, rel=1e-5)
    assert startup.vdd_limit(1, 4, 27) * 1e3 == pytest.approx(17.93, abs=0.01)
    assert startup.vdd_min(1, 1e-4, 0, 0, 4, 27) * 1e3 == pytest.approx(17.93, abs=0.01)


def test_even_rings_take_phase_pi():
    for stages in (2, 4, 6, 8):
        assert startup.stage_phase(stages) == pytest.approx(math.pi)
        assert startup.phase_factor(stages) == pytest.approx(1)


def test_odd_ring_against_hand_computation():
    # N = 3: phi = 2 pi / 3, tan^2 = 3, so the phase term is 2
    assert startup.stage_phase(3) == pytest.approx(2 * math.pi / 3)
    assert startup.phase_factor(3) == pytest.approx(2)
    assert startup.gain_min(1.2, 1e-3, 0.5e-3, 3) == pytest.approx(4.6)
    assert startup.vdd_limit(1, 3, 27) * 1e3 == pytest.approx(28.42, abs=0.01)

    # N = 5: phi = 4 pi / 5 and 1 / |cos 144 deg| = 1.23607
    assert startup.stage_phase(5) == pytest.approx(0.8 * math.pi)
    assert startup.gain_min(1, 1e-3, 0, 5) == pytest.approx(2.23607, abs=1e-5)


def test_rejects_a_ring_of_one_stage():
    with pytest.raises(startup.BudgetError):
        startup.stage_phase(1)


def test_loss_conductance_from_frequency():
    # 400 MHz on 100 nH: C_T = 1.5831 pF, and 39.3 ohm gives 0.393 mS per pF
    capacitance = startup.tank_capacitance(400e6)
    assert capacitance * 1e12 == pytest.approx(1.5831, abs=1e-4)
    assert startup.loss_conductance(capacitance) * 1e3 == pytest.approx(0.62217, abs=1e-4)


def test_equation_6_first_term():
    # I_S = 10 uA, gmd = 0.2 mS, G_P = 0.3 mS, n = 1.5: the first term is phi_t^2 / (2 I_S) * 0.75 mS
    first = PHI_27C ** 2 / 2e-5 * 1.5 * 0.5e-3
    second = PHI_27C * math.log(1 + 1.5 * 2.5)
    assert startup.vdd_min(1.5, 0.2e-3, 0.3e-3, 1e5, 4, 27) == pytest.approx(first + second, rel=1e-4)
    assert first * 1e3 == pytest.approx(25.09, abs=0.01)


# SWEEP BUDGETS

def test_weak_inversion_sweep_gives_18_mv(tmp_path):
    sweep = startup.read_sweep(weak_inversion(tmp_path / "weak.txt", n=1))
    found = startup.budget(sweep, gp=0)
    assert found.vdd * 1e3 == pytest.approx(17.93, abs=0.02)
    assert found.eq6 * 1e3 == pytest.approx(17.93, abs=0.02)
    assert found.slope == pytest.approx(1, abs=1e-6)
    assert found.inverse_is == 0


def test_slope_and_loss_set_the_budget(tmp_path):
    # Weak inversion at n = 1.5, with G_P chosen so that equation (4) is met exactly at 60 mV.
    n, target = 1.5, 0.060
    sweep = startup.read_sweep(weak_inversion(tmp_path / "lossy.txt", n=n, current=2e-6))
    gmd = float(np.interp(target, sweep.vdd, sweep.gmd))
    gp = gmd * ((math.exp(target / PHI_27C) - 1) / n - 1)
    assert gp * 1e3 == pytest.approx(0.1825, abs=1e-3)

    found = startup.budget(sweep, gp=gp)
    assert found.vdd * 1e3 == pytest.approx(60, abs=0.1)
    assert found.eq6 * 1e3 == pytest.approx(60, abs=0.1)
    assert found.slope == pytest.approx(1.5, abs=1e-6)

    # A factor of 2 in G_P or n moves the crossing by several millivolts.
    assert startup.budget(sweep, gp=2 * gp).vdd * 1e3 > 64
    assert startup.budget(sweep, gp=gp / 2).vdd * 1e3 < 56


def test_exchanged_source_and_drain_fail(tmp_path):
    path = weak_inversion(tmp_path / "lossy.txt", n=1.5)
    sweep = startup.read_sweep(path)
    sweep.gms, sweep.gmd = sweep.gmd, sweep.gms
    with pytest.raises(startup.BudgetError, match="slope factor"):
        startup.budget(sweep, gp=1e-4)

    lines = path.read_text().splitlines()
    header = lines.index("vdd[V] id[A] gms[S] gmd[S] gm[S]")
    lines[header] = "vdd[V] id[A] gmd[S] gms[S] gm[S]"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(startup.SweepError, match="does not exceed gmd") as caught:
        startup.read_sweep(path)
    assert caught.value.line == header + 2


def test_fitted_specific_current(tmp_path):
    sweep = startup.read_sweep(all_region(tmp_path / "acm.txt", n=1.3, specific_current=8e-6, threshold=0.04))
    found = startup.budget(sweep, gp=0.5e-3)
    assert 1 / found.inverse_is == pytest.approx(8e-6, rel=1e-3)
    assert found.eq6 == pytest.approx(found.vdd, abs=0.3e-3)
    assert found.slope == pytest.approx(1.3, rel=1e-6)
    assert found.gain_min == pytest.approx(float(np.interp(found.vdd, sweep.vdd, sweep.gain)), rel=1e-3)


def test_sweep_must_start_below_the_budget(tmp_path):
    sweep = startup.read_sweep(weak_inversion(tmp_path / "late.txt", n=1, start=0.03))
    with pytest.raises(startup.BudgetError, match="start lower"):
        startup.budget(sweep, gp=0)


def test_headroom_and_gain_margin(tmp_path):
    sweep = startup.read_sweep(weak_inversion(tmp_path / "weak.txt", n=1))
    headroom = startup.Headroom(source=0.060, source_drop=0.005, inductor_drop=0.003, footer_drop=0.002)
    found = dict(startup.figures(sweep, gp=0, headroom=headroom))
    assert found["headroom_mv"] == pytest.approx(50)
    assert found["gain_min"] == pytest.approx(2, abs=1e-6)
    assert found["gain_at_vsrc"] == pytest.approx(math.exp(0.050 / PHI_27C), rel=1e-4)
    assert found["gain_margin"] == pytest.approx(math.exp(0.050 / PHI_27C) / 2, rel=1e-4)

    beyond = startup.Headroom(source=0.2, source_drop=0, inductor_drop=0, footer_drop=0)
    with pytest.raises(startup.BudgetError, match="outside the sweep"):
        startup.figures(sweep, gp=0, headroom=beyond)


def test_command_line(tmp_path, capsys):
    path = weak_inversion(tmp_path / "weak.txt", n=1)
    assert startup.main([str(path), "--gp-ms", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["budget_mv"]) == pytest.approx(17.93, abs=0.02)

    assert startup.main([str(CASES / "budget_garbled.txt"), "--f0-mhz", "400"]) == 1
    assert "budget_garbled.txt, line 11" in capsys.readouterr().err


# BROKEN SWEEP FILES

@pytest.mark.parametrize("name, line, words", [
    ("budget_garbled.txt", 11, "not a number"),
    ("budget_truncated.txt", 13, "3 fields"),
    ("budget_short.txt", 15, "truncated"),
    ("budget_no_column.txt", 5, "missing column gm"),
    ("budget_nan.txt", 9, "gmd is nan"),
    ("budget_falling.txt", 12, "does not rise"),
])
def test_broken_sweep_names_file_and_line(name, line, words):
    with pytest.raises(startup.SweepError, match=words) as caught:
        startup.read_sweep(CASES / name)
    assert caught.value.line == line
    assert f"{name}, line {line}:" in str(caught.value)


def test_missing_sweep_file():
    path = CASES / "budget_absent.txt"
    with pytest.raises(startup.SweepError, match="no such sweep file") as caught:
        startup.read_sweep(path)
    assert str(path) in str(caught.value)


def test_settings_must_precede_the_header(tmp_path):
    path = tmp_path / "unset.txt"
    path.write_text("points = 12\nvdd[V] id[A] gms[S] gmd[S] gm[S]\n")
    with pytest.raises(startup.SweepError, match="temp_c must be set") as caught:
        startup.read_sweep(path)
    assert caught.value.line == 2


def test_wrong_unit_is_refused(tmp_path):
    path = tmp_path / "unit.txt"
    path.write_text("temp_c = 27\npoints = 12\nvdd[mV] id[A] gms[S] gmd[S] gm[S]\n")
    with pytest.raises(startup.SweepError, match="not V") as caught:
        startup.read_sweep(path)
    assert caught.value.line == 3


# BENCH MEASUREMENTS


def tank(frequency, f0, q):
    """|Z| of a parallel RLC normalised to its peak."""
    detune = frequency / f0 - f0 / frequency
    return 1 / np.sqrt(1 + (q * detune) ** 2)


def test_ring_frequency_from_impedance_peak():
    frequency = np.logspace(np.log10(50e6), np.log10(3e9), 713)
    for f0 in (401.3e6, 723.4e6):
        found, peak = sweep.peak_frequency(frequency, 1e3 * tank(frequency, f0, q=8))
        assert found == pytest.approx(f0, rel=2e-4)
        assert peak == pytest.approx(1e3, rel=1e-3)


def test_impedance_peak_at_the_end_of_the_range_fails():
    frequency = np.logspace(8, 9, 201)
    with pytest.raises(BenchError, match="end of the AC range"):
        sweep.peak_frequency(frequency, tank(frequency, 2e9, q=8))


@pytest.mark.parametrize("early, late, swing, sustained", [
    (1e-3, 3e-3, 8e-3, True),  # exponential growth
    (3e-3, 1e-3, 3e-3, False),  # the same windows swapped: decay
    (1e-3, 1.4e-3, 4e-3, False),  # square-root growth of noise near the threshold
    (50e-3, 50e-3, 150e-3, True),  # limit cycle in both windows
    (50e-3, 30e-3, 90e-3, False),  # large but dying
    (2e-3, 2e-3, 6e-3, False),  # noise floor
])
def test_trial_judgement(early, late, swing, sustained):
    assert vddmin.Trial(0.1, early, late, swing).sustained is sustained


@pytest.mark.parametrize("threshold, seed", [(0.0635, 0.060), (0.0535, 0.060), (0.0905, 0.060), (0.0605, 0.060)])
def test_search_brackets_the_threshold(monkeypatch, threshold, seed):
    tried = []

    def fake(setting, source, noise, step, number):
        tried.append(source)
        late = 3e-3 if source >= threshold else 1e-3
        return vddmin.Trial(source, 1e-3, late, 3 * late)

    monkeypatch.setattr(vddmin, "trial", fake)
    trials = vddmin.search(None, seed, 1e-6, 50e-12)
    assert len(trials) <= vddmin.TRIALS
    assert tried[0] == seed
    low = max(item.source for item in trials if not item.sustained)
    high = min(item.source for item in trials if item.sustained)
    assert low < threshold <= high
    if abs(threshold - seed) < 0.008:
        assert high - low <= 0.002 + 1e-9


def test_search_without_a_bracket_leaves_one_side(monkeypatch):
    monkeypatch.setattr(vddmin, "trial", lambda setting, source, noise, step, number: vddmin.Trial(source, 1e-3, 1e-3, 3e-3))
    trials = vddmin.search(None, 0.060, 1e-6, 50e-12)
    assert len(trials) == vddmin.TRIALS
    assert not any(item.sustained for item in trials)
    assert [round(item.source * 1e3) for item in trials] == [60, 68, 84, 116]


# DRAWN GATE BIAS

def test_coupling_scales_the_slope_factor(tmp_path):
    joined = startup.read_sweep(weak_inversion(tmp_path / "joined.txt", n=1.3))
    path = tmp_path / "coupled.txt"
    text = (tmp_path / "joined.txt").read_text().replace("points = ", "coupling = 0.8\npoints = ")
    path.write_text(text)
    coupled = startup.read_sweep(path)
    assert coupled.coupling == 0.8
    assert coupled.slope == pytest.approx(joined.slope / 0.8, rel=1e-9)
    gp = 0.3e-3
    assert startup.budget(coupled, gp).gain_min > startup.budget(joined, gp).gain_min
    found = startup.operating(coupled, 0.05, gp)
    gmd = float(np.interp(0.05, coupled.vdd, coupled.gmd))
    assert found.gain_min == pytest.approx(1 + 1.3 / 0.8 * (1 + gp / gmd), rel=1e-3)


@pytest.mark.parametrize("value", ["0", "1.5", "-0.2"])
def test_coupling_outside_its_range_fails(tmp_path, value):
    weak_inversion(tmp_path / "weak.txt", n=1)
    path = tmp_path / "bad.txt"
    path.write_text((tmp_path / "weak.txt").read_text().replace("points = ", f"coupling = {value}\npoints = "))
    with pytest.raises(startup.SweepError, match="coupling"):
        startup.read_sweep(path)


class _Netlist:
    def __init__(self, path):
        self.netlist = path


def test_stage_reader_takes_every_device_of_the_first_stage():
    stage = sweep.stage_devices(_Netlist(CASES / "ring4_two_devices.spice"))
    assert stage.gates == ["g1", "g2", "g3", "g4"]
    assert [line.split()[:4] for line in stage.devices] == [["{d}", "{g}", "{s}", "0"]] * 2
    assert [line.split()[5] for line in stage.devices] == ["w=70", "w=30"]
    assert [line.split()[3:5] for line in stage.resistors] == [["sky130_fd_pr__res_xhigh_po", "w=0.35"]] * 2
    assert [line.split()[-1] for line in stage.resistors] == ["l=2", "l=4"]


def test_stage_reader_takes_an_extracted_ring():
    stage = sweep.stage_devices(_Netlist(CASES / "ring4_extracted.spice"))
    assert stage.gates == ["g1", "g2", "g3", "g4"]
    # the first device has its drain junction as its second channel end, so its areas stay with d1
    assert [line.split()[:4] for line in stage.devices] == [["{s}", "{g}", "{d}", "0"], ["{d}", "{g}", "{s}", "0"]]
    assert [line.split()[7] for line in stage.devices] == ["as=5.1", "as=2.5"]
    assert [line.split()[4] for line in stage.resistors] == ["l=2"] * 2
    assert len(stage.resistors) == 2


def test_stage_with_two_gates_fails():
    with pytest.raises(BenchError, match="single-gate stage on d2"):
        sweep.stage_devices(_Netlist(CASES / "ring4_split_gate.spice"))


def test_netlist_without_a_ring_fails():
    with pytest.raises(BenchError, match="no subcircuit ring4"):
        sweep.stage_devices(_Netlist(CASES / "budget_short.txt"))
