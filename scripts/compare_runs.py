"""Printed figures of two sign-off runs on the same seeds, run folder by run folder."""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from satref.ngspice import read_figures

LOGS = ["command.log", "run.log", "post.log"]

# `signoff sim --at` writes temp_-20.0 where `signoff run` writes temp_-20
WHOLE = re.compile(r"(?<=\d)\.0(?=_|$)")


class CompareError(ValueError):
    """A run folder that the comparison needs is missing or holds no figure."""


def run_figures(folder):
    """Every 'name = number' line of a run folder's logs, the last of each name."""
    folder = Path(folder)
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            figures.update(read_figures(path.read_text(errors="replace")))
    if not figures:
        raise CompareError(f"{folder} holds no printed figure")
    return figures


@dataclass
class Change:
    """The largest change of one figure of one bench over the runs that both sides printed."""

    bench: str
    figure: str
    runs: int
    largest: float
    where: str
    before: float
    after: float


def compare(before, after, benches, figures):
    """Changes of the named figures of the named benches, for run folders found on both sides."""
    changes = []
    for bench in benches:
        old_runs, new_runs = Path(before) / bench, Path(after) / bench
        if not old_runs.is_dir() or not new_runs.is_dir():
            raise CompareError(f"bench {bench} has no run folder in {before} or in {after}")
        old_names = {WHOLE.sub("", run.name): run for run in old_runs.iterdir() if run.is_dir()}
        new_names = {WHOLE.sub("", run.name): run for run in new_runs.iterdir() if run.is_dir()}
        common = sorted(set(old_names) & set(new_names))
        if not common:
            raise CompareError(f"bench {bench}: no run folder of the same corner, conditions and sample on both sides")
        pairs = [(name, run_figures(old_names[name]), run_figures(new_names[name])) for name in common]
        for figure in figures:
            found = [(abs(new[figure] - old[figure]), name, old[figure], new[figure])
                     for name, old, new in pairs if figure in old and figure in new]
            if found:
                largest, where, old, new = max(found, key=lambda item: (item[0], item[1]))
                changes.append(Change(bench, figure, len(found), largest, where, old, new))
    return changes


def table(changes):
    lines = ["| Bench | Figure | Runs | Largest change | Where | Before | After |", "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {c.bench} | {c.figure} | {c.runs} | {c.largest:.4g} | {c.where} | {c.before:.6g} | {c.after:.6g} |"
              for c in changes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="build/signoff/NAME/spec of the run before")
    parser.add_argument("after", type=Path, help="build/signoff/NAME/spec of the run after")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--figure", action="append", required=True)
    arguments = parser.parse_args(argv)
    try:
        print(table(compare(arguments.before, arguments.after, arguments.bench, arguments.figure)))
    except CompareError as failure:
        raise SystemExit(f"compare_runs: {failure}") from None


if __name__ == "__main__":
    main()
