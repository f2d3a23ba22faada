"""Trim search at 1.2 V and 27 C, then the output at the run's own supply and temperature."""

from satref import bench


def main():
    run = bench.Run.from_environment()
    result = bench.trimmed_code(run)
    vout = bench.operating_point(run, result.code, run.vdd, run.temp, "trimmed")
    print(f"code = {result.code}")
    print(f"vout_mv = {vout * 1e3:.4f}")


if __name__ == "__main__":
    main()
