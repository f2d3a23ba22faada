"""Crossing and yield tables of the docs, written from the values.csv of `make crossings` and `make yield`."""

import argparse
import csv
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy import stats

from satref.bench import CODES, DESIGN_CODE

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]

CROSSINGS_CONFIG = ROOT / "benches" / "crossings.toml"
CROSSINGS_VALUES = ROOT / "build" / "crossings" / "spec" / "values.csv"
CROSSINGS_TABLE = ROOT / "doc" / "crossings_table.rst"

YIELD_CONFIG = ROOT / "benches" / "yield.toml"
YIELD_RUNS = ROOT / "build" / "yield"
YIELD_TABLE = ROOT / "doc" / "yield_table.rst"
YIELD_CORNERS = ["tt", "slow", "fast", "slow_hot"]
STARTUP_CORNER = "slow_hot"

# conditions each run of `make yield` passes with --at
RANGE_CONDITIONS = {"vdd": 1.1, "temp": 27.0}
START_CONDITIONS = [{"vdd": 1.1, "temp": temp} for temp in (-20.0, 85.0)]

# outputs at the range's ends, all from the range run
ENDS = [("yield_vout_110_m20", 1.1, -20.0), ("yield_vout_110_85", 1.1, 85.0),
        ("yield_vout_132_m20", 1.32, -20.0), ("yield_vout_132_85", 1.32, 85.0)]
RANGE_ROWS = ["yield_code", "yield_vtrim", "yield_vout", "yield_drift"] + [row for row, _, _ in ENDS]
START_TRIM_ROWS = ["yield_startup_code", "yield_startup_vtrim"]

# the specification's windows, in the units the benches print
TARGET_MV = 300.0
TRIMMED_WINDOW_MV = (297.0, 303.0)
DRIFT_BUDGET_MV = 1.5
START_WINDOW_PCT = 3.0
RAMP_WINDOW_PCT = 1.0
CONFIDENCE = 0.95

# Two prints of one quantity may differ by their rounding only. A part
# trimmed in two runs from the same seed must land on the same value.
SAME_MV = 0.01

WHERE = re.compile(r"(?P<corner>[A-Za-z][A-Za-z0-9_]*)"
                   r"(?P<conditions>(?: [A-Za-z][A-Za-z0-9_]*=[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)*)"
                   r"(?: sample (?P<sample>[1-9][0-9]*))?")


class RecordError(ValueError):
    """A value that a record needs is missing, repeated or unreadable."""


@dataclass(frozen=True)
class Key:
    """Where one value was simulated: corner, --at conditions and sample (None for nominal devices)."""

    corner: str
    conditions: tuple = ()
    sample: int | None = None


def conditions_key(conditions):
    return tuple(sorted((name, float(value)) for name, value in conditions.items()))


def parse_where(text):
    match = WHERE.fullmatch(text)
    if not match:
        raise RecordError(f"cannot read the place '{text}'")
    conditions = {}
    for pair in match["conditions"].split():
        name, value = pair.split("=")
        if name in conditions:
            raise RecordError(f"'{text}' sets {name} twice")
        conditions[name] = float(value)
    sample = int(match["sample"]) if match["sample"] else None
    return Key(match["corner"], conditions_key(conditions), sample)


def parse_value(text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"'{text}' is not a finite number")
    return value


