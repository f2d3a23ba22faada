"""Loop gain, crossover and phase margin of the core and mirror loops."""

import numpy as np

from satref import bench, loopgain

# the deck's sweep, 1 Hz to 1 GHz at 20 points per decade
POINTS = 181
START_HZ = 1.0
STOP_HZ = 1e9
PROBE_HZ = 1e4

# loop name, then the vectors of its voltage and its current injection run
LOOPS = [
    ("error_amp", ["v(xdut.g_forward)", "v(xdut.g_inject)"], ["i(v.xdut.vforward_g)", "i(v.xdut.vreturn_g)"]),
    ("bias_amp", ["v(xdut.cg_forward)", "v(xdut.cg_inject)"], ["i(v.xdut.vforward_cg)", "i(v.xdut.vreturn_cg)"]),
]


def loop_figures(folder, name, voltages, currents):
    freq, gain = loopgain.read_loop_gain(folder / f"{name}_voltage.txt", voltages,
                                         folder / f"{name}_current.txt", currents)
    if freq.size != POINTS:
        raise ValueError(f"{name}: {freq.size} frequencies, expected {POINTS}")
    if not (np.isclose(freq[0], START_HZ) and np.isclose(freq[-1], STOP_HZ, rtol=1e-6)):
        raise ValueError(f"{name}: sweep runs from {freq[0]:g} to {freq[-1]:g} Hz")

    result = loopgain.margins(freq, gain)
    for crossover, phase_margin in result.crossings:
        print(f"# {name} crossing at {crossover / 1e3:.3f} kHz, phase margin {phase_margin:.2f} deg")

    figures = {
        f"pm_{name}_deg": result.phase_margin_deg,
        f"ugf_{name}_khz": result.crossover_hz / 1e3,
        f"gain_{name}_db": result.dc_gain_db,
    }

    # core-loop gain at 10 kHz, interpolated in log-log like the crossover
    if name == "error_amp":
        log_gain = np.interp(np.log10(PROBE_HZ), np.log10(freq), np.log10(np.abs(gain)))
        figures[f"gain_{name}_10k_db"] = 20 * log_gain
    return figures


def main():
    folder = bench.post_folder("benches/loops.sp")
    figures = {}
    for name, voltages, currents in LOOPS:
        figures.update(loop_figures(folder, name, voltages, currents))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
