"""Start-up from a dead rail, against the sample's own 27 C trimmed output."""

from satref import bench, ngspice

STOP = 150e-6
WINDOW = 10e-6


def settled_output(run, code, case, supply, extra):
    deck = bench.testbench(run, code, run.vdd, supply=supply, extra=extra)
    deck += [".control",
             "save v(vref)",
             f"tran 0.1u {STOP:g}",
             f"meas tran vhigh max v(vref) from={STOP - WINDOW:g} to={STOP:g}",
             f"meas tran vlow min v(vref) from={STOP - WINDOW:g} to={STOP:g}",
             "print vhigh vlow",
             ".endc", ".end"]
    figures = ngspice.run("\n".join(deck) + "\n", run.folder, case, ["vhigh", "vlow"])
    return figures["vhigh"], figures["vlow"]


def main():
    run = bench.Run.from_environment()
    trimmed = bench.trimmed_code(run)

    # a 10 us ramp with every node at 0 V
    ramp = settled_output(run, trimmed.code, "ramp", "ramp", [])

    # A slow ramp lets g follow the rail, so we also start from a live rail
    # with g at VDD and every bias node dead; only the injector can start this.
    # The initial conditions hold during the first operating point only, so
    # the rail is live and consistent while the core starts dead.
    dead = [f".ic v(xdut.g)={run.vdd} v(xdut.pb)={run.vdd} "
            "v(xdut.nb)=0 v(xdut.a)=0 v(xdut.x)=0 v(xdut.z)=0 v(xdut.cg)=0 v(xdut.xsu.s)=0 v(xdut.xsu.h)=0"]
    live_rail = settled_output(run, trimmed.code, "live_rail", "dc", dead)

    # the extremes of the last 10 us, so a part that oscillates does not average out
    errors = [max(abs(value / trimmed.value - 1) for value in case) * 100 for case in (ramp, live_rail)]
    print(f"code = {trimmed.code}")
    print(f"vtrim_mv = {trimmed.value * 1e3:.4f}")
    print(f"ramp_error_pct = {errors[0]:.4f}")
    print(f"live_rail_error_pct = {errors[1]:.4f}")
    print(f"error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()
