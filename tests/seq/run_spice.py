#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

VDD = 1.8
PERIOD_NS = 20.0
DONE_EDGE_NS = 105.0 + 41 * PERIOD_NS  # 42nd rising edge after the reset release

# figure: (low, high)
LIMITS = {
    "reset_outputs_mv": (None, 100),
    "t_done_ns": (DONE_EDGE_NS, DONE_EDGE_NS + 2),
    "phi_first_ns": (DONE_EDGE_NS + 1.5 * PERIOD_NS, DONE_EDGE_NS + 1.5 * PERIOD_NS + 2),
    "phi_period_ns": (2 * PERIOD_NS - 0.05, 2 * PERIOD_NS + 0.05),
    "gap_min_ns": (0.45 * PERIOD_NS, None),
    "overlap_mv": (None, 50),
    "phi_idle_ns": (None, 2 * PERIOD_NS + 5),
    "phib_idle_ns": (None, 2 * PERIOD_NS + 5),
    "idle_done_mv": (None, 100),
    "idle_phi_mv": (None, 100),
    "idle_phib_mv": (None, 100),
}

# ngspice reports a failed operating point and carries on from a transient one.
BAD_LOG = re.compile(r"gmin stepping failed|source stepping failed|transient op|timestep too small"
                     r"|error|measure .* failed|no such vector", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TRAN_TIME = re.compile(r"^Transient analysis time = (\S+)")


# node voltages of the first initial transient solution
def initial_nodes(log):
    nodes = {}
    inside = False
    for line in log.splitlines():
        if line.startswith("Initial Transient Solution"):
            if nodes:
                break
            inside = True
            continue
        if inside:
            words = line.split()
            if len(words) == 2 and "#branch" not in words[0]:
                try:
                    nodes[words[0]] = float(words[1])
                except ValueError:
                    pass
            elif nodes and not words:
                break
    return nodes


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer's transistor deck and check its figures.")
    parser.add_argument("deck")
    parser.add_argument("--build", default="build/seq")
    args = parser.parse_args()

    os.makedirs(args.build, exist_ok=True)
    name = os.path.splitext(os.path.basename(args.deck))[0]
    deck = os.path.join(args.build, name + ".sp")
    log_path = os.path.join(args.build, name + ".log")
    with open(args.deck) as source, open(deck, "w") as out:
        out.write(os.path.expandvars(source.read()))

    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(log_path, "w") as out:
        out.write(log)

    passed = 0
    failed = 0

    def check(condition, what):
        nonlocal passed, failed
        if condition:
            passed += 1
        else:
            failed += 1
            print(f"FAIL: {what}")

    # RUN
    check(result.returncode == 0, f"ngspice exits with code {result.returncode}")
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    check(not bad, "log has no failed operating point or error: " + "; ".join(bad[:3]))

    # POWER-UP STATE
    nodes = initial_nodes(log)
    check(len(nodes) > 20, f"initial solution lists {len(nodes)} nodes")
    between = [node for node, volts in nodes.items() if 0.1 * VDD < volts < 0.9 * VDD]
    check(not between, "every node starts at a rail: " + ", ".join(between))

    # FIGURES
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for figure, (low, high) in LIMITS.items():
        value = figures.get(figure)
        if value is None:
            check(False, f"{figure} was not printed")
            continue
        print(f"{figure} = {value:.4g}")
        check((low is None or value >= low) and (high is None or value <= high),
              f"{figure} = {value:.4g} outside [{low}, {high}]")

    # CPU
    times = [float(match.group(1)) for match in map(TRAN_TIME.match, log.splitlines()) if match]
    check(len(times) == 2, f"{len(times)} transient runs reported")
    if len(times) == 2:
        print(f"tran_cpu_s = {times[0]:.3g}")
        print(f"idle_tran_cpu_s = {times[1] - times[0]:.3g}")

    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
