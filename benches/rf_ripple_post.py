"""Mean VREF shift under 2.4 GHz supply ripple, from the record of benches/rf_ripple.sp."""

from pathlib import Path

from satref import bench, waveform

RIPPLE_HZ = 2.4e9
RIPPLE_START = 10e-9

# The last two windows' means may differ by a tenth of the 0.3 mV limit.
# The slowest part of the response is the output's own time constant, about
# 1.5 us at tt, so each window lasts 1 us, or 2400 ripple periods: a record
# that meets this has at most about the same again still to come.
PERIODS = 2400
WINDOW = PERIODS / RIPPLE_HZ
SETTLED_MV = 0.03

COLUMNS = ["time", "v(vin)", "v(vdd)", "v(vref)", "v(xdut.x)", "v(xdut.z)", "v(xdut.g)", "i(vsup)"]


class RippleError(ValueError):
    """The record cannot give a shift figure."""


def windows(record):
    """Start and stop of each whole window between the ripple's start and the end of the record."""
    count = int((record["time"][-1] - RIPPLE_START) / WINDOW * (1 + 1e-9))
    if count < 2:
        raise RippleError(f"the record holds {count} window of {WINDOW * 1e6:.3f} us after the ripple starts, "
                          "fewer than the two that the settling check compares")
    return [(RIPPLE_START + index * WINDOW, RIPPLE_START + (index + 1) * WINDOW) for index in range(count)]


def check_window(record, start, stop, name):
    """Live state on the window's means: the ripple itself crosses the per-sample limits."""
    def mean(column):
        return waveform.window_mean(record["time"], record[column], start, stop)

    bench.check_state(mean("v(xdut.z)") - mean("v(xdut.x)"), mean("v(vin)") - mean("v(xdut.g)"),
                      -mean("i(vsup)"), name)


def shift_mv(record):
    """Mean VREF of the last window against the mean before the ripple, in mV.

    Raises RippleError unless the last two windows agree within SETTLED_MV,
    and bench.CheckError when any window is not the live state.
    """
    time, vref = record["time"], record["v(vref)"]
    check_window(record, time[0], RIPPLE_START, "before the ripple")
    reference = waveform.window_mean(time, vref, time[0], RIPPLE_START)

    means = []
    for start, stop in windows(record):
        check_window(record, start, stop, f"window from {start * 1e6:.3f} us")
        means.append(waveform.window_mean(time, vref, start, stop))
        print(f"# {start * 1e6:.3f} to {stop * 1e6:.3f} us: mean VREF {(means[-1] - reference) * 1e3:+.4f} mV")

    change = (means[-1] - means[-2]) * 1e3
    if not abs(change) <= SETTLED_MV:
        raise RippleError(f"the last two windows' means differ by {change:+.4f} mV, more than {SETTLED_MV} mV, "
                          "so the record has not settled")
    return (means[-1] - reference) * 1e3


def figures(folder):
    record = waveform.read_table(Path(folder) / "rf_ripple.txt", COLUMNS)
    shift = shift_mv(record)
    last_start = windows(record)[-1][0]
    ripple = waveform.tone(record["time"], record["v(vdd)"], RIPPLE_HZ, last_start, PERIODS)
    print(f"# ripple {abs(ripple) * 1e3:.2f} mV at the VDD pin in the last window")
    return {"shift_mv": shift, "abs_shift_mv": abs(shift)}


def main():
    for name, value in figures(bench.post_folder("benches/rf_ripple.sp")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
