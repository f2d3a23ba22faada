"""Batch ngspice runner and parser for printed figures."""

import math
import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, reported an error, or left out a figure."""


class FigureError(SimulationError):
    """A requested figure is missing or not a finite number."""


# ngspice keeps going after many of these and still exits with status 0,
# so the log is searched for them.
_ERROR_PATTERNS = [
    re.compile(r"\b(Error|ERROR)\b"),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Simulation interrupted"),
]

_FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def find_errors(text):
    """Return the lines of ngspice output that report an error."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in _ERROR_PATTERNS)]


def _parse(token):
    if _NUMBER.fullmatch(token) or _NOT_FINITE.fullmatch(token):
        return float(token)
    raise ValueError(token)


def read_figures(text, names=None):
    """Return figures printed as ``name = number`` lines, keyed by name.

    Names are matched without regard to case, because ngspice prints vector
    names in lower case. Only the first token after the equals sign is read,
    so ``.meas`` lines with a trailing ``at=`` also parse. If a name is
    printed more than once, the last line counts.

    With names given, exactly those figures are returned, keyed as the caller
    spelled them, and FigureError is raised if one is missing, not a number
    or not finite. Without names, every line that parses to a finite number
    is returned under its lower-case name.
    """
    tokens = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match:
            tokens[match.group(1).lower()] = match.group(2)

    if names is None:
        figures = {}
        for name, token in tokens.items():
            try:
                value = _parse(token)
            except ValueError:
                continue
            if math.isfinite(value):
                figures[name] = value
        return figures

    if isinstance(names, str):
        names = [names]
    figures = {}
    for name in names:
        token = tokens.get(name.lower())
        if token is None:
            raise FigureError(f"figure '{name}' is missing from the ngspice output")
        try:
            value = _parse(token)
        except ValueError:
            raise FigureError(f"figure '{name}' is not a number: '{token}'") from None
        if not math.isfinite(value):
            raise FigureError(f"figure '{name}' is not finite: {token}")
        figures[name] = value
    return figures


class GaveUp(SimulationError):
    """ngspice was stopped once its notes showed a pattern too often."""


def _follow(process, err, give_up):
    """Copy standard error to err; stop the process at the count'th note matching give_up's pattern."""
    seen = 0
    for line in process.stderr:
        err.write(line)
        if give_up and give_up[0].search(line):
            seen += 1
            if seen >= give_up[1]:
                process.kill()
                process.wait()
                return line.strip()
    process.wait()
    return None


def run(deck_text, folder, name, figures=None, env=None, program="ngspice", give_up=None):
    """Run a deck in batch mode and return its printed figures.

    The deck is written to ``folder/name.cir`` and ngspice runs in folder
    with the caller's environment (SPICE_USERINIT_DIR selects the PDK's
    .spiceinit), plus any entries of env. Standard output goes to
    ``folder/name.log`` and standard error to ``folder/name.err``. There is no time limit, so a deck that must stop
    needs its own limits (for example a step count).

    give_up, a compiled pattern and a count, stops ngspice at the count'th
    note on standard error that matches the pattern, and raises GaveUp.

    Returns read_figures of the log for the requested figures, or every
    figure found when figures is None. Raises SimulationError when ngspice
    cannot be started, exits non-zero or logs an error line, and FigureError
    when a requested figure is missing or not a finite number.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)

    environment = dict(os.environ)
    if env:
        environment.update(env)

    # Figures come from standard output alone, because ngspice writes its
    # notes to standard error and the two can interleave inside one line.
    err_path = folder / f"{name}.err"
    try:
        with open(log_path, "w") as log, open(err_path, "w") as err:
            process = subprocess.Popen([program, "-b", deck_path.name], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.PIPE,
                                       text=True, errors="replace")
            stopped = _follow(process, err, give_up)
    except FileNotFoundError:
        raise SimulationError(f"cannot start '{program}'; is ngspice on the PATH?") from None
    if stopped is not None:
        raise GaveUp(f"stopped {deck_path} at note {give_up[1]} of '{stopped}'; see {err_path}")
    text = log_path.read_text(errors="replace")

    errors = find_errors(text) + find_errors(err_path.read_text(errors="replace"))
    if process.returncode != 0:
        detail = "; ".join(errors[:5]) or "no error line in the log"
        raise SimulationError(f"ngspice exited with status {process.returncode} on {deck_path} ({detail}); see {log_path}")
    if errors:
        shown = "\n  ".join(errors[:5])
        more = f"\n  ... {len(errors) - 5} more" if len(errors) > 5 else ""
        raise SimulationError(f"ngspice reported errors on {deck_path}, see {log_path}:\n  {shown}{more}")

    try:
        return read_figures(text, figures)
    except FigureError as failure:
        raise FigureError(f"{failure} (deck {deck_path}, log {log_path})") from None
