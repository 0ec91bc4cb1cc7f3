import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z][\w.\-]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/spice/(\w+)\.spice\s*$", re.I)
ROOT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)

# Messages after which a run's figures cannot be trusted, even when ngspice exits with 0.
FAILURES = (
    "simulation(s) aborted",
    "Transient op started",
    "Timestep too small",
    "no such vector",
    "no such variable",
    "Can't evaluate",
    "equals what?",
    "Error:",
)


class SimulationError(RuntimeError):
    pass


# FIGURES
def read_figures(text, names, source="log"):
    """Returns the named figures printed as 'name = number'; a missing or garbled one raises SimulationError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SimulationError(f"{source} has no value for {shown}")
    values = {}
    for name in names:
        text_value = found[name]
        if not NUMBER.match(text_value):
            raise SimulationError(f"{source} gives {name} = {text_value!r}, which is not a number")
        values[name] = float(text_value)
    return values


# DECKS
def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections of MOS and resistor models and a fixed seed."""
    lines = []
    swapped = 0
    for line in header_text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == ".lib" and re.search(r"corner(MOSlv|MOShv|RES)\.lib$", parts[1]):
            if not parts[2].endswith("_mismatch"):
                line = f"{parts[0]} {parts[1]} {parts[2]}_mismatch"
            swapped += 1
        elif parts and parts[0].lower() == ".option" and any(part.startswith("seed=") for part in parts):
            line = " ".join(f"seed={seed}" if part.startswith("seed=") else part for part in parts)
        lines.append(line)
    if swapped < 2:
        raise SimulationError("the header names no MOS or resistor library section to swap for its mismatch section")
    if not any(line.lower().startswith(".option") and f"seed={seed}" in line for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_body(path, cells, root=ROOT):
    """A project deck without its title, model libraries, supply parameter and listed cells, with $ROOT
    includes expanded in place, as signoff prepares a deck."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(_expand(lines[1:], cells, root)) + "\n"


def _expand(lines, cells, root):
    body = []
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".lib ") or re.match(r"^\.param\s+vdd\s*=\s*[\d.]+\s*$", lowered):
            continue
        cell = CELL_INCLUDE.match(stripped)
        if cell and cell.group(1) in cells:
            continue
        include = ROOT_INCLUDE.match(stripped)
        if include:
            body += _expand((root / include.group(1)).read_text().splitlines(), cells, root)
            continue
        if lowered == ".end":
            continue
        body.append(line.replace("$ROOT", str(root)))
    return body


def assemble(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}.end\n"


# RUNS
def run_deck(folder, text):
    """Runs one deck with ngspice on one thread in its own folder and returns its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {folder / 'run.sp'}; see {folder / 'run.log'}")
    for message in FAILURES:
        if message in log:
            raise SimulationError(f"{folder / 'run.log'} reports '{message}'")
    return log
