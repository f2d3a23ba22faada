"""Trim search at 1.2 V and 27 C, then the output at the run's own supply and temperature."""

from satref import bench


def output_at(run, known, code):
    """Output at one code, 1.2 V, 27 C, from the search's own solves where it made one."""
    if code not in known:
        known[code] = bench.operating_point(run, code, bench.TRIM_VDD, bench.TRIM_TEMP, f"trim_code{code:02d}")
    return known[code]


def largest_step_pct(run, result, known):
    """Largest step to a neighbouring code at the trim point, in % of the output."""
    neighbours = [c for c in (result.code - 1, result.code + 1) if 0 <= c < bench.CODES]
    return max(abs(output_at(run, known, c) - result.value) / result.value * 100 for c in neighbours)


def top_code_mv(run, known):
    """Output at the top code, 1.2 V, 27 C: the trim's reach for this sample."""
    return output_at(run, known, bench.CODES - 1) * 1e3


def main():
    run = bench.Run.from_environment()
    result = bench.trimmed_code(run)
    known = dict(result.evaluations)
    step = largest_step_pct(run, result, known)
    top = top_code_mv(run, known)
    trimmed = bench.checked_figures(bench.operating_deck(run, result.code, run.vdd, run.temp), run, "trimmed", run.vdd)
    print(f"code = {result.code}")
    print(f"step_pct = {step:.4f}")
    print(f"code_margin = {min(result.code, bench.CODES - 1 - result.code)}")
    print(f"top_code_mv = {top:.4f}")
    print(f"vout_mv = {trimmed['vref'] * 1e3:.4f}")

    # the part against its own trimmed output at 1.2 V and 27 C
    print(f"vtrim_mv = {result.value * 1e3:.4f}")
    print(f"drift_mv = {(trimmed['vref'] - result.value) * 1e3:.4f}")

    # headroom of the trimmed part at the run's supply and temperature
    print(f"vsd_mp1_mv = {(trimmed['vdd'] - trimmed['va']) * 1e3:.1f}")
    print(f"vq_minus_va_mv = {(trimmed['vq'] - trimmed['va']) * 1e3:.2f}")
    print(f"vgs2_mv = {trimmed['vy'] * 1e3:.1f}")
    print(f"vx_mv = {trimmed['vx'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
