"""Running ngspice decks from the benches and reading what they write."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|undefined parameter", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or a measurement that the bench needs is missing."""


def header():
    """Model and corner lines for this run: signoff's header when it runs us, else the typical corner."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return f'.include "{path}"\n'
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    parts = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in parts.items()]
    lines += [".temp 27", ".param vdd=1.2", ".param vddhv=2.5"]
    return "\n".join(lines) + "\n"


def netlist():
    """The cells under test (signoff's netlist when it runs us, else every leaf cell in spice/) and the kit's standard cells."""
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        lines = [f'.include "{path}"']
    else:
        root = Path(__file__).resolve().parent.parent
        lines = [f'.include "{cell}"' for cell in sorted((root / "spice").glob("*.spice")) if cell.stem != "tileclock"]
    # A cell that signoff already gave keeps its first definition; ngspice ignores the second.
    lines.append(f'.include "{stdcells}"')
    return "\n".join(lines) + "\n"


def run(body, folder, name, title=None):
    """Write header, netlist and body as FOLDER/NAME.sp, run it in batch mode and return the log.

    Raises SimulationError on any ngspice error or a non-zero exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title or name}\n{header()}{netlist()}{body}\n.end\n")
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(_spiceinit())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    # Line-buffered, so that ngspice's messages stay in order with the lines the deck echoes.
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    done = subprocess.run(command, cwd=folder, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = [line for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: ngspice failed: {(found or [f'exit code {done.returncode}'])[0].strip()}")
    return log


def values(log, needed=()):
    """{name: last value} of the 'name = number' lines of a log; a missing needed name raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
    failed = {name.lower() for name in FAILED_MEASURE.findall(log)}
    missing = [name for name in needed if name.lower() not in found or name.lower() in failed]
    if missing:
        raise SimulationError(f"measures missing or failed: {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors into {name: array}, with 'time' from the first."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(columns)})
    return table


def read_points(path, times):
    """{node: volts} at each of TIMES (s) in an ASCII raw file of a transient, which must hold a
    point at each and end at the last.

    Node names are as in the deck (hierarchical, lower case); branch currents and the nodes
    inside a device model are left out."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
        count = int(next(line for line in lines[:first] if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines[:first] if line.startswith("No. Points:")).split(":")[1])
    except (StopIteration, ValueError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None

    names = []
    for line in lines[first:values_at]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise SimulationError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append((words[1], words[2]))
    if len(names) != count or not names or names[0][0] != "time":
        raise SimulationError(f"{path}: {len(names)} of {count} variables, time first expected")

    words = " ".join(lines[values_at + 1:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise SimulationError(f"{path}: {len(words)} words for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path}: the points are not numbered in order")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    table = table[:, 1:]
    if abs(table[-1, 0] - times[-1]) > 1e-13:
        raise SimulationError(f"{path}: the last point is at {table[-1, 0]:.6e} s, not {times[-1]:.6e} s")

    nodes = []
    for index, (name, kind) in enumerate(names):
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        if kind == "voltage" and node:
            nodes.append((node[1].lower(), index))
    if not nodes:
        raise SimulationError(f"{path} holds no node voltage")
    found = []
    for time in times:
        row = int(np.argmin(abs(table[:, 0] - time)))
        if abs(table[row, 0] - time) > 1e-13:
            raise SimulationError(f"{path} holds no point at {time:.6e} s")
        found.append({node: float(table[row, index]) for node, index in nodes})
    return found


def _spiceinit():
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"
