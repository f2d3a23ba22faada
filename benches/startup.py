"""Start-up from a dead rail, against the sample's own 27 C trimmed output."""

from satref import bench, ngspice, waveform

STOP = 150e-6
WINDOW = 10e-6

# A ring near the core loop's crossover (0.35 to 0.5 MHz) must survive to the
# judged window, and gear at 0.2 us already damps a slowly decaying one to
# nothing by 60 us, so the step stays at 0.1 us. KLU gives the same points a
# quarter faster (it is kept out of .noise, which it breaks).
STEP = 0.1e-6

# the start-up cell stays a schematic leaf, so its devices keep their names
INJECTOR = "@n.xdut.xsu.xmi.nsg13_lv_nmos[ids]"
KICK = "@n.xdut.xsu.xmk.nsg13_lv_nmos[ids]"
PROBES = ["v(vref)", "v(xdut.g)", "v(xdut.a)", "v(xdut.xsu.h)", "v(xdut.xsu.s)", "v(vdd)", "i(vsup)",
          INJECTOR, KICK]


def start(run, code, case, supply, extra, ramp=bench.RAMP, stop=STOP, step=STEP):
    """Waveforms of one start, checked to be complete."""
    deck = bench.testbench(run, code, run.vdd, supply=supply, extra=extra, ramp=ramp)
    deck += [".control",
             "save " + " ".join(PROBES),
             "option klu",
             f"tran {step:g} {stop:g}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {case}.txt " + " ".join(PROBES),
             ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", run.folder, case, [])
    record = waveform.read_table(run.folder / f"{case}.txt", ["time"] + PROBES)
    if record["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{case}: the transient stopped at {record['time'][-1]:.4g} s")
    return record


def firings(record, vdd):
    """Times the injector's gate h rises through 70% of the supply after being below 30%."""
    return waveform.count_pulses(record["time"], record["v(xdut.xsu.h)"], 0.3 * vdd, 0.7 * vdd)


def report(case, record, vdd, settled):
    """Print the start's figures and return its settled error in %."""
    time = record["time"]
    low, high = waveform.window_extremes(time, record["v(vref)"], WINDOW)
    error = max(abs(value / settled - 1) for value in (low, high)) * 100
    print(f"{case}_error_pct = {error:.4f}")
    print(f"{case}_vg_min = {record['v(xdut.g)'].min():.4f}")
    print(f"{case}_va_max = {record['v(xdut.a)'].max():.4f}")
    print(f"{case}_firings = {firings(record, vdd)}")
    print(f"{case}_vsd_mp1_mv = {(record['v(vdd)'][-1] - record['v(xdut.a)'][-1]) * 1e3:.1f}")
    print(f"{case}_idd_ua = {-record['i(vsup)'][-1] * 1e6:.3f}")
    return error


def release(case, record):
    """Print the start-up cell's state at the end and return its larger current in nA."""
    injector = abs(record[INJECTOR][-1]) * 1e9
    kick = abs(record[KICK][-1]) * 1e9
    print(f"{case}_vh_end = {record['v(xdut.xsu.h)'][-1]:.4f}")
    print(f"{case}_sense_drop_mv = {(record['v(vdd)'][-1] - record['v(xdut.xsu.s)'][-1]) * 1e3:.1f}")
    print(f"{case}_injector_na = {injector:.4g}")
    print(f"{case}_kick_na = {kick:.4g}")
    return max(injector, kick)


def main():
    run = bench.Run.from_environment()

    # With no live state to trim, the starts still run at the design code so
    # that the start-up cell's state shows why; no settled error is printed.
    try:
        trimmed = bench.trimmed_code(run)
        code = trimmed.code
    except bench.CheckError as failure:
        print(f"# no trim: {failure}")
        trimmed, code = None, bench.DESIGN_CODE

    # a 10 us ramp with every node at 0 V
    ramp = start(run, code, "ramp", "ramp", [])

    # A slow ramp lets g follow the rail, so we also start from a live rail
    # with g at VDD and every bias node dead; only the injector can start this.
    # The initial conditions hold during the first operating point only, so
    # the rail is live and consistent while the core starts dead.
    dead = [f".ic v(xdut.g)={run.vdd} v(xdut.pb)={run.vdd} "
            "v(xdut.nb)=0 v(xdut.a)=0 v(xdut.x)=0 v(xdut.z)=0 v(xdut.y)=0 v(xdut.cg)=0 "
            "v(xdut.xsu.s)=0 v(xdut.xsu.h)=0"]
    live_rail = start(run, code, "live_rail", "dc", dead)

    starts = (("ramp", ramp), ("live_rail", live_rail))
    currents = [release(case, record) for case, record in starts]
    print(f"code = {code}")
    print(f"release_na = {max(currents):.4g}")
    print(f"firings = {max(firings(record, run.vdd) for _, record in starts)}")
    if trimmed is None:
        return

    # the extremes of the last 10 us, so a part that oscillates does not average out
    print(f"vtrim_mv = {trimmed.value * 1e3:.4f}")
    errors = [report(case, record, run.vdd, trimmed.value) for case, record in starts]
    print(f"error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()