class Values:
    """Every value of one values.csv, by row and place."""

    def __init__(self, path, rows, units):
        self.path = path
        self.rows = rows
        self.units = units

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path} is missing; its make target writes it")
        rows, units = {}, {}
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != COLUMNS:
            raise RecordError(f"{path}: the header is not {','.join(COLUMNS)}")
        for number, line in enumerate(lines[1:], start=2):
            place = f"{path}, line {number}"
            if len(line) != len(COLUMNS):
                raise RecordError(f"{place}: {len(line)} fields instead of {len(COLUMNS)}")
            row, where, value, unit, netlist = (field.strip() for field in line)
            if not row or not netlist:
                raise RecordError(f"{place}: the row or the netlist is empty")
            try:
                key = parse_where(where)
                number_value = parse_value(value)
            except RecordError as error:
                raise RecordError(f"{place}: {error}") from None
            if units.setdefault(row, unit) != unit:
                raise RecordError(f"{place}: row {row} is in {unit}, earlier lines in {units[row]}")
            values = rows.setdefault(row, {})
            if key in values:
                raise RecordError(f"{place}: row {row} has a second value at '{where}'")
            values[key] = number_value
        return cls(path, rows, units)

    def take(self, row, unit, keys):
        """Values of one row at these places, in their order."""
        if row not in self.rows:
            raise RecordError(f"{self.path}: row {row} has no value; a run that failed leaves its row out")
        if self.units[row] != unit:
            raise RecordError(f"{self.path}: row {row} is in '{self.units[row]}', expected '{unit}'")
        found = self.rows[row]
        missing = [key for key in keys if key not in found]
        if missing:
            raise RecordError(f"{self.path}: row {row} has no value at {len(missing)} places, first {describe(missing[0])}")
        return [found[key] for key in keys]

    def expect(self, rows, keys):
        """Each of these rows holds values at exactly these places, so no run is left out or added."""
        for row in rows:
            self.take(row, self.units.get(row, ""), keys)
            extra = set(self.rows[row]) - set(keys)
            if extra:
                first = min(extra, key=describe)
                raise RecordError(f"{self.path}: row {row} has {len(extra)} values the record did not ask for, "
                                  f"first {describe(first)}")


def describe(key):
    text = " ".join([key.corner] + [f"{name}={value:g}" for name, value in key.conditions])
    return text + (f" sample {key.sample}" if key.sample is not None else "")


def sample_keys(corner, conditions, samples):
    if samples < 2:
        raise RecordError(f"a mismatch record needs 2 or more samples, not {samples}")
    return [Key(corner, conditions_key(conditions), sample) for sample in range(1, samples + 1)]


# Statistics

@dataclass
class Summary:
    """Samples of one case: how many lie inside a window, the worst and the extremes."""

    count: int
    inside: int
    worst: float
    worst_sample: int
    lowest: float
    lowest_sample: int
    highest: float
    highest_sample: int


def summarize(values, low, high, reference=0.0):
    """Count values within [low, high]; the worst lies farthest from reference, the first of equals."""
    if not values:
        raise RecordError("no samples to summarize")
    numbered = list(enumerate(values, start=1))
    worst = max(numbered, key=lambda item: (abs(item[1] - reference), -item[0]))
    lowest = min(numbered, key=lambda item: (item[1], item[0]))
    highest = max(numbered, key=lambda item: (item[1], -item[0]))
    inside = sum(1 for _, value in numbered if low <= value <= high)
    return Summary(len(values), inside, worst[1], worst[0], lowest[1], lowest[0], highest[1], highest[0])


def largest(values):
    """Largest value and its sample number, the first of equals."""
    if not values:
        raise RecordError("no samples")
    sample, value = max(enumerate(values, start=1), key=lambda item: (item[1], -item[0]))
    return value, sample


def code_range(codes):
    if not codes:
        raise RecordError("no trim codes")
    for code in codes:
        if code != int(code) or not 0 <= code < CODES:
            raise RecordError(f"trim code {code:g} is not a whole number from 0 to {CODES - 1}")
    return int(min(codes)), int(max(codes))


def farthest(items, reference=0.0):
    """The item whose first field lies farthest from reference, the first of equals."""
    if not items:
        raise RecordError("no samples")
    return max(enumerate(items), key=lambda pair: (abs(pair[1][0] - reference), -pair[0]))[1]


def upper_bound(outside, count):
    """One-sided Clopper-Pearson upper bound on the fraction outside, at CONFIDENCE."""
    if count < 1 or not 0 <= outside <= count:
        raise RecordError(f"cannot bound {outside} outside of {count}")
    if outside == count:
        return 1.0

    # the p at which P[Binomial(count, p) <= outside] = 1 - CONFIDENCE
    return float(stats.beta.ppf(CONFIDENCE, outside + 1, count - outside))


