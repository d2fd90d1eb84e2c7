#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup  # noqa: E402
from circuit import BenchError, Setting, deck, printed, ring, run, simulate  # noqa: E402

START, STEP, POINTS = 0.002, 0.002, 150  # V_DD from 2 mV to 0.3 V; n is undefined at zero bias
AC_START, AC_STOP, AC_PER_DECADE = 50e6, 3e9, 400
SOURCE_STOP = 0.3
PAIR_TOLERANCE = 1e-3


# DEVICE SWEEP
# Three copies of ring4 with d1 and d3 on node a, d2 and d4 on node b: each copy is perturbed at one
# node, so one AC point gives 2 gmd (b current, b moved), 2 gm (b current, a moved) and 4 gms.

def sweep_deck(setting):
    body = ["vdd p 0 dc 0"]
    for copy, moved in (("a", "a"), ("b", "b"), ("s", "s")):
        body += [f"va_{copy} p a_{copy} dc 0" + (" ac 1" if moved == "a" else ""),
                 f"vb_{copy} p b_{copy} dc 0" + (" ac 1" if moved == "b" else ""),
                 f"vs_{copy} s_{copy} 0 dc 0" + (" ac 1" if moved == "s" else ""),
                 f"xring_{copy} a_{copy} b_{copy} a_{copy} b_{copy} s_{copy} 0 ring4"]
    control = ["let k = 0", f"while k < {POINTS}", f"  let v = {START} + {STEP} * k", "  alter vdd dc = $&v",
               "  op", "  let id = i(vb_b) / 2", '  set id_text = "$&id"',
               "  ac lin 1 1 1",
               # A source with ac 1 lifts its negative node by -1, so each current is negated.
               "  let gm = -real(i(vb_a)) / 2", "  let gmd = -real(i(vb_b)) / 2", "  let gms = -real(i(vs_s)) / 4",
               "  let gm_pair = -real(i(va_b)) / 2", "  let gmd_pair = -real(i(va_a)) / 2",
               '  echo "sweep_row $&v $id_text $&gms $&gmd $&gm $&gm_pair $&gmd_pair"',
               "  destroy all", "  let k = k + 1", "end"]
    return deck(setting, "nfet_03v3_nvt sweep at the drawn size of ring4", body, control)


def device_sweep(setting):
    output, temp_c = simulate(setting, "sweep_dc", sweep_deck(setting))
    rows = [[float(word) for word in line.split()[1:]] for line in re.findall(r"(?m)^sweep_row .*$", output)]
    if len(rows) != POINTS or any(len(row) != 7 for row in rows):
        raise BenchError(f"sweep_dc printed {len(rows)} rows of {POINTS}")
    vdd, current, gms, gmd, gm, gm_pair, gmd_pair = np.array(rows).T
    if np.max(np.abs(gm_pair / gm - 1)) > PAIR_TOLERANCE or np.max(np.abs(gmd_pair / gmd - 1)) > PAIR_TOLERANCE:
        raise BenchError("the two device pairs of ring4 differ, so the sweep cannot divide by two")
    path = setting.folder / "nvt_sweep.txt"
    startup.write_sweep(path, temp_c, vdd, current, gms, gmd, gm, corner=setting.corner, device="sky130_fd_pr__nfet_03v3_nvt")
    return startup.read_sweep(path)


# RING FREQUENCY
# Equal AC currents into the in-phase drains and out of the others excite the phi = pi mode alone.

def frequency_deck(setting):
    lines, drains, src = ring(setting, "vsource s 0 dc {vsrc}")
    sign = {"d1": 1, "d3": 1, "phia": 1, "d2": -1, "d4": -1, "phib": -1}
    lines += [f"iac{k} {'0 ' + drain if sign[drain] > 0 else drain + ' 0'} dc 0 ac 1" for k, drain in enumerate(drains, 1)]
    nodes = sorted(set(drains))
    probe = " ".join(f"v({node})" for node in nodes) + (f" v({src})" if src != "0" else "")
    spread = " + ".join(f"{sign[node]} * v({node})" for node in drains)
    drain = " + ".join(f"v({node})" for node in nodes)
    device = f"({drain}) / {len(nodes)}" + (f" - v({src})" if src != "0" else "")
    control = [f"dc vsource {START} {SOURCE_STOP} {STEP}", f"let device = {device}",
               f"wrdata {setting.folder / 'sweep_source.txt'} device",
               "op", f"print @vsource[dc] v(vin) {probe}",
               f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
               f"let zd = ({spread}) / {len(drains)}",
               f"wrdata {setting.folder / 'sweep_ac.txt'} mag(zd)"]
    return deck(setting, "differential impedance of the ring at its operating point", lines, control), nodes, src


