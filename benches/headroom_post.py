"""Core-loop gain at 10 kHz from the two injection runs of benches/headroom.sp."""

import numpy as np

from satref import bench, loopgain

PROBE_HZ = 1e4
VOLTAGES = ["v(xdut.g_forward)", "v(xdut.g_inject)"]
CURRENTS = ["i(v.xdut.vforward_g)", "i(v.xdut.vreturn_g)"]


def loop_gain_db(folder):
    """|T| of the core loop at 10 kHz, in dB."""
    freq, gain = loopgain.read_loop_gain(folder / "error_amp_voltage.txt", VOLTAGES,
                                         folder / "error_amp_current.txt", CURRENTS)
    if freq.size != 1 or not np.isclose(freq[0], PROBE_HZ):
        raise ValueError(f"the injection runs hold {freq.size} frequencies from {freq[0]:g} Hz, "
                         f"not {PROBE_HZ:g} Hz alone")
    return float(20 * np.log10(np.abs(gain[0])))


def main():
    folder = bench.post_folder("benches/headroom.sp")
    print(f"loop_gain_10k_db = {loop_gain_db(folder):.6f}")


if __name__ == "__main__":
    main()