def percent(fraction):
    value = fraction * 100
    digits = 2 if value < 1 else 1 if value < 10 else 0
    return f"{value:.{digits}f}"


def counted(inside, count):
    return f"{inside} of {count}"


# Configurations

def load_config(path):
    """A sign-off configuration with its includes merged, as lists of corners and cells."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "cell": [], "cells": []}
    if "include" in data:
        included = load_config(ROOT / data["include"])
        for name in merged:
            merged[name] += included[name]
    merged["corner"] += data.get("corner", [])
    merged["cell"] += data.get("cell", [])
    merged["cells"] += data.get("library", {}).get("cells", [])
    return merged


def corner_label(corner):
    parts = [corner["process"]]
    if "res" in corner:
        parts.append(f"{corner['res']} passives")
    return ", ".join(parts)


def corners_by_name(config):
    return {corner["name"]: corner for corner in config["corner"]}


def netlist_sentence(config):
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    schematic = [cell for cell in config["cells"] if cell not in drawn]
    if len(drawn) == 1:
        sentence = f"The {drawn[0]} is simulated from its extracted layout"
    else:
        sentence = f"The {words(drawn)} are simulated from their extracted layouts"
    if schematic:
        sentence += f", and {words(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}"
    return sentence + "."


def words(names):
    if not names:
        raise RecordError("no cells in the configuration")
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# RST

def rst_table(header, body):
    cells = [header] + body
    for line in cells:
        if len(line) != len(header):
            raise RecordError(f"table line {line} has {len(line)} cells instead of {len(header)}")
        if not str(line[0]).strip():
            raise RecordError("a table line begins with an empty cell")
    widths = [max(len(str(line[column])) for line in cells) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([border, text(header), border] + [text(line) for line in body] + [border])


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def generated_header(command, sources):
    text = f"Generated by scripts/records.py at the end of `{command}`, from {sources}. Edits here are lost when the target runs again."
    return ".. " + "\n   ".join(textwrap.wrap(text, 73, break_on_hyphens=False))


def paragraph(text):
    return textwrap.fill(text, 76, break_on_hyphens=False, break_long_words=False)


def signed(value, digits):
    return f"{value:+.{digits}f}"


# Crossings

CROSSING_FIGURES = [
    ("crossing_vout", "mV", "VREF (mV)", ".2f"),
    ("crossing_code", "", "Code", ".0f"),
    ("crossing_tc", "ppm/C", "TC (ppm/C)", ".1f"),
    ("crossing_line", "%/V", "Line (%/V)", ".2f"),
    ("crossing_psrr", "dB", "PSRR 10 kHz (dB)", ".1f"),
    ("crossing_settle", "us", "Settling (us)", ".1f"),
    ("crossing_pm_core", "deg", "PM core (deg)", ".1f"),
    ("crossing_pm_mirror", "deg", "PM mirror (deg)", ".1f"),
    ("crossing_gain_core_10k", "dB", "Core loop 10 kHz (dB)", ".1f"),
    ("crossing_gain_mirror", "dB", "Mirror loop (dB)", ".1f"),
    ("crossing_startup", "%", "Start-up error (%)", ".2f"),
    ("crossing_startup_release", "nA", "Start-up cell (nA)", ".2g"),
    ("crossing_vsd_mp1", "mV", "Vsd MP1 (mV)", ".0f"),
    ("crossing_vq_minus_va", "mV", "V(Q) - V(A) (mV)", ".1f"),
]
CROSSING_TABLES = [CROSSING_FIGURES[:6], CROSSING_FIGURES[6:]]


def crossings_text(values, config, command="make crossings"):
    corners = config["corner"]
    if not corners:
        raise RecordError("the crossing configuration has no corners")
    keys = [Key(corner["name"]) for corner in corners]
    values.expect([row for row, _, _, _ in CROSSING_FIGURES], keys)
    figures = {row: values.take(row, unit, keys) for row, unit, _, _ in CROSSING_FIGURES}
    code_range([figures["crossing_code"][index] for index in range(len(keys))])

    parts = [generated_header(command, shown(values.path)),
             paragraph(f"Generated by scripts/records.py from the values of ``{command}``, on nominal devices, "
                       f"every crossing at its own supply and temperature. {netlist_sentence(config)} "
                       "The start-up cell's figure is the larger of the injector and kick currents at the "
                       "end of the starts.")]
    for number, table in enumerate(CROSSING_TABLES):
        header = ["Crossing"] + (["Devices", "Supply", "Temp."] if number == 0 else [])
        header += [heading for _, _, heading, _ in table]
        body = []
        for index, corner in enumerate(corners):
            line = [corner["name"]]
            if number == 0:
                line += [corner_label(corner), f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
            line += [format(figures[row][index], style) for row, _, _, style in table]
            body.append(line)
        parts.append(rst_table(header, body))
    return "\n\n".join(parts) + "\n"


# Yield

@dataclass
class YieldRuns:
    range: Values
    startup: Values
    ramp: Values

    @classmethod
    def read(cls, folder):
        folder = Path(folder)
        return cls(*(Values.read(folder / name / "spec" / "values.csv") for name in ("range", "startup", "ramp_10ms")))


@dataclass(frozen=True)
class Part:
    """One part of the range run: its trim at 1.2 V and 27 C and its outputs after it, in mV."""

    number: int
    code: float
    vtrim: float
    vout: float
    ends: tuple

    def drifts(self):
        return [output - self.vtrim for output in self.ends]


def grid(corners, conditions_list, samples):
    return [key for corner in corners for conditions in conditions_list
            for key in sample_keys(corner, conditions, samples)]


def end_label(index):
    _, vdd, temp = ENDS[index]
    return f"{vdd:g} V, {temp:g} C"


def read_parts(values, corner, samples):
    keys = sample_keys(corner, RANGE_CONDITIONS, samples)
    codes = values.take("yield_code", "", keys)
    code_range(codes)
    trims = values.take("yield_vtrim", "mV", keys)
    outputs = values.take("yield_vout", "mV", keys)
    drifts = values.take("yield_drift", "mV", keys)
    ends = zip(*(values.take(row, "mV", keys) for row, _, _ in ENDS))

    parts = []
    for key, code, vtrim, vout, drift, outputs_at_ends in zip(keys, codes, trims, outputs, drifts, ends):
        if abs(vout - vtrim - drift) > SAME_MV:
            raise RecordError(f"{values.path}: {describe(key)} drifts {drift:.4f} mV from {vtrim:.4f} to "
                              f"{vout:.4f} mV, so one of its lines is garbled")
        parts.append(Part(key.sample, code, vtrim, vout, tuple(outputs_at_ends)))
    return parts


def range_parts(values, corners, samples):
    """Every part of every corner from the range run, in sample order."""
    values.expect(RANGE_ROWS, grid(corners, [RANGE_CONDITIONS], samples))
    return {corner: read_parts(values, corner, samples) for corner in corners}


def trimmed_lines(parts_by_corner):
    """One line a corner: the trimmed output at 1.1 V and 27 C against 297 to 303 mV."""
    lines = []
    for corner, parts in parts_by_corner.items():
        summary = summarize([part.vout for part in parts], *TRIMMED_WINDOW_MV, reference=TARGET_MV)
        low, high = code_range([part.code for part in parts])
        lines.append([corner, counted(summary.inside, summary.count),
                      percent(upper_bound(summary.count - summary.inside, summary.count)),
                      f"{summary.worst:.2f} ({summary.worst_sample})",
                      f"{summary.lowest:.2f} to {summary.highest:.2f}", f"{low} to {high}"])
    return lines


def range_lines(parts_by_corner):
    """One line a corner: parts inside 297 to 303 mV at all four ends, and their drift from the trim."""
    low, high = TRIMMED_WINDOW_MV
    lines = []
    for corner, parts in parts_by_corner.items():
        inside = sum(1 for part in parts if all(low <= output <= high for output in part.ends))
        steady = sum(1 for part in parts if all(abs(drift) <= DRIFT_BUDGET_MV for drift in part.drifts()))
        worst, worst_part, worst_end = farthest(
            [(output, part.number, end) for part in parts for end, output in enumerate(part.ends)], TARGET_MV)
        drift, drift_part = farthest([(drift, part.number) for part in parts for drift in part.drifts()])
        lines.append([corner, counted(inside, len(parts)), percent(upper_bound(len(parts) - inside, len(parts))),
                      f"{worst:.2f} ({worst_part})", end_label(worst_end),
                      f"{signed(drift, 2)} ({drift_part})", counted(steady, len(parts))])
    return lines


def start_lines(values, row, corner, samples, window, digits):
    """One line a temperature end: settled errors against a window in %, and the start-up cell at the end."""
    values.expect([row, row + "_release"], grid([corner], START_CONDITIONS, samples))
    lines = []
    for conditions in START_CONDITIONS:
        keys = sample_keys(corner, conditions, samples)
        errors = summarize(values.take(row, "%", keys), 0.0, window)
        release, release_sample = largest(values.take(row + "_release", "nA", keys))
        lines.append([corner, f"{conditions['vdd']:g} V", f"{conditions['temp']:g} C",
                      counted(errors.inside, errors.count),
                      percent(upper_bound(errors.count - errors.inside, errors.count)),
                      f"{errors.worst:.{digits}f} ({errors.worst_sample})",
                      f"{release:.3g} ({release_sample})"])
    return lines


# Same parts in two runs

def range_trims(parts):
    return {part.number: [("the range run", part.code, part.vtrim)] for part in parts}


def start_trims(values, corner, samples):
    """Code and trimmed output of each part, from its starts at both temperature ends."""
    values.expect(START_TRIM_ROWS, grid([corner], START_CONDITIONS, samples))
    trims = {}
    for conditions in START_CONDITIONS:
        keys = sample_keys(corner, conditions, samples)
        codes = values.take("yield_startup_code", "", keys)
        outputs = values.take("yield_startup_vtrim", "mV", keys)
        for key, code, vtrim in zip(keys, codes, outputs):
            trims.setdefault(key.sample, []).append((f"the start at {conditions['temp']:g} C", code, vtrim))
    return trims


def same_parts(corner, *runs):
    """Every run that gives a part must find the same code and trimmed output, as the seed draws the part."""
    merged = {}
    for trims in runs:
        for number, found in trims.items():
            merged.setdefault(number, []).extend(found)
    for number, found in sorted(merged.items()):
        (first, code, vtrim), *others = found
        for other, other_code, other_vtrim in others:
            if other_code != code or abs(other_vtrim - vtrim) > SAME_MV:
                raise RecordError(f"{corner} part {number}: code {code:g} at {vtrim:.4f} mV in {first} and "
                                  f"{other_code:g} at {other_vtrim:.4f} mV in {other}, so the runs did not "
                                  "draw the same part")


# Yield table

def yield_text(runs, config, range_samples, start_samples, ramp_samples, command="make yield", corners=YIELD_CORNERS):
    known = corners_by_name(config)
    unknown = [corner for corner in corners + [STARTUP_CORNER] if corner not in known]
    if unknown:
        raise RecordError(f"corners {', '.join(unknown)} are not in the yield configuration")

    parts = range_parts(runs.range, corners, range_samples)
    trimmed = trimmed_lines(parts)
    ranged = range_lines(parts)
    started = start_lines(runs.startup, "yield_startup", STARTUP_CORNER, start_samples, START_WINDOW_PCT, 3)
    ramped = start_lines(runs.ramp, "yield_ramp", STARTUP_CORNER, ramp_samples, RAMP_WINDOW_PCT, 4)
    same_parts(STARTUP_CORNER, range_trims(parts.get(STARTUP_CORNER, [])),
               start_trims(runs.startup, STARTUP_CORNER, start_samples))

    sources = ", ".join(shown(run.path) for run in (runs.range, runs.startup, runs.ramp))
    named = [f"{name} ({corner_label(known[name]).replace(', ', ' with ')})" for name in corners]
    low, high = TRIMMED_WINDOW_MV
    window = f"{low:g} to {high:g} mV"
    bound = f"Outside, {CONFIDENCE:.0%} bound (%)"
    supplies = " and ".join(f"{vdd:g}" for vdd in dict.fromkeys(vdd for _, vdd, _ in ENDS))
    temperatures = " and ".join(f"{temp:g}" for temp in dict.fromkeys(temp for _, _, temp in ENDS))
    starts = ["Corner", "Supply", "Temp.", "Within {:g}%", bound, "Worst error (%)", "Start-up cell at end (nA)"]
    text = [
        generated_header(command, sources),
        paragraph(f"Generated by scripts/records.py from the values of ``{command}``, with fixed seeds: "
                  f"{range_samples} parts a corner, each trimmed once at 1.2 V and 27 C and then simulated at "
                  f"1.1 V and 27 C and at the four ends of the range, and {start_samples} starts and "
                  f"{ramp_samples} ramps of the {STARTUP_CORNER} parts at each temperature end. The corners are "
                  f"{words(named)}. {netlist_sentence(config)} Part numbers are in parentheses. Beside each "
                  f"count stands the {CONFIDENCE:.0%} one-sided upper bound on the fraction outside "
                  "(Clopper-Pearson). With no part outside of 300 the bound is 0.99%."),

        paragraph(f"At 1.1 V and 27 C each part is counted inside {window}. The worst part lies farthest "
                  f"from {TARGET_MV:g} mV."),
        rst_table(["Corner", f"Inside {window}", bound, "Worst (mV)", "Range (mV)", "Codes"], trimmed),

        paragraph(f"Over the range, a part counts inside only when its output lies inside {window} at all "
                  f"four ends ({supplies} V, {temperatures} C). The worst part and its end lie farthest from "
                  f"{TARGET_MV:g} mV. The drift is a part's output at an end less its own output at the "
                  f"1.2 V, 27 C trim, and the last column counts the parts whose drift stays within "
                  f"{DRIFT_BUDGET_MV:g} mV at every end."),
        rst_table(["Corner", "Inside at all ends", bound, "Worst (mV)", "Worst end", "Largest drift (mV)",
                   f"Drift within {DRIFT_BUDGET_MV:g} mV"], ranged),

        paragraph(f"Each part starts from a dead rail and from a live rail, and the worse settled error "
                  f"against its own 27 C trim is counted within {START_WINDOW_PCT:g}%. The starts trim every "
                  "part again and must find the code and output of the range run. The last column is the "
                  "larger of the injector and kick currents at the end of the starts."),
        rst_table([heading.format(START_WINDOW_PCT) for heading in starts], started),

        paragraph(f"The 10 ms supply ramp runs at the design code {DESIGN_CODE}, and its settled error "
                  f"against the part's own operating point is counted within {RAMP_WINDOW_PCT:g}%."),
        rst_table([heading.format(RAMP_WINDOW_PCT) for heading in starts], ramped),
    ]
    return "\n\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    targets = parser.add_subparsers(dest="target", required=True)
    crossings = targets.add_parser("crossings")
    crossings.add_argument("--values", type=Path, default=CROSSINGS_VALUES)
    crossings.add_argument("--out", type=Path, default=CROSSINGS_TABLE)
    records = targets.add_parser("yield")
    records.add_argument("--runs", type=Path, default=YIELD_RUNS)
    records.add_argument("--out", type=Path, default=YIELD_TABLE)
    for name in ("range-samples", "start-samples", "ramp-samples"):
        records.add_argument(f"--{name}", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.target == "crossings":
            text = crossings_text(Values.read(arguments.values), load_config(CROSSINGS_CONFIG))
        else:
            text = yield_text(YieldRuns.read(arguments.runs), load_config(YIELD_CONFIG), arguments.range_samples,
                              arguments.start_samples, arguments.ramp_samples)
    except RecordError as error:
        raise SystemExit(f"records: {error}; {arguments.out} is left as it was") from None
    arguments.out.write_text(text)
    print(f"records: wrote {arguments.out}")


if __name__ == "__main__":
    main()
