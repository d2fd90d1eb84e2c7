#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

WIDTH_LIMIT = 100.0  # the nvt model bins end at W = 101 um
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([kKmMuUnNpPfF]?)", text)
    if not match:
        raise MergeError(f"'{text}' is no number")
    scale = {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2).lower()]
    return float(match.group(1)) * scale


# FINGERS
def finger(words):
    """A transistor line as (name, d, g, s, b, model, parameters)."""
    if len(words) < 6 or not MOS.fullmatch(words[5]):
        raise MergeError(f"'{' '.join(words)}' is no four-terminal transistor")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unread word '{word}' in '{' '.join(words)}'")
        key, value = word.split("=", 1)
        parameters[key.lower()] = number(value)
    missing = {"w", "l", "ad", "as", "pd", "ps"} - parameters.keys()
    if missing or parameters.get("m", 1) != 1 or parameters.get("nf", 1) != 1:
        raise MergeError(f"'{' '.join(words)}' is not one finger with its junctions ({', '.join(sorted(missing)) or 'm or nf'})")
    return words[0], *words[1:5], words[5], parameters


def merge(fingers, width_limit=WIDTH_LIMIT):
    """Parallel fingers of equal L and width into devices of at most width_limit, junctions summed."""
    groups = {}
    for name, drain, gate, source, body, model, parameters in fingers:
        key = (model, gate, body, frozenset((drain, source)), round(parameters["l"], 4), round(parameters["w"], 4))
        group = groups.setdefault(key, {"drain": drain, "source": source, "fingers": []})
        if drain != group["drain"]:
            # the extractor names a finger's channel ends in either order; its areas follow its terminals
            parameters = parameters | {"ad": parameters["as"], "as": parameters["ad"], "pd": parameters["ps"], "ps": parameters["pd"]}
        group["fingers"].append(parameters)
    devices = []
    for (model, gate, body, _, length, width), group in groups.items():
        per_device = max(1, int(width_limit // width + 1e-9))
        members = group["fingers"]
        for start in range(0, len(members), per_device):
            chunk = members[start:start + per_device]
            total = {key: sum(member[key] for member in chunk) for key in ("w", "ad", "as", "pd", "ps")}
            devices.append((group["drain"], gate, group["source"], body, model, length, len(chunk), total))
    return devices


def device_line(index, device):
    drain, gate, source, body, model, length, count, total = device
    return (f"XM{index} {drain} {gate} {source} {body} {model} w={total['w']:.6g} l={length:.6g} nf={count} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")


# NETLIST
def merge_netlist(text, cell, width_limit=WIDTH_LIMIT):
    lines = logical_lines(text)
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(header) != 1:
        raise MergeError(f"{len(header)} subcircuits in the extraction, one expected")
    start = header[0]
    ends = [index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends")]
    if not ends:
        raise MergeError("the subcircuit has no .ends")
    words = lines[start].split()
    body = lines[start + 1:ends[0]]
    fingers, others = [], []
    for line in body:
        parts = line.split()
        if parts and parts[0][0] in "xX" and len(parts) > 5 and MOS.fullmatch(parts[5]):
            fingers.append(finger(parts))
        elif parts:
            others.append(line)
    if not fingers:
        raise MergeError("the extraction holds no transistor")
    devices = merge(fingers, width_limit)
    out = [f"* {cell}, extracted by Magic, parallel fingers merged by layout/merge_fingers.py",
           " ".join([".subckt", cell, *words[2:]])]
    out += [device_line(index, device) for index, device in enumerate(devices)]
    out += others + [f".ends {cell}"]
    return "\n".join(out) + "\n", len(fingers), len(devices)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of a flat Magic extraction")
    parser.add_argument("extraction", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        if not options.extraction.is_file():
            raise MergeError(f"{options.extraction} is missing")
        text, fingers, devices = merge_netlist(options.extraction.read_text(), options.cell)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"merge_fingers: {options.cell}: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
