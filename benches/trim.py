"""Trim search at 1.2 V and 27 C, then the output at the run's own supply and temperature."""

import sys

from satref import bench

# the specification's rails and temperature ends
ENDS = [(1.1, -20.0), (1.1, 85.0), (1.32, -20.0), (1.32, 85.0)]


def end_name(vdd, temp):
    sign = "m" if temp < 0 else ""
    return f"vout_{round(vdd * 100)}_{sign}{abs(temp):g}_mv"


def largest_step_pct(result, table):
    """Largest step to a neighbouring code at the trim point, in % of the output."""
    neighbours = [c for c in (result.code - 1, result.code + 1) if 0 <= c < bench.CODES]
    return max(abs(table.vref(c) - result.value) / result.value * 100 for c in neighbours)


def main():
    run = bench.Run.from_environment()
    ends = "--ends" in sys.argv[1:]
    table = bench.trim_table(run)
    result = bench.trimmed_code(run, table)

    # Each supply and temperature is solved afresh from the guess, because a
    # second op in one ngspice process lands on the dead state.
    conditions = [(run.vdd, run.temp)] + (ENDS if ends else [])
    solves = [bench.solve_alone(run, result.code, vdd, temp, name)
              for (vdd, temp), name in zip(conditions, ["trimmed"] + [end_name(*end)[:-3] for end in ENDS])]
    trimmed = solves[0]
    print(f"code = {result.code}")
    print(f"step_pct = {largest_step_pct(result, table):.4f}")
    print(f"code_margin = {min(result.code, bench.CODES - 1 - result.code)}")
    print(f"top_code_mv = {table.vref(bench.CODES - 1) * 1e3:.4f}")
    print(f"vout_mv = {trimmed['vref'] * 1e3:.4f}")

    # the part against its own trimmed output at 1.2 V and 27 C
    print(f"vtrim_mv = {result.value * 1e3:.4f}")
    print(f"drift_mv = {(trimmed['vref'] - result.value) * 1e3:.4f}")
    for (vdd, temp), figures in zip(ENDS if ends else [], solves[1:]):
        print(f"{end_name(vdd, temp)} = {figures['vref'] * 1e3:.4f}")

    # headroom of the trimmed part at the run's supply and temperature
    print(f"vsd_mp1_mv = {(trimmed['vdd'] - trimmed['va']) * 1e3:.1f}")
    print(f"vq_minus_va_mv = {(trimmed['vq'] - trimmed['va']) * 1e3:.2f}")
    print(f"vgs2_mv = {trimmed['vy'] * 1e3:.1f}")
    print(f"vx_mv = {trimmed['vx'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
