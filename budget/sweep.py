#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup  # noqa: E402
from circuit import BenchError, Setting, deck, printed, ring, run, simulate  # noqa: E402
from sim import ngspice  # noqa: E402

START, STEP, POINTS = 0.002, 0.002, 150  # V_DD from 2 mV to 0.3 V; n is undefined at zero bias
AC_START, AC_STOP, AC_PER_DECADE = 50e6, 3e9, 400
SOURCE_STOP = 0.3
PAIR_TOLERANCE = 1e-3


# STAGE DEVICES
# The devices of ring4's first stage are copied from the netlist, so the sweep follows the drawn W, L
# and fingers. Each copy set is perturbed at one terminal, so one AC point gives gm, gmd and gms.

@dataclass
class Stage:
    devices: list  # instance lines of the first stage, terminals replaced by {d} {g} {s}
    gates: list  # gate net of each stage inside ring4
    resistors: list  # poly resistor instance lines, terminals replaced by {a} {b}


def ring_subcircuit(setting):
    text = setting.netlist.read_text()
    for line in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', text):
        path = (setting.netlist.parent / line).resolve()
        if path.is_file():
            text += "\n" + path.read_text()
    block = ngspice.subcircuit(text, "ring4")
    if block is None:
        raise BenchError(f"{setting.netlist} has no subcircuit ring4")
    header, *body = block.splitlines()[:-1]
    return header.split()[2:], [line.split() for line in body if line.strip() and not line.lstrip().startswith("*")]


def stage_devices(setting):
    ports, lines = ring_subcircuit(setting)
    drains, source = ports[:4], ports[4]
    transistors = [words for words in lines if words[0][0].lower() == "x" and len(words) > 5 and "nfet_03v3_nvt" in words[5]]

    # An extracted netlist names the channel ends in either order, and the junction areas go with them.
    def stage_of(drain):
        return [words for words in transistors if {words[1], words[3]} == {drain, source}]

    gates = []
    for drain in drains:
        stage = stage_of(drain)
        if not stage or len({words[2] for words in stage}) != 1:
            raise BenchError(f"ring4 has no single-gate stage on {drain}")
        gates.append(stage[0][2])
    end = {drains[0]: "{d}", source: "{s}"}
    devices = [" ".join([end[words[1]], "{g}", end[words[3]], "0", *words[5:]]) for words in stage_of(drains[0])]

    # shorted dummies at the ends of the resistor row carry no current
    resistors = [" ".join(["{a}", "{b}", "0", *words[4:]]) for words in lines
                 if words[0][0].lower() == "x" and len(words) > 4 and "res_xhigh_po" in words[4] and words[1] != words[2]]
    return Stage(devices, gates, resistors)


# DEVICE SWEEP
# V_G = V_D is the reference paper's case. At the drawn bias the gate sits at the level that the ring's
# own bias sets for the same drain voltage, read from the ring's DC sweep.

def sweep_deck(setting, stage, bias=None):
    case = "paper" if bias is None else "drawn"
    body = ["vdd p 0 dc 0", "vbias q 0 dc 0"]
    gate = "p" if bias is None else "q"
    for moved in ("g", "d", "s"):
        nodes = {"d": f"d_{moved}", "g": f"g_{moved}", "s": f"s_{moved}"}
        body += [f"vd_{moved} p d_{moved} dc 0" + (" ac 1" if moved == "d" else ""),
                 f"vg_{moved} {gate} g_{moved} dc 0" + (" ac 1" if moved == "g" else ""),
                 f"vs_{moved} s_{moved} 0 dc 0" + (" ac 1" if moved == "s" else "")]
        body += [f"xm{moved}{k} " + line.format(**nodes) for k, line in enumerate(stage.devices, 1)]
    control = []
    for k in range(POINTS):
        vdd = START + STEP * k
        control += [f"alter vdd dc = {vdd:.6g}"]
        if bias is not None:
            control += [f"alter vbias dc = {bias(vdd):.6g}"]
        # A source with ac 1 lifts its negative node by -1, so each drain current is negated.
        control += ["op", "let id = i(vd_d)", 'set id_text = "$&id"', "ac lin 1 1 1",
                    "let gm = -real(i(vd_g))", "let gmd = -real(i(vd_d))", "let gms = -real(i(vd_s))",
                    f'echo "sweep_row {vdd:.6g} $id_text $&gms $&gmd $&gm"', "destroy all"]
    return deck(setting, f"nfet_03v3_nvt sweep of one ring4 stage, {case} gate bias", body, control)


