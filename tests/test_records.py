import shutil
from pathlib import Path

import pytest
from scipy import stats

from scripts import records
from scripts.records import Key, Part, RecordError, Values

CASES = Path(__file__).resolve().parent / "cases" / "records"
CORNERS = ["tt", "slow_hot"]

# cells and corners of the yield case files
CONFIG = {
    "corner": [{"name": "tt", "process": "tt"}, {"name": "slow_hot", "process": "ss", "res": "bcs"}],
    "cell": [{"name": "core", "layout": "build/gds/core.gds"}],
    "cells": ["core", "divider"],
}


def rewritten(tmp_path, name, change):
    """A copy of one case file with its lines passed through change."""
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def without(prefix):
    return lambda lines: [line for line in lines if not line.startswith(prefix)]


def replaced(old, new):
    def change(lines):
        assert sum(line.count(old) for line in lines) == 1
        return [line.replace(old, new) for line in lines]
    return change


def range_parts(path=CASES / "yield_range_values.csv", samples=3, corners=CORNERS):
    return records.range_parts(Values.read(path), corners, samples)


def runs(range_values=CASES / "yield_range_values.csv", startup=CASES / "yield_startup_values.csv"):
    return records.YieldRuns(Values.read(range_values), Values.read(startup),
                             Values.read(CASES / "yield_ramp_values.csv"))


def part(number, ends, vtrim=300.0):
    return Part(number, 16.0, vtrim, vtrim, tuple(ends))


# Places

@pytest.mark.parametrize("text, key", [
    ("tt", Key("tt")),
    ("tt sample 7", Key("tt", (), 7)),
    ("slow_hot temp=-20.0 vdd=1.1 sample 3", Key("slow_hot", (("temp", -20.0), ("vdd", 1.1)), 3)),
    ("ff_wcs_hot vdd=1.32 temp=85", Key("ff_wcs_hot", (("temp", 85.0), ("vdd", 1.32)), None)),
])
def test_places_parse(text, key):
    assert records.parse_where(text) == key


@pytest.mark.parametrize("text", ["", "tt sample", "tt sample 0", "tt sample 2x", "tt temp=hot",
                                  "tt temp=27 temp=85", "tt  sample 1", "sample 1", "tt vdd=1.1 sample 1 extra"])
def test_garbled_places_fail(text):
    with pytest.raises(RecordError):
        records.parse_where(text)


# Reading

def test_case_file_reads_every_row():
    values = Values.read(CASES / "yield_range_values.csv")
    assert values.units["yield_vout_132_85"] == "mV" and values.units["yield_code"] == ""
    assert len(values.rows) == 8
    assert values.take("yield_vout_110_85", "mV", records.sample_keys("tt", {"vdd": 1.1, "temp": 27}, 3)) == [
        299.02, 296.95, 300.6]


