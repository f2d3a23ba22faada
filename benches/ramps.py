"""Start-up on slow supply ramps, against the settled output of the same part."""

import sys

import numpy as np

from benches import startup
from satref import bench, waveform

# ramp times up to a soft-started LDO's, each followed by a settling window
RAMPS = {"ramp_100us": 100e-6, "ramp_1ms": 1e-3, "ramp_3ms": 3e-3, "ramp_10ms": 10e-3}
SETTLE = 150e-6
BAND = 0.01

# A 10 ms ramp with a 2 us step stopped with 'timestep too small' at the
# start-up cell's release, so the step is held at 1 us or a thousandth of
# the ramp.
MAX_STEP = 1e-6

# Newton is also started at the cold equilibrium of an earlier start-up cell
# (design notes on failures) and must find the live core. Newton from there
# can land the divider 0.6 to 1.5% off with the core live, so each ramp is
# judged against the operating point from the live guess.
# The yield record's ramps leave the check out: it belongs to the design, not
# to each part (at slow_hot, 85 C, part 21, Newton from there finds no
# solution at all).
NO_FALSE_STATE = "--no-false-state"
FALSE_STATE = (".nodeset v(xdut.g)={vdd-0.385} v(xdut.x)=0.143 v(xdut.z)=0.16 "
               "v(xdut.a)=0.17 v(xdut.pb)=0.34 v(xdut.nb)=0.207 v(xdut.q)=0.16 v(xdut.p)=0.052 "
               "v(xdut.cg)=0.172 v(xdut.xea.o1)=0.378 v(xdut.xsu.s)=0.05 v(xdut.xsu.h)={vdd}")


def settled_supply(record, settled):
    """Supply at the moment VREF enters the band around its settled value for good."""
    time = record["time"]
    since = waveform.settling_time(time, record["v(vref)"], BAND, final=settled)
    return float(np.interp(time[0] + since, time, record["v(vdd)"]))


def false_state(run, code):
    """Check that Newton from the recorded false state finds the live core."""
    deck = bench.testbench(run, code, run.vdd, extra=[f".param vdd={run.vdd:g}", FALSE_STATE])
    deck += [".control", "op", ".endc", ".end"]
    figures = bench.checked_figures(deck, run, "false_state", run.vdd)
    print(f"false_state_loop_mv = {(figures['vz'] - figures['vx']) * 1e3:.3f}")


def main():
    run = bench.Run.from_environment()
    arguments = sys.argv[1:]
    cases = [argument for argument in arguments if argument != NO_FALSE_STATE] or list(RAMPS)
    unknown = sorted(set(cases) - set(RAMPS))
    if unknown:
        raise SystemExit(f"unknown ramp cases: {', '.join(unknown)}")

    code = bench.DESIGN_CODE
    settled = bench.operating_point(run, code, run.vdd, run.temp, "settled")
    print(f"code = {code}")
    print(f"vsettled_mv = {settled * 1e3:.4f}")

    if NO_FALSE_STATE not in arguments:
        false_state(run, code)

    errors, currents = [], []
    for case in cases:
        ramp = RAMPS[case]
        record = startup.start(run, code, case, "ramp", [], ramp=ramp, stop=ramp + SETTLE,
                               step=min(MAX_STEP, ramp / 1000))
        error = startup.report(case, record, run.vdd, settled)
        if error <= BAND * 100:
            print(f"{case}_vdd_settled_v = {settled_supply(record, settled):.4f}")
        errors.append(error)
        currents.append(startup.release(case, record))
    print(f"error_pct = {max(errors):.4f}")
    print(f"release_na = {max(currents):.4g}")


if __name__ == "__main__":
    main()
