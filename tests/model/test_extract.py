import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import ExtractionError  # noqa: E402


# RING

def ring_waveform(rate=400e6, seed=2e-3, swing=0.5, freq=700e6, start=10e-9, stop=300e-9, step=20e-12):
    """Differential drains with a swing that grows as dA/dt = s A (1 - (A/A_run)^2) from start."""
    time = np.arange(0, stop, step)
    grown = np.exp(2 * rate * np.clip(time - start, 0, None))
    env = swing * np.sqrt(seed**2 * grown / (swing**2 + seed**2 * (grown - 1)))
    env[time < start] = seed
    return time, 0.5 * env * np.sin(2 * np.pi * freq * time)


def test_growth_rate_and_seed():
    time, drains = ring_waveform()
    env_time, env = extract.envelope(time, drains)
    rate, seed = extract.growth(env_time, env, 0.5, 10e-9)
    assert rate == pytest.approx(400e6, rel=0.05)
    assert seed == pytest.approx(2e-3, rel=0.15)


def test_growth_tells_a_slower_start():
    time, drains = ring_waveform(rate=200e6)
    rate, _ = extract.growth(*extract.envelope(time, drains), 0.5, 10e-9)
    assert rate == pytest.approx(200e6, rel=0.05)


def test_growth_of_a_fast_start():
    # 1.2 per ns at 560 MHz grows the swing about threefold a half cycle
    time, drains = ring_waveform(rate=1.2e9, freq=560e6, stop=60e-9)
    rate, _ = extract.growth(*extract.envelope(time, drains), 0.5, 10e-9)
    assert rate == pytest.approx(1.2e9, rel=0.15)


def test_growth_fails_on_a_ring_that_never_starts():
    time = np.arange(0, 100e-9, 20e-12)
    drains = 1e-3 * np.sin(2 * np.pi * 700e6 * time)
    with pytest.raises(ExtractionError):
        extract.growth(*extract.envelope(time, drains), 0.5, 10e-9)


def test_frequency():
    time, drains = ring_waveform()
    assert extract.frequency(time, drains, 200e-9, 300e-9) == pytest.approx(700e6, rel=1e-3)


def test_envelope_fails_on_a_flat_line():
    with pytest.raises(ExtractionError):
        extract.envelope(np.linspace(0, 1e-6, 100), np.zeros(100))


def test_decay():
    time = np.arange(0, 200e-9, 10e-12)
    env = np.where(time < 50e-9, 0.5, 0.5 * np.exp(-(time - 50e-9) / 4e-9))
    drains = 0.5 * env * np.sin(2 * np.pi * 700e6 * time)
    assert extract.decay(*extract.envelope(time, drains), 0.5, 40e-9) == pytest.approx(4e-9, rel=0.15)


def test_shut_off_reads_the_gate_where_the_swing_halves():
    time = np.arange(0, 1e-6, 10e-12)
    gate = 0.1 - 0.5e6 * time
    env = 0.4 / (1 + np.exp(-(gate + 0.15) / 0.005))
    drains = 0.5 * env * np.sin(2 * np.pi * 700e6 * time)
    assert extract.shut_off((time, gate), *extract.envelope(time, drains)) == pytest.approx(-0.15, abs=0.003)


# PUMP

def test_load_line():
    volts = [0.2, 0.5, 0.8]
    amps = [(1.0 - v) / 80e3 for v in volts]
    open_voltage, resistance = extract.load_line(volts, amps)
    assert open_voltage == pytest.approx(1.0, rel=1e-6)
    assert resistance == pytest.approx(80e3, rel=1e-6)
    assert extract.load_line(volts[::-1], amps[::-1]) == pytest.approx((open_voltage, resistance))


def test_load_line_refuses_a_rising_current():
    with pytest.raises(ExtractionError):
        extract.load_line([0.2, 0.8], [2e-6, 8e-6])


def test_load_line_needs_two_levels():
    with pytest.raises(ExtractionError):
        extract.load_line([0.5, 0.5], [6e-6, 6e-6])


def test_plateaus():
    time = np.linspace(0, 1.8e-6, 1801)
    hold = np.interp(time, [0, 0.5e-6, 0.52e-6, 1.1e-6, 1.12e-6, 1.8e-6], [0.2, 0.2, 0.5, 0.5, 0.8, 0.8])
    found = extract.plateaus(time, hold, 0.3e-6)
    assert len(found) == 3
    assert found[1][0] == pytest.approx(0.52e-6, abs=2e-9)
    assert found[2][1] == pytest.approx(1.8e-6)


def test_step_capacitance():
    # 22 pF charged by 0.3 V over a 20 ns ramp, then an internal node settling with 60 ns on top
    time = np.linspace(0, 1e-6, 100001)
    settled = 6e-6
    ramp = np.where((time > 0) & (time <= 20e-9), 22e-12 * 0.3 / 20e-9, 0.0)
    internal = 1.5e-12 * 0.3 / 60e-9 * np.exp(-time / 60e-9)
    current = settled - ramp - internal
    value = extract.step_capacitance(time, current, [(0.0, 1e-6, settled, 0.3)])
    assert value == pytest.approx(23.5e-12, rel=0.01)


# FOOTER GATE

