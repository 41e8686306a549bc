import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|unable to (open|find)|undefined parameter|too (few|many) parameters|"
    r"is not a valid .* line|can't evaluate|\bmeas\w*\s.*\bfailed\b|out of interval",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name, outputs=()):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode there and return its log.

    Raises SimulationError on a non-zero exit, any error line in the log,
    or an output file of OUTPUTS that was not written.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    if found := ERROR.search(log):
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: {line}")
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{name}: ngspice wrote no {output}")
    return log


def read(path):
    """Columns of a wrdata file written with wr_vecnames set, by vector name.

    With wr_singlescale the scale appears once; otherwise each vector has its own
    copy of the scale. A name may repeat only on equal columns.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or any(re.fullmatch(r"[-+0-9.eE]+", name) for name in names):
        raise SimulationError(f"{path} has no vector names in its first line")
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from error
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise SimulationError(f"{path} has {values.shape[1]} columns and {len(names)} names, in {values.shape[0]} rows")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds values that are not finite")

    columns = {}
    for name, column in zip(names, values.T):
        if name in columns and not np.array_equal(columns[name], column):
            raise SimulationError(f"{path} holds two different columns named {name}")
        columns[name] = column
    return columns


def analysis_time(log):
    """Total analysis time in seconds that ngspice's rusage wrote into LOG."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the log holds {len(found)} analysis times, one expected")
    return float(found[0])
