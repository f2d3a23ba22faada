from pathlib import Path

import pytest

from doc import records
from doc.records import Key, RecordError, Values

CASES = Path(__file__).resolve().parent / "cases" / "records"


def rewritten(tmp_path, name, change):
    """A copy of one case file with its lines passed through change."""
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def keys(corner, conditions, samples):
    return records.sample_keys(corner, conditions, samples)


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
    values = Values.read(CASES / "yield_trim_values.csv")
    assert values.units["yield_vout"] == "mV" and values.units["yield_code"] == ""
    assert values.rows["vout_typical"] == {Key("tt", (("temp", 27.0), ("vdd", 1.1))): pytest.approx(300.2078)}
    assert values.take("yield_vout", "mV", keys("slow", {"vdd": 1.1, "temp": 27}, 3)) == [297.0, 303.0, 299.1]


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1],
    lambda lines: ["row,where,value,unit"] + lines[1:],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,300.1,mV"],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,,mV,schematic"],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,nan,mV,schematic"],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,300.1 mV,mV,schematic"],
    lambda lines: lines + ["yield_vout,tt temp=27.0 vdd=1.1 sample 9,0.3001,V,schematic"],
    lambda lines: lines + ["yield_vout,tt at 27 C,300.1,mV,schematic"],
    lambda lines: lines + [lines[2]],
    lambda lines: lines + [",tt,1,mV,schematic"],
])
def test_garbled_files_fail(tmp_path, change):
    path = rewritten(tmp_path, "yield_trim_values.csv", change)
    with pytest.raises(RecordError):
        records.trimmed_lines(Values.read(path), ["tt", "slow"], 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        Values.read(tmp_path / "values.csv")


def test_missing_sample_fails(tmp_path):
    path = rewritten(tmp_path, "yield_trim_values.csv",
                     lambda lines: [line for line in lines if not line.startswith("yield_vout,slow temp=27.0 vdd=1.1 sample 2,")])
    with pytest.raises(RecordError, match="sample 2"):
        records.trimmed_lines(Values.read(path), ["tt", "slow"], 3)


def test_samples_beyond_the_asked_count_fail():
    values = Values.read(CASES / "yield_trim_values.csv")
    with pytest.raises(RecordError, match="did not ask for"):
        records.trimmed_lines(values, ["tt", "slow"], 2)


def test_a_row_left_out_by_a_failed_run_fails(tmp_path):
    path = rewritten(tmp_path, "yield_trim_values.csv", lambda lines: [line for line in lines if "yield_vtrim" not in line])
    with pytest.raises(RecordError, match="yield_vtrim has no value"):
        records.trimmed_lines(Values.read(path), ["tt", "slow"], 3)


def test_a_corner_not_run_fails():
    with pytest.raises(RecordError, match="fast"):
        records.trimmed_lines(Values.read(CASES / "yield_trim_values.csv"), ["tt", "fast"], 3)


# Counts, worst values and codes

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


# Tables from the case files

def test_trimmed_lines_known_answer():
    lines, parts = records.trimmed_lines(Values.read(CASES / "yield_trim_values.csv"), ["tt", "slow"], 3)
    assert lines == [["tt", "3 of 3", "301.60 (3)", "298.90 to 301.60", "17 to 19"],
                     ["slow", "3 of 3", "297.00 (1)", "297.00 to 303.00", "8 to 10"]]
    assert parts["tt"][1] == (17.0, 298.80)


def test_range_lines_count_against_the_own_trim():
    _, parts = records.trimmed_lines(Values.read(CASES / "yield_trim_values.csv"), ["tt", "slow"], 3)
    lines = records.range_lines(Values.read(CASES / "yield_range_values.csv"), ["tt"], 2, parts)
    assert [line[:6] for line in lines] == [
        ["tt", "1.1 V", "-20 C", "2 of 2", "+1.20 (1)", "+0.40"],
        ["tt", "1.1 V", "85 C", "2 of 2", "-3.00 (1)", "-1.00"],
        ["tt", "1.32 V", "-20 C", "2 of 2", "+1.35 (1)", "+0.45"],
        ["tt", "1.32 V", "85 C", "1 of 2", "+3.01 (2)", "+1.00"],
    ]
    assert lines[3][6:] == ["2 of 2", "297.52 to 301.81", "17 to 18"]


def test_range_against_another_part_fails():
    _, parts = records.trimmed_lines(Values.read(CASES / "yield_trim_values.csv"), ["tt", "slow"], 3)
    parts["tt"][1] = (18.0, 298.80)
    with pytest.raises(RecordError, match="same part"):
        records.range_lines(Values.read(CASES / "yield_range_values.csv"), ["tt"], 2, parts)


def test_start_lines_known_answer():
    lines = records.start_lines(Values.read(CASES / "yield_startup_values.csv"), "yield_startup", "slow_hot", 3, 3.0, 3)
    assert lines == [["slow_hot", "1.1 V", "-20 C", "3 of 3", "3.000 (2)", "0.017 (2)"],
                     ["slow_hot", "1.1 V", "85 C", "2 of 3", "3.200 (3)", "0.5 (1)"]]


def test_crossing_tables_from_the_case():
    config = records.load_config(CASES / "crossings.toml")
    text = records.crossings_text(Values.read(CASES / "crossings_values.csv"), config)
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by doc/records.py") and "make crossings" in lines[0]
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
