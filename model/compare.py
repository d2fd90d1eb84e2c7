#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import ExtractionError  # noqa: E402
from sim import ngspice  # noqa: E402

STORED = ROOT / "tests" / "cases" / "model_params_tt.txt"
BLOCK_DECKS = ("model_ring", "model_pump", "model_footer", "model_pgood", "model_passive")
RAIL = 0.8
RISE_STOP = "10u"
PARALLEL = 2
MINUTES = 6

# The ring is taken to run once vin is within 10% of its running level, so the model holds near the
# source that it was extracted from and nowhere else.
START_SHARE = 0.9
# model_ring.sp raises vdd18 from 0.3 us, which kicks the footer gate, so the coupling is read before.
COUPLING_WINDOW = (50e-9, 250e-9)
RUNNING_WINDOW = 200e-9
PUMP_LEVEL = 0.3e-6  # shortest held level of model_pump.sp
SAMPLE_LEAD = 1e-9   # footer gate read this long before each transfer edge

INCLUDE = re.compile(r'(?im)^[ \t]*\.include[ \t]+"?\.\./spice/[^"\s]+"?[ \t]*$')


class Setting:
    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ExtractionError(f"{', '.join(missing)} not set, so this must run as a signoff command bench")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ExtractionError(f"{path} does not exist")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.folder.mkdir(parents=True, exist_ok=True)


# DECKS

def core_subcircuit():
    try:
        return ngspice.core_subcircuit()
    except ngspice.SimulationError as error:
        raise ExtractionError(str(error)) from None


def prepare(setting, text):
    """Replace the project's own includes by the corner's header, the netlist and the core."""
    if not INCLUDE.search(text):
        raise ExtractionError("the deck includes nothing from spice/")
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    if re.search(r"(?im)^\s*x\S*\s.*\bwickstart_core\s*$", text):
        lines.append(core_subcircuit())
    text = INCLUDE.sub("", text, count=0)
    title, rest = text.split("\n", 1)
    rest = re.sub(r"(?im)^\.control\s*$", ".control\nset num_threads=1", rest, count=1)
    return "\n".join([title, *lines, rest])


def rise_deck(setting):
    """bench/rise.sp's circuit, stopped once vaux passes the rail level."""
    text = (ROOT / "bench" / "rise.sp").read_text()
    circuit = re.split(r"(?im)^\.control\s*$", text)[0]
    control = [".control", "save v(vaux)", f"stop when v(vaux) > {RAIL + 0.05:g}", f"tran 50p {RISE_STOP}",
               f"meas tran rail_time when v(vaux)={RAIL:g} cross=1", "let spice_t_aux_us = rail_time * 1e6",
               "print spice_t_aux_us", ".endc", ".end", ""]
    return prepare(setting, circuit.rstrip() + "\n\n" + "\n".join(control))


def simulate(setting, name, text):
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    try:
        return ngspice.run(path, MINUTES, setting.temp)[0]
    except ngspice.SimulationError as error:
        raise ExtractionError(str(error)) from None


def run_all(setting):
    decks = {"rise": rise_deck(setting)}
    for name in BLOCK_DECKS:
        decks[name] = prepare(setting, (ROOT / "bench" / f"{name}.sp").read_text())
    pool = ThreadPoolExecutor(max_workers=PARALLEL)
    futures = {name: pool.submit(simulate, setting, name, text) for name, text in decks.items()}
    try:
        return {name: future.result() for name, future in futures.items()}
    finally:
        # a failed deck leaves the queued ones unstarted
        pool.shutdown(cancel_futures=True)


# PARAMETERS

