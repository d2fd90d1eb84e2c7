#!/usr/bin/env python3
import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup  # noqa: E402
from circuit import BenchError, Setting, deck, printed, run, simulate  # noqa: E402
from sim import ngspice  # noqa: E402
from sweep import budget_figures  # noqa: E402

TRIALS = 4
FIRST_STEP = 0.008
RESOLUTION = 0.001
LOWEST, HIGHEST = 0.010, 0.300

# TRIAL WINDOWS
# At the threshold itself the noise-driven envelope grows as the square root of time, a factor of 1.48
# between the window centres, so a trial counts as sustained only when it grows faster than that.
STOP = 3e-6
EARLY = (1.0e-6, 1.5e-6)  # after the source step and its inductor transient have died out
LATE = (2.5e-6, 3.0e-6)
GROWTH = 1.5
SETTLED = 0.8
SWING = 0.030  # pp of a ring already at its limit cycle in both windows


@dataclass
class Trial:
    source: float
    early: float
    late: float
    swing: float

    @property
    def growth(self):
        return self.late / self.early

    @property
    def sustained(self):
        return self.growth >= GROWTH or (self.growth >= SETTLED and self.swing >= SWING)


def trial_deck(setting, source, noise, step):
    lines = [f"vsource s 0 pwl(0 0 10n {source:.6g})", "rsource s vin 5",
             "vdd vdd18 0 0", "vphi phi 0 0", "vphib phib 0 0", "cen en 0 20f", "cpg pg18 0 5f",
             ngspice.core_subcircuit(), "xcore vin 0 vaux en vdd18 pg18 phi phib wickstart_core",
             # trrandom repeats with the header's seed, which trnoise cannot.
             f"inoise 0 xcore.d13 dc 0 trrandom(2 {step:g} 0 {noise:g} 0)"]
    a, b = "xcore.d13", "xcore.d24"
    control = [f"save v({a}) v({b})", f"tran {step:g} {STOP:g}", f"let swing = v({a}) - v({b})",
               f"meas tran early_rms rms swing from={EARLY[0]:g} to={EARLY[1]:g}",
               f"meas tran late_rms rms swing from={LATE[0]:g} to={LATE[1]:g}",
               f"meas tran late_pp pp swing from={LATE[0]:g} to={LATE[1]:g}"]
    return deck(setting, f"start-up trial from {source * 1e3:.1f} mV", lines, control)


def trial(setting, source, noise, step, number):
    output, _ = simulate(setting, f"vddmin_trial{number}", trial_deck(setting, source, noise, step), minutes=3)
    values = printed(output, ["early_rms", "late_rms", "late_pp"])
    if values["early_rms"] <= 0:
        raise BenchError(f"trial {number} shows no signal in its early window, so the noise source is not acting")
    return Trial(source, values["early_rms"], values["late_rms"], values["late_pp"])


def search(setting, seed, noise, step):
    """Bracket the lowest sustaining source from the budget's figure, then halve the bracket."""
    trials, source, stride = [], seed, FIRST_STEP
    for number in range(1, TRIALS + 1):
        trials.append(trial(setting, source, noise, step, number))
        passing = [item.source for item in trials if item.sustained]
        failing = [item.source for item in trials if not item.sustained]
        if passing and failing:
            low, high = max(failing), min(passing)
            if high < low:
                raise BenchError(f"a trial sustains at {high * 1e3:.1f} mV below one that dies at {low * 1e3:.1f} mV")
            if high - low <= RESOLUTION:
                break
            source = round((low + high) / 2, 4)
        elif passing:
            source, stride = max(min(passing) - stride, LOWEST), 2 * stride
        else:
            source, stride = min(max(failing) + stride, HIGHEST), 2 * stride
        if any(abs(item.source - source) < 1e-6 for item in trials):
            break
    return trials


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lowest source that sustains the ring, against the start-up budget")
    parser.add_argument("--noise-ua", type=float, default=1.0, help="rms of the trrandom current at d1")
    parser.add_argument("--noise-step-ps", type=float, default=50.0)
    arguments = parser.parse_args(argv)
    noise, step = arguments.noise_ua * 1e-6, arguments.noise_step_ps * 1e-12

    setting = Setting.from_environment()
    setting.note_missing()
    figures = dict(budget_figures(setting))
    # Seed from the budget at the drawn bias with every load, which is the nearer estimate.
    seed = round(figures["drawn_budget_source_mv"]) / 1e3
    trials = search(setting, seed, noise, step)

    for number, item in enumerate(trials, 1):
        print(f"note: trial {number} from {item.source * 1e3:.1f} mV, rms {item.early * 1e3:.3f} then {item.late * 1e3:.3f} mV, "
              f"{'sustained' if item.sustained else 'dies'}")
    passing = [item.source for item in trials if item.sustained]
    failing = [item.source for item in trials if not item.sustained]
    if not passing or not failing:
        side = "sustains" if passing else "dies"
        raise BenchError(f"the ring {side} in all {len(trials)} trials from {min(i.source for i in trials) * 1e3:.1f} "
                         f"to {max(i.source for i in trials) * 1e3:.1f} mV, so no bracket was found")
    low, high = max(failing), min(passing)
    measured = (low + high) / 2

    budget = figures["drawn_budget_source_mv"]
    paper = figures["budget_source_mv"]
    startup.show([("measured_mv", measured * 1e3), ("bracket_mv", (high - low) * 1e3),
                  ("budget_mv", budget), ("gap_mv", measured * 1e3 - budget),
                  ("paper_budget_mv", paper), ("paper_gap_mv", measured * 1e3 - paper),
                  ("trials", len(trials)), ("noise_ua", arguments.noise_ua)])
    for number, item in enumerate(trials, 1):
        startup.show([(f"trial{number}_mv", item.source * 1e3), (f"trial{number}_growth", item.growth),
                      (f"trial{number}_sustained", int(item.sustained))])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    startup.show([("simulation_cpu_s", cpu.ru_utime + cpu.ru_stime)])
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
