"""ngspice runs of the model's block decks, from the corner that signoff sets up."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from readout import waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# ngspice runs single-threaded, and at most this many run at once. MODEL_PARALLEL
# lowers it on a machine that other jobs share.
PARALLEL = int(os.environ.get("MODEL_PARALLEL", "3"))

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|no convergence|"
                     r"singular matrix|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environ=os.environ):
    """The corner of this run, as signoff passes it to a command bench."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    corner = Corner(name=environ["SIGNOFF_CORNER"], vdd=float(environ["SIGNOFF_VDD"]),
                    temp=float(environ["SIGNOFF_TEMP"]), header=Path(environ["SIGNOFF_HEADER"]),
                    netlist=Path(environ["SIGNOFF_NETLIST"]), folder=Path(environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist, corner.folder):
        if not path.exists():
            raise SimulationError(f"{path} does not exist")
    return corner


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def compose(template, corner, params=None):
    """A run deck: the template's title, signoff's header and cells, then the template.

    Includes of files whose subcircuits the cells already define are dropped, as
    signoff drops a deck's own copies of the cells; the rest become absolute.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise SimulationError(f"{template}: the first line must be a title")
    cells = subcircuits(corner.netlist.read_text())
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    for name, value in (params or {}).items():
        deck.append(f".param {name}={value}")
    for line in lines[1:]:
        found = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if found:
            path = (template.parent / found.group(1).strip("'\"")).resolve()
            if not path.is_file():
                raise SimulationError(f"{template}: included file {path} is missing")
            if subcircuits(path.read_text()) & cells:
                continue
            line = f".include {path}"
        deck.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(deck) + "\n"


def run(name, text, folder):
    """Run one deck in folder/name; returns what it printed, or raises if the run failed.

    Messages go to their own file, because ngspice writes them unbuffered and they
    would land inside the deck's printed lines.
    """
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    with open(where / "run.log", "w") as log, open(where / "messages.log", "w") as messages:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=messages).returncode
    output = (where / "run.log").read_text()
    check(name, status, output + (where / "messages.log").read_text())
    return output


def check(name, status, output):
    """A run that exited with an error or logged one fails."""
    if status != 0:
        raise SimulationError(f"{name}: ngspice exited with {status}")
    bad = FAILURE.search(output)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0).strip()}' in its log")


def run_all(jobs, folder):
    """Run {name: deck text} with at most PARALLEL at once; every failure is reported."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run, name, text, folder) for name, text in jobs.items()}
    logs, failures = {}, []
    for name, future in futures.items():
        try:
            logs[name] = future.result()
        except (SimulationError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    return logs


def printed(log, name):
    """The one value a deck printed as 'name = number'."""
    try:
        return waves.printed(log, name)
    except waves.WaveError as error:
        raise SimulationError(str(error)) from None
