import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ngspice  # noqa: E402

SOURCE_RESISTANCE = 5
OPTIONAL_BLOCKS = ("footer", "dickson6", "caux")


class BenchError(ngspice.SimulationError):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp_c: float | None
    blocks: tuple

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set, so this must run as a signoff command bench")
        folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)
        temp = os.environ.get("SIGNOFF_TEMP")
        return cls(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"),
                   float(temp) if temp else None, cells(netlist))

    @property
    def missing(self):
        return [block for block in OPTIONAL_BLOCKS if block not in self.blocks]

    def note_missing(self):
        if self.missing:
            print(f"note: {', '.join(self.missing)} not in the netlist, so the ring runs without them")


def cells(netlist):
    found = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    for line in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', netlist.read_text()):
        path = (netlist.parent / line).resolve()
        if path.is_file():
            found |= {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
    for block in ("ring4", "ind100n"):
        if block not in found:
            raise BenchError(f"{netlist} has no subcircuit {block}")
    return tuple(sorted(found))


# RING AROUND ITS OPERATING POINT

def ring(setting, source):
    """Source behind 5 ohm, four stage inductors, ring4 and whichever of footer, pump and rail exist."""
    pump = "dickson6" in setting.blocks
    # The pump has one port a phase, so the in-phase drains are joined as phia and phib.
    drains = ("phia", "phib", "phia", "phib") if pump else ("d1", "d2", "d3", "d4")
    src = "src" if "footer" in setting.blocks else "0"
    lines = [source, f"rsource s vin {SOURCE_RESISTANCE}"]
    lines += [f"xl{k} vin {drain} ind100n" for k, drain in enumerate(drains, 1)]
    lines.append(f"xring {' '.join(drains)} {src} 0 ring4")
    if "footer" in setting.blocks:
        lines.append("xfooter src vin 0 footer")
    if pump:
        lines.append("xpump vin vin phia phib vaux 0 dickson6")
        if "caux" in setting.blocks:
            lines.append("xcaux vaux 0 caux")
    return lines, drains, src


def deck(setting, title, body, control):
    return "\n".join([f"* {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"', *body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def simulate(setting, name, text, minutes=10):
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    try:
        return ngspice.run(path, minutes, setting.temp_c)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def printed(output, names):
    """Values of ngspice print lines, 'name = number', that must all be there."""
    try:
        return ngspice.printed(output, names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def run(main):
    try:
        return main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
