"""Trim search at 1.2 V and 27 C, then the output at the run's own supply and temperature."""

from satref import bench


def largest_step_pct(run, result):
    """Largest step to a neighbouring code at the trim point, in % of the output."""
    known = dict(result.evaluations)
    steps = []
    for code in (result.code - 1, result.code + 1):
        if 0 <= code < bench.CODES:
            if code not in known:
                known[code] = bench.operating_point(run, code, bench.TRIM_VDD, bench.TRIM_TEMP, f"trim_code{code:02d}")
            steps.append(abs(known[code] - result.value) / result.value * 100)
    return max(steps)


def main():
    run = bench.Run.from_environment()
    result = bench.trimmed_code(run)
    step = largest_step_pct(run, result)
    trimmed = bench.checked_figures(bench.operating_deck(run, result.code, run.vdd, run.temp), run, "trimmed", run.vdd)
    print(f"code = {result.code}")
    print(f"step_pct = {step:.4f}")
    print(f"vout_mv = {trimmed['vref'] * 1e3:.4f}")

    # headroom of the trimmed part at the run's supply and temperature
    print(f"vsd_mp1_mv = {(trimmed['vdd'] - trimmed['va']) * 1e3:.1f}")
    print(f"vq_minus_va_mv = {(trimmed['vq'] - trimmed['va']) * 1e3:.2f}")
    print(f"vgs2_mv = {trimmed['vy'] * 1e3:.1f}")
    print(f"vx_mv = {trimmed['vx'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
