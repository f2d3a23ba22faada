"""Start-up from a dead rail, against the sample's own 27 C trimmed output."""

from satref import bench, ngspice, waveform

STOP = 150e-6
WINDOW = 10e-6
PROBES = ["v(vref)", "v(xdut.g)", "v(xdut.a)", "v(xdut.xsu.h)", "v(vdd)", "i(vsup)"]


def start(run, code, case, supply, extra):
    """Waveforms of one start, checked to be complete."""
    deck = bench.testbench(run, code, run.vdd, supply=supply, extra=extra)
    deck += [".control",
             "save " + " ".join(PROBES),
             f"tran 0.1u {STOP:g}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {case}.txt " + " ".join(PROBES),
             ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", run.folder, case, [])
    record = waveform.read_table(run.folder / f"{case}.txt", ["time"] + PROBES)
    if record["time"][-1] < STOP * (1 - 1e-6):
        raise ngspice.SimulationError(f"{case}: the transient stopped at {record['time'][-1]:.4g} s")
    return record


def report(case, record, vdd, trimmed):
    """Print the start's figures and return its settled error in %."""
    time = record["time"]
    low, high = waveform.window_extremes(time, record["v(vref)"], WINDOW)
    error = max(abs(value / trimmed - 1) for value in (low, high)) * 100
    firings = waveform.count_pulses(time, record["v(xdut.xsu.h)"], 0.3 * vdd, 0.7 * vdd)
    print(f"{case}_error_pct = {error:.4f}")
    print(f"{case}_vg_min = {record['v(xdut.g)'].min():.4f}")
    print(f"{case}_va_max = {record['v(xdut.a)'].max():.4f}")
    print(f"{case}_firings = {firings}")
    print(f"{case}_vsd_mp1_mv = {(record['v(vdd)'][-1] - record['v(xdut.a)'][-1]) * 1e3:.1f}")
    print(f"{case}_idd_ua = {-record['i(vsup)'][-1] * 1e6:.3f}")
    return error


def main():
    run = bench.Run.from_environment()
    trimmed = bench.trimmed_code(run)

    # a 10 us ramp with every node at 0 V
    ramp = start(run, trimmed.code, "ramp", "ramp", [])

    # A slow ramp lets g follow the rail, so we also start from a live rail
    # with g at VDD and every bias node dead; only the injector can start this.
    # The initial conditions hold during the first operating point only, so
    # the rail is live and consistent while the core starts dead.
    dead = [f".ic v(xdut.g)={run.vdd} v(xdut.pb)={run.vdd} "
            "v(xdut.nb)=0 v(xdut.a)=0 v(xdut.x)=0 v(xdut.z)=0 v(xdut.y)=0 v(xdut.cg)=0 "
            "v(xdut.xsu.s)=0 v(xdut.xsu.h)=0"]
    live_rail = start(run, trimmed.code, "live_rail", "dc", dead)

    # the extremes of the last 10 us, so a part that oscillates does not average out
    print(f"code = {trimmed.code}")
    print(f"vtrim_mv = {trimmed.value * 1e3:.4f}")
    errors = [report(case, record, run.vdd, trimmed.value) for case, record in (("ramp", ramp), ("live_rail", live_rail))]
    print(f"error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()
