"""ngspice decks that a command bench writes into its signoff folder and runs."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"failed to load|cannot open|no such (vector|command)|is not available")


class SimulationError(RuntimeError):
    pass


def inline(path):
    # ngspice does not expand $ROOT, so the project's files are written into the deck
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include (\S+)\s*$", lambda match: inline(Path(match[1])), text)


def write(text, path):
    """Write a deck below its title line with the run's header, netlist and standard cells."""
    standard_cells = Path(os.environ["PDK_ROOT"],
                          "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], standard_cells]
    title, body = text.split("\n", 1)
    lines = "".join(f".include {include}\n" for include in includes)
    Path(path).write_text(f"{title}\n{lines}{body}")


def run(path):
    """Run a deck in its own folder, log beside it, and raise on any sign of failure."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                              stderr=subprocess.STDOUT)
    failure = FAILURE.search(log.read_text())
    if done.returncode or failure:
        reason = failure[0] if failure else f"exit code {done.returncode}"
        raise SimulationError(f"{path.name} failed ({reason}), see {log}")
