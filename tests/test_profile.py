import json
import os

import pytest

from scripts import compare_runs, profile


def run_folder(path, start, stop, log="run.log", text="x = 1\n"):
    path.mkdir(parents=True)
    first, last = path / "cells.spice", path / log
    first.write_text("* cells\n")
    last.write_text(text)
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))
    return path


def signoff_folder(tmp_path):
    folder = tmp_path / "satref"
    run_folder(folder / "spec" / "startup" / "tt_sample_1", 100, 120)
    run_folder(folder / "spec" / "startup" / "tt_sample_2", 100, 110)
    run_folder(folder / "spec" / "startup" / "tt_sample_3", 100, 160)
    run_folder(folder / "spec" / "trim" / "tt", 50, 53)
    run_folder(folder / "faults" / "one" / "run" / "spec" / "psrr" / "tt", 200, 204)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 75.0}, "faults": {"seconds": 4.0}}}))
    return folder


def test_profile_counts_runs_and_core_seconds(tmp_path):
    spans = {span.name: span for span in profile.bench_spans(signoff_folder(tmp_path) / "spec")}
    assert spans["startup"].runs == 3
    assert spans["startup"].core_seconds == pytest.approx(90)
    assert spans["startup"].median == pytest.approx(20)
    assert spans["startup"].longest == pytest.approx(60)
    assert spans["trim"].core_seconds == pytest.approx(3)


def test_profile_text_orders_benches_by_cost(tmp_path):
    text = profile.profile_text(signoff_folder(tmp_path), cores=8)
    assert text.index("| startup |") < text.index("| trim |")
    assert "| all rows | 4 |  |  | 93 | 12 s on 8 cores |" in text
    assert "| one | 1 | 4.0 | 4 |" in text


def test_side_by_side_sets_each_run_in_its_own_columns(tmp_path):
    before = signoff_folder(tmp_path / "before")
    after = signoff_folder(tmp_path / "after")
    run_folder(after / "spec" / "startup" / "tt_sample_4", 100, 101)
    text = profile.side_by_side(before, after)
    assert "| startup | 3 | 20.0 | 90 | 4 | 15.0 | 91 |" in text
    assert "| fault one | 1 | 4.0 | 4 (4 s span) | 1 | 4.0 | 4 (4 s span) |" in text
    assert "| spec check, wall |  |  | 75 s |  |  | 75 s |" in text


def test_profile_fails_on_a_missing_report(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(profile.ProfileError, match="report.json"):
        profile.profile_text(folder, cores=8)


def test_profile_fails_on_an_empty_run(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "trim" / "slow").mkdir()
    with pytest.raises(profile.ProfileError, match="fewer than two files"):
        profile.bench_spans(folder / "spec")


def two_runs(tmp_path, old_values, new_values):
    for side, values in (("before", old_values), ("after", new_values)):
        for index, value in enumerate(values, start=1):
            run_folder(tmp_path / side / "startup" / f"tt_sample_{index}", 0, 1, log="command.log",
                       text=f"error_pct = {value}\ncode = 17\n")
    return tmp_path / "before", tmp_path / "after"


@pytest.mark.parametrize("old_values, new_values, where", [
    ([0.5, 0.7], [0.5, 0.9], "tt_sample_2"),
    ([0.7, 0.5], [0.9, 0.5], "tt_sample_1"),
])
def test_compare_finds_the_largest_change_in_either_order(tmp_path, old_values, new_values, where):
    before, after = two_runs(tmp_path, old_values, new_values)
    changes = compare_runs.compare(before, after, ["startup"], ["error_pct", "code"])
    error, code = changes
    assert error.largest == pytest.approx(0.2) and error.where == where and error.runs == 2
    assert (error.before, error.after) == (pytest.approx(0.7), pytest.approx(0.9))
    assert code.largest == 0


def test_compare_fails_without_common_runs(tmp_path):
    before, after = two_runs(tmp_path, [0.5], [0.5])
    (after / "startup" / "tt_sample_1").rename(after / "startup" / "tt_sample_9")
    with pytest.raises(compare_runs.CompareError, match="no run folder"):
        compare_runs.compare(before, after, ["startup"], ["error_pct"])


def test_compare_fails_on_a_run_without_figures(tmp_path):
    before, after = two_runs(tmp_path, [0.5], [0.5])
    (after / "startup" / "tt_sample_1" / "command.log").write_text("# nothing printed\n")
    with pytest.raises(compare_runs.CompareError, match="no printed figure"):
        compare_runs.compare(before, after, ["startup"], ["error_pct"])


def test_compare_matches_whole_temperatures_written_either_way(tmp_path):
    before, after = two_runs(tmp_path, [0.5], [0.6])
    (before / "startup" / "tt_sample_1").rename(before / "startup" / "tt_temp_-20_vdd_1.1_sample_1")
    (after / "startup" / "tt_sample_1").rename(after / "startup" / "tt_temp_-20.0_vdd_1.1_sample_1")
    change, = compare_runs.compare(before, after, ["startup"], ["error_pct"])
    assert change.where == "tt_temp_-20_vdd_1.1_sample_1" and change.largest == pytest.approx(0.1)