def test_parts_read_in_sample_order():
    parts = range_parts()
    assert [part.number for part in parts["slow_hot"]] == [1, 2, 3]
    assert parts["slow_hot"][1] == Part(2, 8.0, 300.0, 300.6, (303.4, 300.0, 302.0, 301.0))
    assert parts["tt"][2].drifts() == pytest.approx([0.6, -0.9, 0.8, 1.5])


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1],
    lambda lines: ["row,where,value,unit"] + lines[1:],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,300.1,mV"],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,,mV,extracted"],
    lambda lines: lines + [",tt,1,mV,extracted"],
    lambda lines: lines + [lines[2]],
    replaced("yield_vout_110_85,tt temp=27.0 vdd=1.1 sample 2,296.9500,",
             "yield_vout_110_85,tt temp=27.0 vdd=1.1 sample 2,296.9500 mV,"),
    replaced("sample 2,296.9500,", "sample 2,nan,"),
    replaced("sample 2,296.9500,mV", "sample 2,0.2969500,V"),
    replaced("yield_vout_110_85,tt temp=27.0 vdd=1.1 sample 2,", "yield_vout_110_85,tt at 27 C,"),
    replaced("yield_drift,tt temp=27.0 vdd=1.1 sample 1,0.3900,", "yield_drift,tt temp=27.0 vdd=1.1 sample 1,-0.3900,"),
    replaced("yield_code,slow_hot temp=27.0 vdd=1.1 sample 3,10.0,", "yield_code,slow_hot temp=27.0 vdd=1.1 sample 3,10.5,"),
])
def test_garbled_files_fail(tmp_path, change):
    path = rewritten(tmp_path, "yield_range_values.csv", change)
    with pytest.raises(RecordError):
        range_parts(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        Values.read(tmp_path / "values.csv")


def test_missing_end_fails(tmp_path):
    path = rewritten(tmp_path, "yield_range_values.csv", without("yield_vout_132_85,slow_hot temp=27.0 vdd=1.1 sample 2,"))
    with pytest.raises(RecordError, match="yield_vout_132_85 has no value.*slow_hot .*sample 2"):
        range_parts(path)


def test_missing_sample_fails(tmp_path):
    path = rewritten(tmp_path, "yield_range_values.csv",
                     lambda lines: [line for line in lines if "tt temp=27.0 vdd=1.1 sample 3," not in line])
    with pytest.raises(RecordError, match="sample 3"):
        range_parts(path)


def test_samples_beyond_the_asked_count_fail():
    with pytest.raises(RecordError, match="did not ask for"):
        range_parts(samples=2)


def test_a_row_left_out_by_a_failed_run_fails(tmp_path):
    path = rewritten(tmp_path, "yield_range_values.csv", lambda lines: [line for line in lines if "yield_vtrim" not in line])
    with pytest.raises(RecordError, match="yield_vtrim has no value"):
        range_parts(path)


def test_a_corner_not_run_fails():
    with pytest.raises(RecordError, match="fast"):
        range_parts(corners=["tt", "fast"])


# Counts, bounds and worst values

def test_summary_known_answer():
    summary = records.summarize([300.5, 296.7, 303.2, 301.0], 297.0, 303.0, reference=300.0)
    assert (summary.count, summary.inside) == (4, 2)
    assert (summary.worst, summary.worst_sample) == (296.7, 2)
    assert (summary.lowest, summary.lowest_sample, summary.highest, summary.highest_sample) == (296.7, 2, 303.2, 3)


def test_window_ends_count_as_inside():
    assert records.summarize([297.0, 303.0], 297.0, 303.0).inside == 2


@pytest.mark.parametrize("values, worst, sample", [
    ([1.0, -2.5, 2.0], -2.5, 2),
    ([2.0, -2.5, 1.0], -2.5, 2),
    ([-2.5, 1.0, 2.0], -2.5, 1),
    ([2.0, 1.0, -2.5], -2.5, 3),
    ([3.0, -3.0], 3.0, 1),
    ([-3.0, 3.0], -3.0, 1),
])
def test_worst_is_farthest_in_either_order(values, worst, sample):
    summary = records.summarize(values, -3.0, 3.0)
    assert (summary.worst, summary.worst_sample) == (worst, sample)


@pytest.mark.parametrize("values, expected", [([0.1, 0.5, 0.2], (0.5, 2)), ([0.5, 0.1, 0.2], (0.5, 1)),
                                              ([0.2, 0.1, 0.5], (0.5, 3)), ([0.5, 0.5], (0.5, 1))])
def test_largest_in_either_order(values, expected):
    assert records.largest(values) == expected


def test_code_range():
    assert records.code_range([12.0, 7.0, 9.0]) == (7, 12)
    assert records.code_range([7.0, 12.0]) == (7, 12)


@pytest.mark.parametrize("codes", [[], [7.0, 32.0], [7.0, 8.5], [-1.0]])
def test_bad_codes_fail(codes):
    with pytest.raises(RecordError):
        records.code_range(codes)


def test_empty_summary_fails():
    with pytest.raises(RecordError):
        records.summarize([], 0.0, 1.0)


@pytest.mark.parametrize("outside, count, bound, shown", [
    (0, 300, 0.009936, "0.99"),
    (0, 60, 0.04870, "4.9"),
    (1, 60, 0.07664, "7.7"),
    (3, 300, 0.02564, "2.6"),
    (1, 3, 0.8646, "86"),
])
def test_bound_known_answer(outside, count, bound, shown):
    assert records.upper_bound(outside, count) == pytest.approx(bound, rel=1e-3)
    assert records.percent(records.upper_bound(outside, count)) == shown


@pytest.mark.parametrize("outside, count", [(0, 300), (0, 60), (1, 60), (3, 300), (12, 300), (2, 3)])
def test_bound_leaves_five_percent_below(outside, count):
    bound = records.upper_bound(outside, count)
    assert stats.binom.cdf(outside, count, bound) == pytest.approx(0.05, abs=1e-9)


def test_bound_of_zero_has_a_closed_form():
    assert records.upper_bound(0, 300) == pytest.approx(1 - 0.05 ** (1 / 300), rel=1e-9)


def test_bound_of_every_part_outside_is_one():
    assert records.upper_bound(60, 60) == 1.0


@pytest.mark.parametrize("outside, count", [(-1, 60), (61, 60), (0, 0)])
def test_bound_of_impossible_counts_fails(outside, count):
    with pytest.raises(RecordError):
        records.upper_bound(outside, count)


@pytest.mark.parametrize("fraction, shown", [(0.0012345, "0.12"), (0.0487, "4.9"), (0.1234, "12"), (1.0, "100")])
def test_percent_keeps_two_figures(fraction, shown):
    assert records.percent(fraction) == shown


# Range over the ends

def test_a_part_outside_at_one_end_counts_outside():
    parts = [part(1, [300.0, 300.0, 300.0, 303.01]), part(2, [302.9, 297.1, 301.0, 299.0])]
    line = records.range_lines({"tt": parts})[0]
    assert line[1:3] == ["1 of 2", "97"]


@pytest.mark.parametrize("parts, worst, end", [
    ([part(1, [300.0, 300.0, 300.0, 303.2]), part(2, [296.9, 300.0, 300.0, 300.0])], "303.20 (1)", "1.32 V, 85 C"),
    ([part(1, [303.1, 300.0, 300.0, 300.0]), part(2, [300.0, 296.8, 300.0, 300.0])], "296.80 (2)", "1.1 V, 85 C"),
    ([part(1, [300.0, 300.0, 296.8, 303.1])], "296.80 (1)", "1.32 V, -20 C"),
    ([part(1, [300.0, 303.1, 300.0, 296.8])], "296.80 (1)", "1.32 V, 85 C"),
])
def test_worst_part_and_end_in_either_order(parts, worst, end):
    assert records.range_lines({"tt": parts})[0][3:5] == [worst, end]


@pytest.mark.parametrize("parts, drift", [
    ([part(1, [301.4, 300.0, 300.0, 300.0], vtrim=299.0), part(2, [300.0, 300.0, 297.9, 300.0], vtrim=300.0)], "+2.40 (1)"),
    ([part(1, [300.0, 300.0, 301.0, 300.0], vtrim=299.0), part(2, [300.0, 297.6, 300.0, 300.0], vtrim=300.0)], "-2.40 (2)"),
])
def test_largest_drift_from_the_own_trim_in_either_order(parts, drift):
    assert records.range_lines({"tt": parts})[0][5] == drift


@pytest.mark.parametrize("items, expected", [
    ([(303.0, 1, 0), (297.0, 2, 3)], (303.0, 1, 0)),
    ([(297.0, 1, 3), (303.0, 2, 0)], (297.0, 1, 3)),
    ([(299.0, 1, 0), (303.5, 1, 1), (296.5, 2, 2)], (303.5, 1, 1)),
])
def test_farthest_takes_the_first_of_equals(items, expected):
    assert records.farthest(items, 300.0) == expected


def test_drift_budget_counts_whole_parts():
    parts = [part(1, [301.5, 298.5, 300.0, 300.0]), part(2, [301.51, 300.0, 300.0, 300.0]),
             part(3, [300.0, 300.0, 300.0, 298.49]), part(4, [300.7, 299.3, 300.7, 299.3])]
    assert records.range_lines({"tt": parts})[0][6] == "2 of 4"


def test_trimmed_lines_known_answer():
    assert records.trimmed_lines(range_parts()) == [
        ["tt", "3 of 3", "63", "301.60 (3)", "298.90 to 301.60", "17 to 19"],
        ["slow_hot", "2 of 3", "86", "296.80 (1)", "296.80 to 300.60", "8 to 10"],
    ]


def test_range_lines_known_answer():
    assert records.range_lines(range_parts()) == [
        ["tt", "2 of 3", "86", "296.95 (2)", "1.1 V, 85 C", "-1.85 (2)", "2 of 3"],
        ["slow_hot", "1 of 3", "98", "296.50 (3)", "1.32 V, 85 C", "+3.40 (2)", "1 of 3"],
    ]


# Starts, ramps and the same parts

def test_start_lines_known_answer():
    lines = records.start_lines(Values.read(CASES / "yield_startup_values.csv"), "yield_startup", "slow_hot", 3, 3.0, 3)
    assert lines == [["slow_hot", "1.1 V", "-20 C", "3 of 3", "63", "3.000 (2)", "0.017 (2)"],
                     ["slow_hot", "1.1 V", "85 C", "2 of 3", "86", "3.200 (3)", "0.5 (1)"]]


def test_ramp_lines_known_answer():
    lines = records.start_lines(Values.read(CASES / "yield_ramp_values.csv"), "yield_ramp", "slow_hot", 2, 1.0, 4)
    assert lines == [["slow_hot", "1.1 V", "-20 C", "2 of 2", "78", "0.0031 (2)", "0.0021 (2)"],
                     ["slow_hot", "1.1 V", "85 C", "1 of 2", "97", "1.4000 (2)", "0.07 (1)"]]


def test_starts_and_range_give_the_same_parts():
    trims = records.start_trims(Values.read(CASES / "yield_startup_values.csv"), "slow_hot", 3)
    assert trims[2] == [("the start at -20 C", 8.0, 300.0), ("the start at 85 C", 8.0, 300.0)]
    records.same_parts("slow_hot", records.range_trims(range_parts()["slow_hot"]), trims)


@pytest.mark.parametrize("old, new", [
    ("slow_hot temp=85.0 vdd=1.1 sample 3,299.4000,", "slow_hot temp=85.0 vdd=1.1 sample 3,299.4500,"),
    ("yield_startup_code,slow_hot temp=-20.0 vdd=1.1 sample 1,9.0,",
     "yield_startup_code,slow_hot temp=-20.0 vdd=1.1 sample 1,10.0,"),
])
def test_another_part_in_the_starts_fails(tmp_path, old, new):
    path = rewritten(tmp_path, "yield_startup_values.csv", replaced(old, new))
    with pytest.raises(RecordError, match="did not draw the same part"):
        records.yield_text(runs(startup=path), CONFIG, 3, 3, 2, corners=CORNERS)


def test_rounding_is_the_same_part(tmp_path):
    path = rewritten(tmp_path, "yield_startup_values.csv",
                     replaced("slow_hot temp=85.0 vdd=1.1 sample 3,299.4000,",
                              "slow_hot temp=85.0 vdd=1.1 sample 3,299.4050,"))
    records.yield_text(runs(startup=path), CONFIG, 3, 3, 2, corners=CORNERS)


def test_starts_beyond_the_range_parts_compare_among_themselves():
    values = Values.read(CASES / "yield_startup_values.csv")
    parts = range_parts()["slow_hot"][:2]
    records.same_parts("slow_hot", records.range_trims(parts), records.start_trims(values, "slow_hot", 3))


# Whole yield table

def test_yield_text_from_the_cases():
    text = records.yield_text(runs(), CONFIG, 3, 3, 2, corners=CORNERS)
    flat = " ".join(text.split())
    assert text.startswith(".. Generated by scripts/records.py at the end of `make yield`")
    assert "3 parts a corner" in flat and "3 starts and 2 ramps of the slow_hot parts" in flat
    assert "tt (tt) and slow_hot (ss with bcs passives)" in flat
    assert "inside 297 to 303 mV at all four ends (1.1 and 1.32 V, -20 and 85 C)" in flat
    assert "within 1.5 mV at every end" in flat
    lines = [line.split() for line in text.splitlines() if line.startswith("slow_hot")]
    assert lines[1] == ["slow_hot", "1", "of", "3", "98", "296.50", "(3)", "1.32", "V,", "85", "C", "+3.40", "(2)",
                        "1", "of", "3"]
    assert len(lines) == 6


def test_yield_needs_the_corners_in_the_configuration():
    with pytest.raises(RecordError, match="slow_hot"):
        records.yield_text(runs(), {**CONFIG, "corner": CONFIG["corner"][:1]}, 3, 3, 2, corners=CORNERS)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_failed_record_leaves_the_table(tmp_path, damage):
    folder = tmp_path / "yield"
    for run, name in (("range", "yield_range_values.csv"), ("startup", "yield_startup_values.csv"),
                      ("ramp_10ms", "yield_ramp_values.csv")):
        (folder / run / "spec").mkdir(parents=True)
        shutil.copy(CASES / name, folder / run / "spec" / "values.csv")
    damaged = folder / "ramp_10ms" / "spec" / "values.csv"
    if damage == "missing":
        damaged.unlink()
    else:
        damaged.write_text(damaged.read_text().replace(",0.9,%", ",0.9%,%"))
    table = tmp_path / "yield_table.rst"
    table.write_text("last record\n")

    with pytest.raises(SystemExit, match="left as it was"):
        records.main(["yield", "--runs", str(folder), "--out", str(table),
                      "--range-samples", "3", "--start-samples", "3", "--ramp-samples", "2"])
    assert table.read_text() == "last record\n"


# Crossings

def test_crossing_tables_from_the_case():
    config = records.load_config(CASES / "crossings.toml")
    text = records.crossings_text(Values.read(CASES / "crossings_values.csv"), config)
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by scripts/records.py") and "make crossings" in lines[0]
    assert "The core is simulated from its extracted layout, and divider from its schematic." in " ".join(text.split())
    hot = [line.split() for line in lines if line.startswith("tt_hot")]
    assert hot[0][-6:] == ["300.41", "18", "36.2", "0.51", "35.6", "19.2"]
    assert hot[1][1:] == ["102.0", "96.0", "42.4", "48.2", "0.44", "0.012", "302", "0.6"]
    cold = [line.split() for line in lines if line.startswith("ss_wcs_cold")]
    assert cold[0][1:4] == ["ss,", "wcs", "passives"]
    assert cold[1][-1] == "-1.6"


def test_crossing_missing_a_figure_fails(tmp_path):
    path = rewritten(tmp_path, "crossings_values.csv", lambda lines: [line for line in lines if line != "crossing_psrr,tt_hot,35.6,dB,schematic"])
    with pytest.raises(RecordError, match="crossing_psrr"):
        records.crossings_text(Values.read(path), records.load_config(CASES / "crossings.toml"))


def test_crossing_run_at_other_conditions_fails(tmp_path):
    path = rewritten(tmp_path, "crossings_values.csv", lambda lines: [line.replace("tt_hot,", "tt_hot temp=27.0,") for line in lines])
    with pytest.raises(RecordError):
        records.crossings_text(Values.read(path), records.load_config(CASES / "crossings.toml"))
