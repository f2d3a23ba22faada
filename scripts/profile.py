"""Where a sign-off run spent its time, from the run folders that `signoff run` leaves."""

import argparse
import json
import statistics
from dataclasses import dataclass
from pathlib import Path


class ProfileError(ValueError):
    """A run folder or report that the profile needs is missing or unreadable."""


@dataclass
class Span:
    """Runs of one bench or fault: how many, and the seconds of each."""

    name: str
    seconds: list

    @property
    def runs(self):
        return len(self.seconds)

    @property
    def core_seconds(self):
        return sum(self.seconds)

    @property
    def median(self):
        return statistics.median(self.seconds)

    @property
    def longest(self):
        return max(self.seconds)


def folder_seconds(folder):
    """From the first file written in a run folder to the last, in seconds."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ProfileError(f"{folder} holds fewer than two files, so its run time is unknown")
    return max(times) - min(times)


def bench_spans(spec):
    """One span a bench folder under spec/, one run a sub-folder."""
    spans = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [folder_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise ProfileError(f"{bench} holds no run folder")
        spans.append(Span(bench.name, runs))
    return spans


def fault_spans(faults):
    """One span a planted fault: its whole folder, with the runs of the rows it simulated."""
    spans = []
    for fault in sorted(path for path in Path(faults).iterdir() if path.is_dir()):
        runs = [folder_seconds(run) for spec in fault.glob("run/spec") for bench in spec.iterdir() if bench.is_dir()
                for run in bench.iterdir() if run.is_dir()]
        spans.append((fault.name, folder_seconds(fault), runs))
    return spans


def check_seconds(report):
    """Seconds of each check of a report.json."""
    path = Path(report)
    if not path.is_file():
        raise ProfileError(f"{path} is missing; the sign-off run did not finish")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as failure:
        raise ProfileError(f"{path}: cannot read the checks' seconds ({failure})") from None


def table(header, lines):
    rows = [header, ["---"] * len(header)] + lines
    return "\n".join("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows)


def profile_text(folder, cores):
    """Markdown tables of one configuration's run folder."""
    folder = Path(folder)
    checks = check_seconds(folder / "report.json")
    parts = [f"Checks of {folder.name} (seconds): " + ", ".join(f"{name} {seconds:.0f}"
                                                               for name, seconds in checks.items() if seconds >= 1)]
    if (folder / "spec").is_dir():
        spans = bench_spans(folder / "spec")
        total = sum(span.core_seconds for span in spans)
        lines = [[span.name, span.runs, f"{span.median:.1f}", f"{span.longest:.1f}", f"{span.core_seconds:.0f}",
                  f"{span.core_seconds / total * 100:.0f}%"] for span in sorted(spans, key=lambda s: -s.core_seconds)]
        lines.append(["all rows", sum(span.runs for span in spans), "", "", f"{total:.0f}",
                      f"{total / cores:.0f} s on {cores} cores"])
        parts.append(table(["Bench", "Runs", "Median (s)", "Longest (s)", "Core-seconds", "Share"], lines))
    if (folder / "faults").is_dir():
        lines = []
        for name, span, runs in fault_spans(folder / "faults"):
            median = f"{statistics.median(runs):.1f}" if runs else ""
            lines.append([name, len(runs), median, f"{sum(runs):.0f}", f"{span:.0f}"])
        parts.append(table(["Fault", "Runs", "Median (s)", "Core-seconds", "Span (s)"], lines))
    return "\n\n".join(parts) + "\n"


def side_by_side(before, after):
    """One markdown table of the rows and faults of two runs of one configuration."""
    before, after = Path(before), Path(after)
    old = {span.name: span for span in bench_spans(before / "spec")}
    new = {span.name: span for span in bench_spans(after / "spec")}
    lines = []
    for name in sorted(set(old) | set(new), key=lambda name: -(old[name].core_seconds if name in old else 0)):
        cells = [name]
        for spans in (old, new):
            span = spans.get(name)
            cells += [str(span.runs), f"{span.median:.1f}", f"{span.core_seconds:.0f}"] if span else ["", "", ""]
        lines.append(cells)
    totals = [sum(span.core_seconds for span in spans.values()) for spans in (old, new)]
    lines.append(["all rows", "", "", f"{totals[0]:.0f}", "", "", f"{totals[1]:.0f}"])
    faults = [{name: (span, runs) for name, span, runs in fault_spans(folder / "faults")} for folder in (before, after)]
    for name in sorted(set(faults[0]) | set(faults[1])):
        cells = [f"fault {name}"]
        for found in faults:
            span, runs = found.get(name, (None, []))
            median = f"{statistics.median(runs):.1f}" if runs else ""
            cells += [str(len(runs)), median, f"{sum(runs):.0f} ({span:.0f} s span)"] if span is not None else ["", "", ""]
        lines.append(cells)
    checks = [check_seconds(folder / "report.json") for folder in (before, after)]
    for check in ("spec", "faults"):
        lines.append([f"{check} check, wall", "", "", f"{checks[0].get(check, 0):.0f} s", "", "",
                      f"{checks[1].get(check, 0):.0f} s"])
    header = ["Bench", "Runs", "Median (s)", "Core-seconds", "Runs after", "Median after (s)", "Core-seconds after"]
    return table(header, lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of each configuration")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--before", type=Path, help="the same configuration's folder of an earlier run, set beside the first folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.before:
            print(side_by_side(arguments.before, arguments.folders[0]))
        else:
            print("\n".join(profile_text(folder, arguments.cores) for folder in arguments.folders))
    except ProfileError as failure:
        raise SystemExit(f"profile: {failure}") from None


if __name__ == "__main__":
    main()
