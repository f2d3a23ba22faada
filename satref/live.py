"""Limits of the live state, read from the benches' own check."""

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

LIVE_STATE = Path(__file__).resolve().parent.parent / "benches" / "live_state.inc"

SETTING = re.compile(r"^\s*set\s+(\w+)\s*=\s*(.*?)\s*$")


@dataclass(frozen=True)
class LiveLimits:
    """The live-state limits in the units the check writes them in."""

    max_loop_mv: float
    min_gate_drop_v: float
    min_supply_ua: float
    max_supply_ua: float


class LimitError(ValueError):
    """A live-state limit is missing from the check or cannot be read."""


def limits(path=LIVE_STATE):
    """The four limits of the control-language check in path.

    Raises LimitError when a limit is missing, set twice, or not a finite
    number, and FileNotFoundError when path does not exist.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, so the live-state limits are unknown")

    names = [field.name for field in fields(LiveLimits)]
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = SETTING.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise LimitError(f"{path}:{number}: {name} is set a second time")
        try:
            value = float(text)
        except ValueError:
            raise LimitError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise LimitError(f"{path}:{number}: {name} = '{text}' is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise LimitError(f"{path} sets no " + ", ".join(missing))
    return LiveLimits(**found)