def device_sweep(setting, stage, bias=None, coupling=None):
    name = "sweep_dc" if bias is None else "sweep_drawn"
    output, temp_c = simulate(setting, name, sweep_deck(setting, stage, bias))
    rows = [[float(word) for word in line.split()[1:]] for line in re.findall(r"(?m)^sweep_row .*$", output)]
    if len(rows) != POINTS or any(len(row) != 5 for row in rows):
        raise BenchError(f"{name} printed {len(rows)} rows of {POINTS}")
    vdd, current, gms, gmd, gm = np.array(rows).T
    path = setting.folder / ("nvt_sweep.txt" if bias is None else "nvt_sweep_drawn.txt")
    if bias is None:
        startup.write_sweep(path, temp_c, vdd, current, gms, gmd, gm, corner=setting.corner, device="sky130_fd_pr__nfet_03v3_nvt")
    else:
        startup.write_sweep(path, temp_c, vdd, current, gms, gmd, gm, gate="V_G at the ring's own bias",
                            corner=setting.corner, device="sky130_fd_pr__nfet_03v3_nvt", bias="drawn", coupling=f"{coupling:.6g}")
    return startup.read_sweep(path)


# RING FREQUENCY
# Equal AC currents into the in-phase drains and out of the others excite the phi = pi mode alone.

def frequency_deck(setting, stage):
    lines, drains, src = ring(setting, "vsource s 0 dc {vsrc}")
    sign = {"d1": 1, "d3": 1, "phia": 1, "d2": -1, "d4": -1, "phib": -1}
    lines += [f"iac{k} {'0 ' + drain if sign[drain] > 0 else drain + ' 0'} dc 0 ac 1" for k, drain in enumerate(drains, 1)]
    nodes = sorted(set(drains))
    probe = " ".join(f"v({node})" for node in nodes) + (f" v({src})" if src != "0" else "")
    spread = " + ".join(f"{sign[node]} * v({node})" for node in drains)
    drain = " + ".join(f"v({node})" for node in nodes)
    device = f"({drain}) / {len(nodes)}" + (f" - v({src})" if src != "0" else "")
    gate = f"v(xring.{stage.gates[0]})" + (f" - v({src})" if src != "0" else "")
    control = [f"dc vsource {START} {SOURCE_STOP} {STEP}", f"let device = {device}", f"let gate = {gate}",
               f"wrdata {setting.folder / 'sweep_source.txt'} device gate",
               "op", f"print @vsource[dc] v(vin) {probe}",
               f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
               f"let zd = ({spread}) / {len(drains)}",
               # stage 2 takes its gate from the stage 1 drain
               f"let coupling = mag(v(xring.{stage.gates[1]})) / mag(v({drains[0]}))",
               f"wrdata {setting.folder / 'sweep_ac.txt'} mag(zd) coupling"]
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


def ring_frequency(setting, stage):
    text, nodes, src = frequency_deck(setting, stage)
    output, _ = simulate(setting, "sweep_ac", text)
    names = ["@vsource[dc]", "v(vin)", *(f"v({node})" for node in nodes)] + ([f"v({src})"] if src != "0" else [])
    values = printed(output, names)

    table = np.loadtxt(setting.folder / "sweep_ac.txt", ndmin=2)
    f0, peak = peak_frequency(table[:, 0], table[:, 1])
    coupling = float(np.interp(f0, table[:, 2], table[:, 3]))

    drain = np.mean([values[f"v({node})"] for node in nodes])
    footer = values[f"v({src})"] if src != "0" else 0.0
    headroom = startup.Headroom(source=values["@vsource[dc]"], source_drop=values["@vsource[dc]"] - values["v(vin)"],
                                inductor_drop=values["v(vin)"] - drain, footer_drop=footer)
    stage_current = headroom.inductor_drop / startup.SERIES_RESISTANCE

    table = np.loadtxt(setting.folder / "sweep_source.txt", ndmin=2)
    if len(table) != POINTS or np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("the device voltage does not rise with the source over the DC sweep")
    gate = table[:, 3]
    if np.any(gate < 0) or np.any(gate > table[:, 1] + 1e-3):
        raise BenchError("the ring's gate bias leaves the range from its source to its drain, a false operating point")
    return Ring(f0, headroom, stage_current, peak, table[:, 0], table[:, 1], gate, coupling)


# PUMP LOSS
# Equation (4) counts the inductor alone, so the pump's own conductance at f0 is taken from an AC run of
# dickson6 and its rail at the ring's operating point, and printed beside it.

