"""Supply rejection at 10 kHz from the ripple record of benches/psrr.sp."""

from pathlib import Path

import numpy as np

from satref import bench, waveform

RIPPLE_HZ = 1e4
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2

# the last two periods' transfers may differ by 1% (0.09 dB) at most
SETTLED = 0.01

# the small-signal curve must meet the ripple's figure within this at 10 kHz
CURVE_AGREEMENT_DB = 0.5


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
    """The rejection figures of one run folder, the ripple's first."""
    folder = Path(folder)
    record = waveform.read_table(folder / "psrr_ripple.txt", ["time", "v(vdd)", "v(vref)"])
    figure = rejection_db(record)

    frequency, rejection = read_curve(folder / "psrr_curve.txt")
    curve_10k = curve_at(frequency, rejection, RIPPLE_HZ)
    if not abs(curve_10k - figure) <= CURVE_AGREEMENT_DB:
        raise RejectionError(f"the ac curve gives {curve_10k:.2f} dB at 10 kHz against {figure:.2f} dB from the "
                             f"ripple, so its operating point is not the live state of the ripple run")
    return {"psrr_db": figure, "psrr_ac_db": curve_10k,
            "psrr_1k_db": curve_at(frequency, rejection, 1e3), "psrr_100k_db": curve_at(frequency, rejection, 1e5)}


def main():
    for name, value in figures(bench.post_folder("benches/psrr.sp")).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
