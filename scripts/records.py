"""Crossing and yield tables of the docs, written from the values.csv of `make crossings` and `make yield`."""

import argparse
import csv
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
TRIM_CONDITIONS = [{"vdd": 1.1, "temp": 27.0}]
RANGE_CONDITIONS = [{"vdd": vdd, "temp": temp} for vdd in (1.1, 1.32) for temp in (-20.0, 85.0)]
START_CONDITIONS = [{"vdd": 1.1, "temp": temp} for temp in (-20.0, 85.0)]

# the specification's windows, in the units the benches print
TARGET_MV = 300.0
TRIMMED_WINDOW_MV = (297.0, 303.0)
RANGE_WINDOW_MV = 3.0
START_WINDOW_PCT = 3.0
RAMP_WINDOW_PCT = 1.0

# a part trimmed twice from the same seed must land on the same value
SAME_TRIM_MV = 0.01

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


def same_trims(first, second, label):
    """Codes and 27 C outputs of one sample from two runs; the same seed must give the same part."""
    for sample, (one, other) in enumerate(zip(first, second), start=1):
        if one[0] != other[0] or abs(one[1] - other[1]) > SAME_TRIM_MV:
            raise RecordError(f"{label}, sample {sample}: code {one[0]:g} at {one[1]:.4f} mV in one run and "
                              f"{other[0]:g} at {other[1]:.4f} mV in another, so the runs did not draw the same part")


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
    text = f"Generated by doc/records.py at the end of `{command}`, from {sources}. Edits here are lost when the target runs again."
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
             paragraph(f"Generated by doc/records.py from the values of ``{command}``, on nominal devices, "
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
    trim: Values
    range: Values
    startup: Values
    ramp: Values

    @classmethod
    def read(cls, folder):
        folder = Path(folder)
        return cls(*(Values.read(folder / name / "spec" / "values.csv") for name in ("trim", "range", "startup", "ramp_10ms")))


TRIM_ROWS = ["yield_code", "yield_vout", "yield_vtrim", "yield_drift"]


def grid(corners, conditions_list, samples):
    return [key for corner in corners for conditions in conditions_list
            for key in sample_keys(corner, conditions, samples)]


def trims(values, corner, conditions, samples):
    keys = sample_keys(corner, conditions, samples)
    codes = values.take("yield_code", "", keys)
    trimmed = values.take("yield_vtrim", "mV", keys)
    return keys, list(zip(codes, trimmed))


def trimmed_lines(values, corners, samples):
    """One line a corner: the trimmed output at 1.1 V and 27 C against 297 to 303 mV."""
    values.expect(TRIM_ROWS, grid(corners, TRIM_CONDITIONS, samples))
    lines, parts = [], {}
    for corner in corners:
        keys, parts[corner] = trims(values, corner, TRIM_CONDITIONS[0], samples)
        outputs = values.take("yield_vout", "mV", keys)
        summary = summarize(outputs, *TRIMMED_WINDOW_MV, reference=TARGET_MV)
        low, high = code_range([code for code, _ in parts[corner]])
        lines.append([corner, f"{summary.inside} of {summary.count}",
                      f"{summary.worst:.2f} ({summary.worst_sample})",
                      f"{summary.lowest:.2f} to {summary.highest:.2f}", f"{low} to {high}"])
    return lines, parts


def range_lines(values, corners, samples, trimmed):
    """One line a corner and condition: the trimmed output against the part's own trim and 297 to 303 mV."""
    values.expect(TRIM_ROWS, grid(corners, RANGE_CONDITIONS, samples))
    lines = []
    for corner in corners:
        for conditions in RANGE_CONDITIONS:
            keys, parts = trims(values, corner, conditions, samples)
            label = f"{corner}, {conditions['vdd']:g} V, {conditions['temp']:g} C"
            same_trims(parts, trimmed[corner][:samples], label)
            drift = summarize(values.take("yield_drift", "mV", keys), -RANGE_WINDOW_MV, RANGE_WINDOW_MV)
            outputs = summarize(values.take("yield_vout", "mV", keys), *TRIMMED_WINDOW_MV, reference=TARGET_MV)
            low, high = code_range([code for code, _ in parts])
            lines.append([corner, f"{conditions['vdd']:g} V", f"{conditions['temp']:g} C",
                          f"{drift.inside} of {drift.count}",
                          f"{signed(drift.worst, 2)} ({drift.worst_sample})",
                          f"{signed(drift.worst / TARGET_MV * 100, 2)}",
                          f"{outputs.inside} of {outputs.count}",
                          f"{outputs.lowest:.2f} to {outputs.highest:.2f}", f"{low} to {high}"])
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
                      f"{errors.inside} of {errors.count}",
                      f"{errors.worst:.{digits}f} ({errors.worst_sample})",
                      f"{release:.3g} ({release_sample})"])
    return lines