def test_per_cycle_level_and_time_constant():
    share = 1 - math.exp(-40e-9 / 130e-9)
    samples = [0.18]
    for _ in range(20):
        samples.append(samples[-1] + share * (-1.1 - samples[-1]))
    level, tau = extract.per_cycle(samples, 40e-9)
    assert level == pytest.approx(-1.1, abs=1e-6)
    assert tau == pytest.approx(130e-9, rel=1e-6)


def test_per_cycle_refuses_a_gate_that_runs_away():
    with pytest.raises(ExtractionError):
        extract.per_cycle([0.1, 0.0, -0.2, -0.6, -1.4], 40e-9)


# POWER-GOOD

def test_lag():
    time = np.linspace(0, 6e-6, 6001)
    vaux = np.clip(0.3e6 * time, 0, 1.0)
    sensed, crossing = vaux[0], None
    for k in range(1, len(time)):
        sensed += (vaux[k] - sensed) * (1 - math.exp(-(time[k] - time[k - 1]) / 1.4e-6))
        if sensed > 0.66:
            crossing = time[k]
            break
    assert extract.lag(time, vaux, 0.66, crossing) == pytest.approx(1.4e-6, rel=0.01)


def test_lag_refuses_a_crossing_below_the_trip():
    time = np.linspace(0, 6e-6, 601)
    with pytest.raises(ExtractionError):
        extract.lag(time, 0.3e6 * time, 0.66, 1e-6)


# SIMULATOR OUTPUT

def test_printed():
    text = "trip_v = 6.5e-01\nnoise\ntrip_v = 6.6e-01\nfall_v = 3.1e-01\n"
    assert extract.printed(text, ["trip_v", "fall_v"]) == {"trip_v": 0.66, "fall_v": 0.31}


@pytest.mark.parametrize("text", ["fall_v = 0.3\n", "trip_v = nan\n", "trip_v = 0.6x\n"])
def test_printed_refuses_missing_or_garbled(text):
    with pytest.raises(ExtractionError):
        extract.printed(text, ["trip_v"])


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_table(tmp_path):
    path = write_table(tmp_path / "t.txt", [" time drains vg", "0 0.1 0.2", "1e-9 0.3 0.4", "2e-9 0.5 0.6"])
    table = extract.read_table(path, ["vg"])
    assert table["vg"].tolist() == [0.2, 0.4, 0.6]


@pytest.mark.parametrize("lines", [
    [" time drains vg", "0 0.1 0.2", "1e-9 0.3", "2e-9 0.5 0.6"],
    [" time drains vg", "0 0.1 0.2", "1e-9 0.3 x", "2e-9 0.5 0.6"],
    [" time drains", "0 0.1", "1e-9 0.3", "2e-9 0.5"],
    [" time drains vg", "0 0.1 0.2", "0 0.3 0.4", "2e-9 0.5 0.6"],
    [" time drains vg"],
])
def test_read_table_refuses_garbled(tmp_path, lines):
    with pytest.raises(ExtractionError):
        extract.read_table(write_table(tmp_path / "t.txt", lines), ["vg"])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ExtractionError):
        extract.read_table(tmp_path / "absent.txt", ["vg"])


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    values = {"pump_open_v": 1.01, "negpump_level_v": -1.1}
    extract.write_parameters(tmp_path / "p", values, "corner tt")
    assert extract.read_parameters(tmp_path / "p") == values


@pytest.mark.parametrize("text", ["pump_open_v\n", "pump_open_v 1.0 2.0\n", "pump_open_v one\n",
                                  "pump_open_v 1.0\npump_open_v 1.1\n", "pump_open_v inf\n"])
def test_parameters_refuse_garbled(tmp_path, text):
    (tmp_path / "p").write_text(text)
    with pytest.raises(ExtractionError):
        extract.read_parameters(tmp_path / "p")


# MODEL LOADER

def run_model(tmp_path, parameters):
    build = tmp_path / "rise.vvp"
    sources = [ROOT / "model" / "rise_tb.sv", ROOT / "model" / "wickstart_model.sv", ROOT / "rtl" / "handover_seq.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(build), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(build), f"+params={parameters}", "+vin=0.147"],
                          capture_output=True, text=True, timeout=60)


STORED = ROOT / "tests" / "cases" / "model_params_tt.txt"


def test_model_runs_from_the_stored_parameters(tmp_path):
    ran = run_model(tmp_path, STORED)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert 1.0 < extract.printed(ran.stdout, ["t_aux_us"])["t_aux_us"] < 8.0


def test_model_stops_without_its_file(tmp_path):
    ran = run_model(tmp_path, tmp_path / "absent.params")
    assert ran.returncode != 0
    assert "cannot open" in ran.stdout + ran.stderr


@pytest.mark.parametrize("change", [
    ("pump_open_v", None), ("pump_open_v", "1.0x"), ("pump_open_v", "-1.0"), ("ring_gain", "1.0"),
])
def test_model_stops_on_a_bad_file(tmp_path, change):
    name, value = change
    lines = [line for line in STORED.read_text().splitlines() if not line.startswith(name + " ")]
    if value is not None:
        lines.append(f"{name} {value}")
    (tmp_path / "bad.params").write_text("\n".join(lines) + "\n")
    ran = run_model(tmp_path, tmp_path / "bad.params")
    assert ran.returncode != 0
    assert "wickstart_model" in ran.stdout + ran.stderr