def peak_frequency(frequency, magnitude):
    """Peak of |Z| on a logarithmic grid, refined by a parabola through the three highest points."""
    top = int(np.argmax(magnitude))
    if top in (0, len(frequency) - 1):
        raise BenchError(f"the differential impedance peaks at the end of the AC range ({frequency[top] / 1e6:.0f} MHz)")
    x, y = np.log(frequency[top - 1:top + 2]), np.log(magnitude[top - 1:top + 2])
    bend = y[0] - 2 * y[1] + y[2]
    if bend >= 0:
        raise BenchError(f"the differential impedance has no rounded peak near {frequency[top] / 1e6:.0f} MHz")
    step = (x[2] - x[0]) / 2
    return float(np.exp(x[1] - step * (y[2] - y[0]) / (2 * bend))), float(magnitude[top])


def ring_frequency(setting):
    text, nodes, src = frequency_deck(setting)
    output, _ = simulate(setting, "sweep_ac", text)
    names = ["@vsource[dc]", "v(vin)", *(f"v({node})" for node in nodes)] + ([f"v({src})"] if src != "0" else [])
    values = printed(output, names)

    table = np.loadtxt(setting.folder / "sweep_ac.txt", ndmin=2)
    f0, peak = peak_frequency(table[:, 0], table[:, -1])

    drain = np.mean([values[f"v({node})"] for node in nodes])
    footer = values[f"v({src})"] if src != "0" else 0.0
    headroom = startup.Headroom(source=values["@vsource[dc]"], source_drop=values["@vsource[dc]"] - values["v(vin)"],
                                inductor_drop=values["v(vin)"] - drain, footer_drop=footer)
    stage_current = headroom.inductor_drop / startup.SERIES_RESISTANCE

    table = np.loadtxt(setting.folder / "sweep_source.txt", ndmin=2)
    if len(table) != POINTS or np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("the device voltage does not rise with the source over the DC sweep")
    return Ring(f0, headroom, stage_current, peak, table[:, 0], table[:, 1])


# PUMP LOSS
# Equation (4) counts the inductor alone, so the pump's own conductance at f0 is taken from an AC run of
# dickson6 and its rail at the ring's operating point, and printed beside it.

def pump_deck(setting, f0, headroom):
    vin = headroom.source - headroom.source_drop
    drain = vin - headroom.inductor_drop
    lines = [f"vin vin 0 dc {vin:.9g}", f"vpa phia 0 dc {drain:.9g} ac 1", f"vpb phib 0 dc {drain:.9g} ac 1 180",
             "xpump vin vin phia phib vaux 0 dickson6"]
    if "caux" in setting.blocks:
        lines.append("xcaux vaux 0 caux")
    control = [f"ac lin 1 {f0:.9g} {f0:.9g}", "let pump_g = -real(i(vpa))", "print pump_g"]
    return deck(setting, "pump conductance at the ring drains", lines, control)


def pump_conductance(setting, f0, headroom):
    """Per drain, since each pump port carries two in-phase drains."""
    output, _ = simulate(setting, "sweep_pump", pump_deck(setting, f0, headroom))
    return printed(output, ["pump_g"])["pump_g"] / 2


@dataclass
class Ring:
    f0: float
    headroom: startup.Headroom
    stage_current: float
    peak: float
    source: np.ndarray  # DC sweep of the source
    device: np.ndarray  # drain less footer node over that sweep

    def source_for(self, device):
        if not self.device[0] <= device <= self.device[-1]:
            raise BenchError(f"no source up to {SOURCE_STOP * 1e3:.0f} mV sets the devices at {device * 1e3:.1f} mV")
        return float(np.interp(device, self.device, self.source))


def budget_figures(setting):
    sweep = device_sweep(setting)
    found = ring_frequency(setting)
    gp = startup.loss_conductance(startup.tank_capacitance(found.f0))
    try:
        lines = startup.figures(sweep, gp, 4, found.f0, found.headroom)
        device = startup.budget(sweep, gp, 4).vdd
    except startup.BudgetError as error:
        raise BenchError(str(error)) from None
    lines += [("budget_source_mv", found.source_for(device) * 1e3), ("stage_current_ua", found.stage_current * 1e6),
              ("peak_impedance_ohm", found.peak)]

    if "dickson6" in setting.blocks:
        pump = pump_conductance(setting, found.f0, found.headroom)
        try:
            loaded = startup.budget(sweep, gp + pump, 4).vdd
            margin = startup.operating(sweep, found.headroom.devices, gp + pump, 4).margin
            source = found.source_for(loaded)
        except (startup.BudgetError, BenchError) as error:
            # The pump figures only explain the budget, so a sweep too short for them leaves the others standing.
            print(f"note: no budget with the pump loss of {pump * 1e3:.3f} mS: {error}")
            return lines + [("pump_gp_ms", pump * 1e3)]
        lines += [("pump_gp_ms", pump * 1e3), ("pump_budget_mv", loaded * 1e3),
                  ("pump_budget_source_mv", source * 1e3), ("pump_gain_margin", margin)]
    return lines


def main():
    setting = Setting.from_environment()
    setting.note_missing()
    startup.show(budget_figures(setting))
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
