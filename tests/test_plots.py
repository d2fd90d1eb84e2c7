import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


# RUN FIGURES

def test_where_reads_corner_sample_and_conditions():
    assert plots.parse_where("ff_hot sample 12") == ("ff_hot", 12, {})
    assert plots.parse_where("tt temp=70 vsrc=0.3") == ("tt", None, {"temp": 70.0, "vsrc": 0.3})


@pytest.mark.parametrize("where", ["", "nokit", "tt sample", "tt sample x", "tt at 70"])
def test_where_garbled_fails(where):
    with pytest.raises(PlotError):
        plots.parse_where(where)


def test_values_known_case():
    figures = plots.read_values(CASES / "datasheet_values.csv")
    trips = plots.select(figures, "pg_trip_mismatch")
    assert len(trips) == 6
    off = [figure for figure in plots.select(figures, "off_current") if figure["corner"] == "ff_hot"]
    assert [(figure["conditions"]["temp"], figure["value"]) for figure in off] == [(0.0, 0.08), (70.0, 0.25)]
    assert off[0]["netlist"] == "extracted"


@pytest.mark.parametrize("name", ["datasheet_garbled_value.csv", "datasheet_no_corner.csv",
                                  "datasheet_no_where.csv", "datasheet_missing.csv"])
def test_values_garbled_or_missing_fails(name):
    with pytest.raises(PlotError):
        plots.read_values(CASES / name)


def test_missing_row_fails():
    with pytest.raises(PlotError):
        plots.select(plots.read_values(CASES / "datasheet_values.csv"), "pg_trip")


def test_spread_known_answer_in_both_orders():
    for values in ([0.60, 0.70, 0.65], [0.70, 0.65, 0.60]):
        stats = plots.spread(values)
        assert stats["least"] == 0.60 and stats["greatest"] == 0.70
        assert stats["mean"] == pytest.approx(0.65)
        assert stats["sigma"] == pytest.approx(0.05)
    with pytest.raises(PlotError):
        plots.spread([0.6])


# WAVEFORMS

def write_wave(path, rows, names=("time",) + plots.WAVE_NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wave_known_case(tmp_path):
    time = np.linspace(0, 10e-6, 20)
    rows = np.column_stack([time] + [np.full_like(time, index) for index in range(len(plots.WAVE_NAMES))])
    wave = plots.read_wave(write_wave(tmp_path / "wave.txt", rows))
    assert wave["time"][-1] == pytest.approx(10e-6)
    assert np.all(wave["v(en)"] == 1)


def test_wave_garbled_fails(tmp_path):
    time = np.linspace(0, 10e-6, 20)
    rows = np.column_stack([time] + [np.zeros_like(time)] * len(plots.WAVE_NAMES))
    with pytest.raises(PlotError):
        plots.read_wave(write_wave(tmp_path / "short.txt", rows[:5]))
    with pytest.raises(PlotError):
        plots.read_wave(write_wave(tmp_path / "backwards.txt", rows[::-1]))
    with pytest.raises(PlotError):
        plots.read_wave(write_wave(tmp_path / "no_vaux.txt", rows[:, :-1], ("time",) + plots.WAVE_NAMES[1:]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(write_wave(tmp_path / "good.txt", rows).read_text().replace("0.000000e+00", "nan", 3))
    with pytest.raises(PlotError):
        plots.read_wave(garbled)
    with pytest.raises(PlotError):
        plots.read_wave(tmp_path / "absent.txt")


# PLOTS

def test_plots_write_files(tmp_path):
    figures = plots.read_values(CASES / "datasheet_values.csv")
    plots.plot_trip_spread(figures, tmp_path / "trip.png", "case")
    plots.plot_off_current(figures, tmp_path / "off.png", "case")
    assert (tmp_path / "trip.png").stat().st_size > 1000
    assert (tmp_path / "off.png").stat().st_size > 1000
