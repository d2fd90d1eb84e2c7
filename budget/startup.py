#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

INDUCTANCE = 100e-9  # ind100n
SERIES_RESISTANCE = 39.3  # ind100n, Q = 8 at 500 MHz

COLUMNS = {"vdd": "V", "id": "A", "gms": "S", "gmd": "S", "gm": "S"}
METADATA = {"temp_c": float, "points": int, "corner": str, "device": str, "w_um": float, "l_um": float, "nf": int,
            "bias": str, "coupling": float}
REQUIRED_METADATA = ("temp_c", "points")
MIN_POINTS = 10

# Equation (5) is taken as exact below this residual, which is the weak-inversion case with no finite I_S.
WEAK_INVERSION_RESIDUAL = 1e-9


class SweepError(ValueError):
    def __init__(self, path, line, message):
        self.path, self.line = Path(path), line
        where = f"{path}, line {line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


class BudgetError(ValueError):
    pass


# DEVICE EQUATIONS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def stage_phase(stages):
    if int(stages) != stages or stages < 2:
        raise BudgetError(f"a ring needs a whole number of at least 2 stages, not {stages}")
    return math.pi if stages % 2 == 0 else (stages - 1) * math.pi / stages


def phase_factor(stages):
    """sqrt(1 + tan^2 phi) of equations (4), (6) and (7)."""
    return math.sqrt(1 + math.tan(stage_phase(stages)) ** 2)


def gain_min(n, gmd, gp, stages):
    """Equation (4): the least gms/gmd that starts the ring."""
    return 1 + n * phase_factor(stages) * (1 + gp / gmd)


def vdd_min(n, gmd, gp, inverse_is, stages, temp_c):
    """Equation (6), with 1/I_S so that weak inversion (1/I_S = 0) stays finite."""
    phi, factor = thermal_voltage(temp_c), phase_factor(stages)
    return phi ** 2 * inverse_is / 2 * n * (gmd + gp) * factor + phi * math.log(1 + n * factor * (1 + gp / gmd))


def vdd_limit(n, stages, temp_c):
    """Equation (7), lossless and in weak inversion; the phase term is 1 for an even ring."""
    return thermal_voltage(temp_c) * math.log(1 + n * phase_factor(stages))


# INDUCTOR LOSS

def tank_capacitance(f0):
    return 1 / (INDUCTANCE * (2 * math.pi * f0) ** 2)


def loss_conductance(capacitance):
    """G_P of the series-loss inductor, R_s C_T / L."""
    return SERIES_RESISTANCE * capacitance / INDUCTANCE


# SWEEP FILE

@dataclass
class Sweep:
    path: Path
    temp_c: float
    vdd: np.ndarray
    id: np.ndarray
    gms: np.ndarray
    gmd: np.ndarray
    gm: np.ndarray
    lines: list
    metadata: dict

    @property
    def coupling(self):
        """Share of the previous drain's swing that reaches the gate; 1 where gate and drain are joined."""
        return self.metadata.get("coupling", 1.0)

    @property
    def slope(self):
        # A gate coupled through a capacitor sees only part of the swing, which scales gm.
        return (self.gms - self.gmd) / (self.coupling * self.gm)

    @property
    def gain(self):
        return self.gms / self.gmd