def yield_text(runs, config, samples, range_samples, start_samples, ramp_samples, command="make yield"):
    if range_samples > samples:
        raise RecordError(f"the range record's {range_samples} samples must be among the {samples} trimmed at 27 C")
    corners = corners_by_name(config)
    unknown = [corner for corner in YIELD_CORNERS + [STARTUP_CORNER] if corner not in corners]
    if unknown:
        raise RecordError(f"corners {', '.join(unknown)} are not in the yield configuration")

    trimmed, trimmed_parts = trimmed_lines(runs.trim, YIELD_CORNERS, samples)
    ranged = range_lines(runs.range, YIELD_CORNERS, range_samples, trimmed_parts)
    started = start_lines(runs.startup, "yield_startup", STARTUP_CORNER, start_samples, START_WINDOW_PCT, 3)
    ramped = start_lines(runs.ramp, "yield_ramp", STARTUP_CORNER, ramp_samples, RAMP_WINDOW_PCT, 4)

    sources = ", ".join(shown(run.path) for run in (runs.trim, runs.range, runs.startup, runs.ramp))
    named = [f"{name} ({corner_label(corners[name]).replace(', ', ' with ')})" for name in YIELD_CORNERS]
    low, high = TRIMMED_WINDOW_MV
    window = f"{low:g} to {high:g} mV"
    starts = ["Corner", "Supply", "Temp.", "Within {:g}%", "Worst error (%)", "Start-up cell at end (nA)"]
    parts = [
        generated_header(command, sources),
        paragraph(f"Generated by doc/records.py from the values of ``{command}``, with fixed seeds: "
                  f"{samples} samples a corner at 27 C, {range_samples} a corner at each rail and temperature "
                  f"end, and {start_samples} starts and {ramp_samples} ramps at each temperature end. The "
                  f"corners are {words(named)}. {netlist_sentence(config)} Sample numbers are in parentheses."),

        paragraph(f"The trimmed output at 1.1 V and 27 C is counted inside {window}. The worst sample "
                  f"lies farthest from {TARGET_MV:g} mV."),
        rst_table(["Corner", f"Inside {window}", "Worst (mV)", "Range (mV)", "Codes"], trimmed),

        paragraph(f"At both rails and both temperature ends, the trimmed output is counted within "
                  f"{RANGE_WINDOW_MV:g} mV (1% of {TARGET_MV:g} mV) of the same part's output at 1.2 V and "
                  f"27 C, and inside {window}. The change is the output less that trimmed output."),
        rst_table(["Corner", "Supply", "Temp.", f"Within {RANGE_WINDOW_MV:g} mV", "Worst change (mV)",
                   f"Of {TARGET_MV:g} mV (%)", f"Inside {window}", "Range (mV)", "Codes"], ranged),

        paragraph(f"Each part starts from a dead rail and from a live rail, and the worse settled error "
                  f"against its own 27 C trim is counted within {START_WINDOW_PCT:g}%. The last column "
                  "is the larger of the injector and kick currents at the end of the starts."),
        rst_table([heading.format(START_WINDOW_PCT) for heading in starts], started),

        paragraph(f"The 10 ms supply ramp runs at the design code {DESIGN_CODE}, and its settled error "
                  f"against the part's own operating point is counted within {RAMP_WINDOW_PCT:g}%."),
        rst_table([heading.format(RAMP_WINDOW_PCT) for heading in starts], ramped),
    ]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    targets = parser.add_subparsers(dest="target", required=True)
    crossings = targets.add_parser("crossings")
    crossings.add_argument("--values", type=Path, default=CROSSINGS_VALUES)
    crossings.add_argument("--out", type=Path, default=CROSSINGS_TABLE)
    records = targets.add_parser("yield")
    records.add_argument("--runs", type=Path, default=YIELD_RUNS)
    records.add_argument("--out", type=Path, default=YIELD_TABLE)
    for name in ("samples", "range-samples", "start-samples", "ramp-samples"):
        records.add_argument(f"--{name}", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.target == "crossings":
            text = crossings_text(Values.read(arguments.values), load_config(CROSSINGS_CONFIG))
        else:
            text = yield_text(YieldRuns.read(arguments.runs), load_config(YIELD_CONFIG), arguments.samples,
                              arguments.range_samples, arguments.start_samples, arguments.ramp_samples)
    except RecordError as error:
        raise SystemExit(f"records: {error}; {arguments.out} is left as it was") from None
    arguments.out.write_text(text)
    print(f"records: wrote {arguments.out}")


if __name__ == "__main__":
    main()
