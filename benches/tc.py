"""Box-method TC after a 27 C trim, one fresh operating point per temperature."""

from satref import bench, tc

TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]


def main():
    run = bench.Run.from_environment()
    result = bench.trimmed_code(run)
    values = [bench.operating_point(run, result.code, run.vdd, temp, f"tc_{temp:+d}C") for temp in TEMPS]
    for temp, value in zip(TEMPS, values):
        print(f"# {temp:+4d} C  {value * 1e3:.4f} mV")
    print(f"code = {result.code}")
    print(f"tc_ppm = {tc.box_tc_ppm(TEMPS, values, reference=27):.3f}")


if __name__ == "__main__":
    main()