def load_deck(setting, f0, headroom, stage):
    vin = headroom.source - headroom.source_drop
    drain = vin - headroom.inductor_drop
    lines, control = [], [f"ac lin 1 {f0:.9g} {f0:.9g}"]
    if "dickson6" in setting.blocks:
        lines += [f"vin vin 0 dc {vin:.9g}", f"vpa phia 0 dc {drain:.9g} ac 1", f"vpb phib 0 dc {drain:.9g} ac 1 180",
                  "xpump vin vin phia phib vaux 0 dickson6"]
        if "caux" in setting.blocks:
            lines.append("xcaux vaux 0 caux")
        control += ["let pump_g = -real(i(vpa))", "print pump_g"]
    # Every poly resistor of ring4 runs from a drain, or from a gate coupled to one, to the bias node,
    # which the antiphase drains hold still; the four drains share them.
    for k, line in enumerate(stage.resistors, 1):
        lines += [f"vr{k} a{k} 0 dc 0 ac 1", f"xr{k} " + line.format(a=f"a{k}", b="0")]
    total = " + ".join(f"real(i(vr{k}))" for k in range(1, len(stage.resistors) + 1)) or "0"
    control += [f"let bias_g = -({total}) / 4", "print bias_g"]
    return deck(setting, "pump and bias conductance at the ring drains", lines, control)


def load_conductance(setting, f0, headroom, stage):
    """Per drain: each pump port carries two in-phase drains."""
    output, _ = simulate(setting, "sweep_loads", load_deck(setting, f0, headroom, stage))
    pump = printed(output, ["pump_g"])["pump_g"] / 2 if "dickson6" in setting.blocks else 0.0
    return pump, printed(output, ["bias_g"])["bias_g"]


@dataclass
class Ring:
    f0: float
    headroom: startup.Headroom
    stage_current: float
    peak: float
    source: np.ndarray  # DC sweep of the source
    device: np.ndarray  # drain less footer node over that sweep
    gate: np.ndarray  # gate less footer node over that sweep
    coupling: float  # gate swing over the previous drain's at f0

    def gate_for(self, device):
        return float(np.interp(device, self.device, self.gate))

    def source_for(self, device):
        if not self.device[0] <= device <= self.device[-1]:
            raise BenchError(f"no source up to {SOURCE_STOP * 1e3:.0f} mV sets the devices at {device * 1e3:.1f} mV")
        return float(np.interp(device, self.device, self.source))


def budget_figures(setting):
    stage = stage_devices(setting)
    found = ring_frequency(setting, stage)
    paper = device_sweep(setting, stage)
    gp = startup.loss_conductance(startup.tank_capacitance(found.f0))
    try:
        lines = [(f"paper_{name}" if name in ("gain_at_vsrc", "gain_margin", "gain_min", "slope_n") else name, value)
                 for name, value in startup.figures(paper, gp, 4, found.f0, found.headroom)]
        device = startup.budget(paper, gp, 4).vdd
    except startup.BudgetError as error:
        raise BenchError(str(error)) from None
    lines += [("budget_source_mv", found.source_for(device) * 1e3), ("stage_current_ua", found.stage_current * 1e6),
              ("peak_impedance_ohm", found.peak)]

    # AT THE DRAWN BIAS
    drawn = device_sweep(setting, stage, lambda vds: found.gate_for(vds), found.coupling)
    pump, bias = load_conductance(setting, found.f0, found.headroom, stage)
    loss = gp + pump + bias
    lines += [("coupling", found.coupling), ("gate_bias_mv", found.gate_for(found.headroom.devices) * 1e3),
              ("pump_gp_ms", pump * 1e3), ("bias_gp_ms", bias * 1e3), ("loss_gp_ms", loss * 1e3)]
    point = startup.operating(drawn, found.headroom.devices, loss, 4)
    lines += [("slope_n", point.slope), ("gain_at_vsrc", point.gain), ("gain_min", point.gain_min),
              ("gain_margin", point.margin)]
    try:
        loaded = startup.budget(drawn, loss, 4).vdd
        lines += [("drawn_budget_mv", loaded * 1e3), ("drawn_budget_source_mv", found.source_for(loaded) * 1e3)]
    except (startup.BudgetError, BenchError) as error:
        raise BenchError(f"no budget at the drawn bias with {loss * 1e3:.3f} mS of loss: {error}") from None
    return lines


def main():
    setting = Setting.from_environment()
    setting.note_missing()
    startup.show(budget_figures(setting))
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
