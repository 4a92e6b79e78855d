"""ngspice runs for the model bench and sweeps."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bilowa_measure import OutputError, read_values

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("detector", "stage", "slicer")

_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such command|"
    r"unable to open|unable to find definition|unknown parameter|undefined parameter|"
    r"\bmeas\w*\s.*failed|singular matrix.*(abort|failed)",
    re.I,
)


def errors(text):
    """The lines of a log that void a run."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck, folder, minutes=20):
    """Run a deck in folder, return its values; raise OutputError on any failure."""
    folder = Path(folder)
    name = Path(deck).stem
    log = folder / f"{name}.log"
    print(f"model: ngspice {name}", flush=True)

    # Hold ngspice to one thread where signoff has not set up its start-up file
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
        environment["OMP_NUM_THREADS"] = "1"

    try:
        done = subprocess.run(
            ["ngspice", "-b", Path(deck).name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=minutes * 60,
        )
    except subprocess.TimeoutExpired:
        raise OutputError(f"{name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    found = errors(done.stdout + done.stderr)
    if done.returncode or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise OutputError(f"{name}: ngspice failed: {detail}, see {log}")
    return read_values(log)


def place(deck, folder):
    """Copy a deck into the run folder."""
    target = Path(folder) / Path(deck).name
    shutil.copyfile(ROOT / deck, target)
    return target


def place_osdi(folder, build=ROOT / "build" / "model"):
    """Copy the compiled model into the run folder, failing if it was never built."""
    for name in OSDI:
        source = Path(build) / f"{name}.osdi"
        if not source.is_file():
            raise OutputError(f"{source} is missing, run make model")
        shutil.copyfile(source, Path(folder) / source.name)
