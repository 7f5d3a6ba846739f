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


def _spiceinit():
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"