def ring_parameters(setting):
    table = extract.read_table(setting.folder / "model_ring.txt", ["drains", "vin", "vg", "phib"])
    time, drains, vin, vg = table["time"], table["drains"], table["vin"], table["vg"]
    transfers = extract.edges(time, table["phib"], setting.vdd / 2)
    if len(transfers) < 5:
        raise ExtractionError("model_ring.sp shows fewer than five pump transfer edges")
    clock = transfers[0]
    running = (clock - RUNNING_WINDOW, clock)

    vin_run = extract.average(time, vin, clock / 2, clock)
    start = START_SHARE * vin_run
    start_time = extract.first_crossing(time, vin, start)
    if start_time is None:
        raise ExtractionError("vin never reaches the ring's start level")

    env_time, env = extract.envelope(time, drains)
    reference = float(np.median(env[extract.window(env_time, *running)]))
    rate, seed = extract.growth(env_time, env, reference, start_time)
    coupling = extract.average(time, vg, *COUPLING_WINDOW) / extract.average(time, vin, *COUPLING_WINDOW)

    samples = np.interp(transfers - SAMPLE_LEAD, time, vg)
    level, tau = extract.per_cycle(samples, float(np.mean(np.diff(transfers))))
    return {
        "vin_v": vin_run,
        "ring_start_v": start,
        "ring_freq_mhz": extract.frequency(time, drains, *running) / 1e6,
        "ring_growth_per_us": rate / 1e6,
        "ring_seed_mv": seed * 1e3,
        "ring_decay_ns": extract.decay(env_time, env, reference, clock) * 1e9,
        "gate_coupling": coupling,
        "negpump_level_v": level,
        "negpump_tau_ns": tau * 1e9,
        "negpump_period_ns": float(np.mean(np.diff(transfers))) * 1e9,
        "negpump_vdd_v": setting.vdd,
    }


def pump_parameters(setting):
    table = extract.read_table(setting.folder / "model_pump.txt", ["drains", "current", "hold"])
    time, current, hold = table["time"], table["current"], table["hold"]
    levels = extract.plateaus(time, hold, PUMP_LEVEL)
    if len(levels) < 2:
        raise ExtractionError(f"model_pump.sp holds the rail at {len(levels)} levels, not at least two")
    env_time, env = extract.envelope(time, table["drains"])
    volts, amps, swings = [], [], []
    for begin, end in levels:
        settled = end - 0.4 * (end - begin)
        volts.append(extract.average(time, hold, settled, end))
        amps.append(extract.average(time, current, settled, end))
        swings.append(float(np.median(env[extract.window(env_time, settled, end)])))
    open_voltage, resistance = extract.load_line(volts, amps)
    slope, base = np.polyfit(volts, swings, 1)
    steps = [(levels[k - 1][1], levels[k][1], amps[k], volts[k] - volts[k - 1]) for k in range(1, len(levels))]
    return {
        "pump_open_v": open_voltage,
        "pump_resistance_kohm": resistance / 1e3,
        "aux_capacitance_pf": extract.step_capacitance(time, current, steps) * 1e12,
        "ring_swing_mv": base * 1e3,
        "ring_swing_mv_per_v": slope * 1e3,
    }, dict(zip(volts, amps))


def footer_parameters(setting):
    table = extract.read_table(setting.folder / "model_footer.txt", ["drains", "vg"])
    env_time, env = extract.envelope(table["time"], table["drains"])
    return {"footer_off_v": extract.shut_off((table["time"], table["vg"]), env_time, env)}


def pgood_parameters(setting, output):
    values = extract.printed(output, ["pgood_trip_v", "pgood_fall_v", "pgood_low_na", "pgood_low_v", "pgood_hold_na"])
    table = extract.read_table(setting.folder / "model_pgood.txt", ["vaux", "en", "pg18"])
    time, vaux = table["time"], table["vaux"]
    # pg is judged against half of its own rail, as in the trip measurement
    rise = extract.first_crossing(time, table["en"] - 0.5 * vaux, 0.0, after=10e-9)
    if rise is None:
        raise ExtractionError("power-good never rises on the fast ramp")
    shifted = extract.first_crossing(time, table["pg18"], setting.vdd / 2, after=rise)
    if shifted is None:
        raise ExtractionError("pg18 never follows power-good on the fast ramp")
    return {
        "pgood_trip_v": values["pgood_trip_v"],
        "pgood_fall_v": values["pgood_fall_v"],
        "pgood_lag_us": extract.lag(time, vaux, values["pgood_trip_v"], rise) * 1e6,
        "pgood_conductance_ns": values["pgood_low_na"] / values["pgood_low_v"],
        "pgood_hold_na": values["pgood_hold_na"],
        "lshift_delay_ns": (shifted - rise) * 1e9,
    }


