"""Supply rejection at 10 kHz and the live state from the ripple record of benches/psrr.sp."""

from pathlib import Path

import numpy as np

from satref import bench, waveform

RIPPLE_HZ = 1e4
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2

# the last two periods' transfers may differ by 1% (0.09 dB) at most
SETTLED = 0.01

RECORD = ["time", "v(vdd)", "v(vref)", "v(xdut.z)", "v(xdut.x)", "v(xdut.g)", "i(vsup)"]


class RejectionError(ValueError):
    """The record cannot give a rejection figure."""


def period_transfers(record):
    """VREF over VDD at the ripple frequency, one complex value per whole period after the settling."""
    time = record["time"]
    transfers = []
    for period in range(SETTLE_PERIODS, SETTLE_PERIODS + MEASURED_PERIODS):
        start = period / RIPPLE_HZ
        supply = waveform.tone(time, record["v(vdd)"], RIPPLE_HZ, start, 1)
        output = waveform.tone(time, record["v(vref)"], RIPPLE_HZ, start, 1)
        if abs(supply) == 0:
            raise RejectionError(f"no {RIPPLE_HZ:g} Hz ripple on the supply in period {period + 1}")
        transfers.append(output / supply)
    return transfers


def rejection_db(record):
    """Rejection over the measured periods, in dB; raises RejectionError unless they agree."""
    transfers = period_transfers(record)
    last, previous = transfers[-1], transfers[-2]
    change = abs(last - previous) / abs(last) if abs(last) > 0 else np.inf
    for index, transfer in enumerate(transfers):
        print(f"# period {SETTLE_PERIODS + index + 1}: rejection {-20 * np.log10(abs(transfer)):.3f} dB, "
              f"phase {np.degrees(np.angle(transfer)):.2f} deg")
    if not change <= SETTLED:
        raise RejectionError(f"the transfer changes by {change * 100:.2g}% between the last two periods, "
                             f"more than {SETTLED * 100:g}%, so the record has not settled")

    time = record["time"]
    start = SETTLE_PERIODS / RIPPLE_HZ
    supply = waveform.tone(time, record["v(vdd)"], RIPPLE_HZ, start, MEASURED_PERIODS)
    output = waveform.tone(time, record["v(vref)"], RIPPLE_HZ, start, MEASURED_PERIODS)
    print(f"# ripple {abs(supply) * 1e3:.3f} mV at VDD, {abs(output) * 1e6:.3f} uV at VREF")
    return float(-20 * np.log10(abs(output) / abs(supply)))


def live_state(record):
    """Worst loop error, gate drop and supply current over the whole record.

    We judge the whole record, as the deck's check does, because a part that
    leaves the live state at any time during the ripple cannot vouch for the
    rejection measured after it.
    """
    loop_error = np.abs(record["v(xdut.z)"] - record["v(xdut.x)"])
    gate_drop = record["v(vdd)"] - record["v(xdut.g)"]
    supply = -record["i(vsup)"]
    return {"loop_error_mv": float(np.max(loop_error) * 1e3), "gate_drop_v": float(np.min(gate_drop)),
            "supply_low_ua": float(np.min(supply) * 1e6), "supply_high_ua": float(np.max(supply) * 1e6)}


def curve_at(frequency, rejection, point):
    """Rejection of the small-signal curve at one frequency, interpolated in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise RejectionError(f"the curve runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not through {point:g} Hz")
    return float(np.interp(np.log10(point), np.log10(frequency), rejection))


def read_curve(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; the deck did not finish its ac analysis")
    table = np.loadtxt(path.read_text().splitlines(), ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise RejectionError(f"{path} holds no curve of frequency and rejection")
    return table[:, 0], table[:, 1]


def figures(folder):
    """The rejection and live-state figures of one run folder, the ripple's first."""
    folder = Path(folder)
    record = waveform.read_table(folder / "psrr_ripple.txt", RECORD)
    ripple = rejection_db(record)

    frequency, rejection = read_curve(folder / "psrr_curve.txt")
    curve_10k = curve_at(frequency, rejection, RIPPLE_HZ)
    result = {"psrr_db": ripple, "psrr_ac_db": curve_10k,
              "psrr_1k_db": curve_at(frequency, rejection, 1e3), "psrr_100k_db": curve_at(frequency, rejection, 1e5)}

    # The ac solves its own operating point, so a gap to the ripple means
    # that point is not the live state of the record.
    result["psrr_ac_gap_db"] = abs(curve_10k - ripple)
    result.update(live_state(record))
    return result


def main():
    for name, value in figures(bench.post_folder("benches/psrr.sp")).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