def _number(text, path, line, name):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(path, line, f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SweepError(path, line, f"{name} is {text}")
    return value


def read_sweep(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(path, None, "no such sweep file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(path, None, f"cannot be read ({error})") from None

    metadata, names, rows, lines = {}, None, [], []
    last = 0
    for number, raw in enumerate(text.splitlines(), 1):
        last = number
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        if names is None and "=" in line:
            key, _, value = (part.strip() for part in line.partition("="))
            if key not in METADATA:
                raise SweepError(path, number, f"unknown setting {key!r}")
            if key in metadata:
                raise SweepError(path, number, f"{key} is set twice")
            if METADATA[key] is str:
                metadata[key] = value
            else:
                parsed = _number(value, path, number, key)
                if METADATA[key] is int and parsed != int(parsed):
                    raise SweepError(path, number, f"{key} must be a whole number, not {value}")
                metadata[key] = METADATA[key](parsed)
            continue

        if names is None:
            for key in REQUIRED_METADATA:
                if key not in metadata:
                    raise SweepError(path, number, f"{key} must be set above the column header")
            names = []
            for word in line.split():
                name, bracket, unit = word.partition("[")
                if not bracket or not unit.endswith("]"):
                    raise SweepError(path, number, f"column {word!r} is not written as name[unit]")
                unit = unit[:-1]
                if name not in COLUMNS:
                    raise SweepError(path, number, f"unknown column {name!r}")
                if COLUMNS[name] != unit:
                    raise SweepError(path, number, f"column {name} is in {unit!r}, not {COLUMNS[name]}")
                if name in names:
                    raise SweepError(path, number, f"column {name} appears twice")
                names.append(name)
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise SweepError(path, number, f"missing column {', '.join(missing)}")
            continue

        words = line.split()
        if len(words) != len(names):
            raise SweepError(path, number, f"{len(words)} fields where the header names {len(names)}")
        row = {name: _number(word, path, number, name) for name, word in zip(names, words)}
        if rows and row["vdd"] <= rows[-1]["vdd"]:
            raise SweepError(path, number, f"vdd {row['vdd']:g} V does not rise from {rows[-1]['vdd']:g} V")
        for name in ("gms", "gmd", "gm"):
            if row[name] <= 0:
                raise SweepError(path, number, f"{name} is {row[name]:g} S, and must be positive")
        if row["gms"] <= row["gmd"]:
            raise SweepError(path, number, f"gms {row['gms']:g} S does not exceed gmd {row['gmd']:g} S")
        rows.append(row)
        lines.append(number)

    if names is None:
        raise SweepError(path, last + 1, "the file ends before its column header")
    if "coupling" in metadata and not 0 < metadata["coupling"] <= 1:
        raise SweepError(path, None, f"coupling = {metadata['coupling']:g}, and must lie in (0, 1]")
    declared = metadata["points"]
    if declared < MIN_POINTS:
        raise SweepError(path, None, f"points = {declared}, and a sweep needs at least {MIN_POINTS}")
    if len(rows) != declared:
        raise SweepError(path, last + 1, f"{len(rows)} rows where points = {declared}, so the file is truncated or padded")

    columns = {name: np.array([row[name] for row in rows]) for name in COLUMNS}
    return Sweep(path=path, temp_c=metadata["temp_c"], lines=lines, metadata=metadata, **columns)


def write_sweep(path, temp_c, vdd, id, gms, gmd, gm, gate="V_G = V_D = vdd", **metadata):
    lines = [f"# nfet_03v3_nvt, V_S = V_B = 0, V_D = vdd, {gate}, per stage", f"temp_c = {temp_c:g}", f"points = {len(vdd)}"]
    lines += [f"{key} = {value}" for key, value in metadata.items()]
    lines.append(" ".join(f"{name}[{unit}]" for name, unit in COLUMNS.items()))
    for row in zip(vdd, id, gms, gmd, gm):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# BUDGET

@dataclass
class Budget:
    vdd: float  # lowest V_DD where gms/gmd reaches equation (4)
    eq6: float
    eq7: float
    slope: float
    gmd: float
    gain_min: float
    inverse_is: float


@dataclass
class Operating:
    vds: float
    slope: float
    gain: float
    gain_min: float

    @property
    def margin(self):
        return self.gain / self.gain_min


def _at(sweep, vdd, values):
    return float(np.interp(vdd, sweep.vdd, values))


def required_gain(sweep, gp, stages):
    return np.array([gain_min(n, gmd, gp, stages) for n, gmd in zip(sweep.slope, sweep.gmd)])


def budget(sweep, gp, stages=4):
    if np.any(sweep.slope <= 0):
        raise BudgetError(f"{sweep.path}: the slope factor (gms - gmd)/gm is not positive at every row")

    # Interpolate the log of the excess gain, which is linear in V_DD in weak inversion.
    excess = np.log(sweep.gain / required_gain(sweep, gp, stages))
    if excess[0] >= 0:
        raise BudgetError(f"{sweep.path}, line {sweep.lines[0]}: the first row already meets equation (4), so the sweep must start lower")
    rising = np.nonzero((excess[:-1] < 0) & (excess[1:] >= 0))[0]
    if not len(rising):
        best = int(np.argmax(excess))
        raise BudgetError(f"{sweep.path}: gms/gmd never reaches equation (4); closest at line {sweep.lines[best]} "
                          f"({sweep.gain[best]:.3f} against {sweep.gain[best] / math.exp(excess[best]):.3f})")
    k = rising[0]
    vdd = sweep.vdd[k] - excess[k] * (sweep.vdd[k + 1] - sweep.vdd[k]) / (excess[k + 1] - excess[k])

    # FIT OF EQUATION (5)
    # I_S is fitted once over the rows up to the crossing, so that (6) is a prediction and not an identity.
    used = slice(0, k + 2)
    phi = thermal_voltage(sweep.temp_c)
    residual = sweep.vdd[used] - phi * np.log(sweep.gain[used])
    spread = phi ** 2 * (sweep.gms[used] - sweep.gmd[used]) / 2
    inverse_is = float(np.dot(spread, residual) / np.dot(spread, spread))
    if np.max(np.abs(residual)) < WEAK_INVERSION_RESIDUAL:
        inverse_is = 0.0
    elif inverse_is <= 0:
        raise BudgetError(f"{sweep.path}: equation (5) fits a negative specific current over lines {sweep.lines[0]} to {sweep.lines[k + 1]}")

    slope, gmd = _at(sweep, vdd, sweep.slope), _at(sweep, vdd, sweep.gmd)
    return Budget(vdd=vdd, eq6=vdd_min(slope, gmd, gp, inverse_is, stages, sweep.temp_c), eq7=vdd_limit(slope, stages, sweep.temp_c),
                  slope=slope, gmd=gmd, gain_min=gain_min(slope, gmd, gp, stages), inverse_is=inverse_is)


def operating(sweep, vds, gp, stages=4):
    if not sweep.vdd[0] <= vds <= sweep.vdd[-1]:
        raise BudgetError(f"{sweep.path}: the devices sit at {vds * 1e3:.1f} mV, outside the sweep "
                          f"({sweep.vdd[0] * 1e3:.1f} to {sweep.vdd[-1] * 1e3:.1f} mV)")
    slope, gmd = _at(sweep, vds, sweep.slope), _at(sweep, vds, sweep.gmd)
    return Operating(vds=vds, slope=slope, gain=_at(sweep, vds, sweep.gms) / gmd, gain_min=gain_min(slope, gmd, gp, stages))


@dataclass
class Headroom:
    source: float
    source_drop: float
    inductor_drop: float
    footer_drop: float

    @property
    def devices(self):
        return self.source - self.source_drop - self.inductor_drop - self.footer_drop


def figures(sweep, gp, stages=4, f0=None, headroom=None):
    """The budget's figures as (name, value) pairs, in the units that their names carry."""
    found = budget(sweep, gp, stages)
    lines = []
    if f0 is not None:
        capacitance = tank_capacitance(f0)
        lines += [("f0_mhz", f0 / 1e6), ("ct_pf", capacitance * 1e12)]
    lines += [("gp_ms", gp * 1e3), ("stages", stages), ("temp_c", sweep.temp_c),
              ("budget_mv", found.vdd * 1e3), ("eq6_mv", found.eq6 * 1e3), ("eq7_mv", found.eq7 * 1e3),
              ("budget_slope_n", found.slope), ("budget_gain_min", found.gain_min)]
    if found.inverse_is > 0:
        lines.append(("is_ua", 1e6 / found.inverse_is))
    if headroom is not None:
        point = operating(sweep, headroom.devices, gp, stages)
        lines += [("vsrc_mv", headroom.source * 1e3), ("source_drop_mv", headroom.source_drop * 1e3),
                  ("inductor_drop_mv", headroom.inductor_drop * 1e3), ("footer_drop_mv", headroom.footer_drop * 1e3),
                  ("headroom_mv", headroom.devices * 1e3), ("slope_n", point.slope), ("gain_min", point.gain_min),
                  ("gain_at_vsrc", point.gain), ("gain_margin", point.margin)]
    return lines


def show(lines, stream=None):
    for name, value in lines:
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up budget of the inductive ring, equations (4) to (7)")
    parser.add_argument("sweep", help="DC sweep file of one device")
    parser.add_argument("--stages", type=int, default=4)
    loss = parser.add_mutually_exclusive_group(required=True)
    loss.add_argument("--f0-mhz", type=float, help="ring frequency, which sets C_T and G_P")
    loss.add_argument("--gp-ms", type=float, help="inductor loss conductance")
    parser.add_argument("--source-mv", type=float, help="open-circuit source, with the three drops below")
    parser.add_argument("--source-drop-mv", type=float)
    parser.add_argument("--inductor-drop-mv", type=float)
    parser.add_argument("--footer-drop-mv", type=float)
    arguments = parser.parse_args(argv)

    drops = [arguments.source_mv, arguments.source_drop_mv, arguments.inductor_drop_mv, arguments.footer_drop_mv]
    if any(value is not None for value in drops) and any(value is None for value in drops):
        parser.error("the headroom line needs --source-mv and all three drops")
    headroom = Headroom(*(value / 1e3 for value in drops)) if drops[0] is not None else None

    if arguments.f0_mhz is not None:
        if arguments.f0_mhz <= 0:
            parser.error("--f0-mhz must be positive")
        f0 = arguments.f0_mhz * 1e6
        gp = loss_conductance(tank_capacitance(f0))
    else:
        if arguments.gp_ms < 0:
            parser.error("--gp-ms must not be negative")
        f0, gp = None, arguments.gp_ms / 1e3

    try:
        show(figures(read_sweep(arguments.sweep), gp, arguments.stages, f0, headroom))
    except (SweepError, BudgetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