def passive_parameters(output):
    values = extract.printed(output, ["rgate_mohm", "rgate_pf", "caux_pf"])
    return {"rgate_mohm": values["rgate_mohm"], "rgate_pf": values["rgate_pf"]}, values["caux_pf"]


ORDER = ("vin_v", "ring_start_v", "ring_freq_mhz", "ring_growth_per_us", "ring_seed_mv", "ring_decay_ns",
         "ring_swing_mv", "ring_swing_mv_per_v", "footer_off_v", "pump_open_v", "pump_resistance_kohm",
         "aux_capacitance_pf", "pgood_trip_v", "pgood_fall_v", "pgood_lag_us", "pgood_conductance_ns",
         "pgood_hold_na", "lshift_delay_ns", "rgate_mohm", "rgate_pf", "gate_coupling", "negpump_level_v",
         "negpump_tau_ns", "negpump_period_ns", "negpump_vdd_v", "logic_on_v")


# MODEL RUN

def model_rise(setting, parameters, vin):
    build = setting.folder / "model_rise.vvp"
    sources = [ROOT / "model" / "rise_tb.sv", ROOT / "model" / "wickstart_model.sv", ROOT / "rtl" / "handover_seq.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(build), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode or compiled.stderr.strip():
        raise ExtractionError(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")
    ran = subprocess.run(["vvp", "-n", str(build), f"+params={parameters}", f"+vin={vin:.6g}"],
                         capture_output=True, text=True, timeout=MINUTES * 60)
    (setting.folder / "model_rise.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise ExtractionError(f"the model run failed: {(ran.stdout + ran.stderr).strip().splitlines()[-1]}")
    return extract.printed(ran.stdout, ["t_aux_us"])["t_aux_us"]


def main():
    setting = Setting()
    outputs = run_all(setting)

    parameters = ring_parameters(setting)
    pump, load_points = pump_parameters(setting)
    passive, caux = passive_parameters(outputs["model_passive"])
    parameters.update(pump)
    parameters.update(footer_parameters(setting))
    parameters.update(pgood_parameters(setting, outputs["model_pgood"]))
    parameters.update(passive)
    parameters["logic_on_v"] = setting.vdd / 2
    parameters = {name: parameters[name] for name in ORDER}

    path = setting.folder / "wickstart_model.params"
    extract.write_parameters(path, parameters, f"corner {setting.corner}, block simulations of the model bench")
    model = model_rise(setting, path, parameters["vin_v"])
    spice = extract.printed(outputs["rise"], ["spice_t_aux_us"])["spice_t_aux_us"]

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for volts, amps in load_points.items():
        print(f"pump_ua_at_{volts * 1e3:.0f}mv = {amps * 1e6:.4g}")
    print(f"caux_pf = {caux:.5g}")
    if setting.corner == "tt":
        # The sequencer's testbench runs from a stored copy of this set, which must follow the blocks.
        stored = extract.read_parameters(STORED)
        change = max(abs(parameters[name] / stored[name] - 1) for name in ORDER if stored.get(name))
        print(f"stored_params_change_pct = {100 * change:.3g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"model_t_aux_us = {model:.5g}")
    print(f"spice_t_aux_us = {spice:.5g}")
    print(f"rise_error_pct = {100 * abs(model - spice) / spice:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ExtractionError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
