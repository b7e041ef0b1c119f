"""Reading what a make target left beside its runs: design commit, wall time, exit status and log."""

import re
from pathlib import Path


class RecordError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text().strip()
    except OSError:
        raise RecordError(f"{path} is missing ({what})") from None


def run_record(folder):
    """Design, seconds, sim status and sim log of a run folder written by the Makefile."""
    folder = Path(folder)
    design = read_text(folder / "design.txt", "the design commit")
    if not design:
        raise RecordError(f"{folder / 'design.txt'} does not name the design's commit")
    try:
        seconds = int(read_text(folder / "ended.txt", "the end time")) - int(read_text(folder / "started.txt", "the start time"))
        status = int(read_text(folder / "status.txt", "the sim's exit status"))
    except ValueError:
        raise RecordError(f"{folder}: a time or status is not a whole number") from None
    return {"design": design, "seconds": seconds, "status": status, "log": read_text(folder / "sim.log", "the sim's log")}


def duration(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def printed(text, name):
    """The number printed as 'name = number' in a bench's log, or None."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None
