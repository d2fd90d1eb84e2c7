import math
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid .* line|^undefined parameter|unable to open|too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|\bfailed!|checkvalid|not available",
                   re.I | re.M)
# A failed operating point silently continues as a transient one, which leaves latches anywhere.
TRANSIENT_OP = re.compile(r"transient op finished", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    pass


def run(path, minutes, temp_c=None, transient_op=False):
    """Run one deck in batch mode next to its log; return the output and the analysis temperature."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT,
                                  cwd=path.parent, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path.name} ran past {minutes:g} minutes; see {log}") from None
    output = log.read_text(errors="replace")
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path.name}; see {log}")
    return output, check(output, path.name, log, temp_c, transient_op)


def check(output, name, log, temp_c=None, transient_op=False):
    """Refuse an output with an error line, no analysis or an analysis at the wrong temperature."""
    found = ERROR.search(output) or (None if transient_op else TRANSIENT_OP.search(output))
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
        raise SimulationError(f"ngspice on {name}: {line.strip()}; see {log}")
    temperatures = {float(value) for value in TEMPERATURE.findall(output)}
    if not temperatures:
        raise SimulationError(f"{name} ran no analysis; see {log}")
    if temp_c is not None and any(abs(value - temp_c) > 0.01 for value in temperatures):
        raise SimulationError(f"{name} ran at {sorted(temperatures)} C, not the corner's {temp_c:g} C")
    return min(temperatures)


def printed(text, names):
    """Last value of each 'name = number' line; every name must be there and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise SimulationError(f"no {name} was printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} reads '{found[-1]}', which is not a number") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"{name} is {values[name]}")
    return values


def subcircuit(text, name):
    """The block of subcircuit NAME in a netlist text, from its .subckt line to its .ends, or None."""
    found = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}\b.*?^[ \t]*\.ends\b[^\n]*", text)
    return found.group(0) if found else None


def core_subcircuit():
    """The analog core as the top level connects it; benches take its leaves from the signoff netlist."""
    path = Path(__file__).resolve().parent.parent / "spice" / "wickstart.spice"
    block = subcircuit(path.read_text(), "wickstart_core")
    if block is None:
        raise SimulationError(f"{path} has no subcircuit wickstart_core")
    return block
