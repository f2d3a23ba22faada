"""Settling time of VREF within 1% of its final value after the supply ramp."""

from satref import bench, ngspice, waveform

BAND = 0.01


def main():
    folder = bench.post_folder("benches/settle.sp")
    final = ngspice.read_figures((folder / "run.log").read_text(), ["vfinal"])["vfinal"]
    record = waveform.read_table(folder / "settle.txt", ["time", "v(vref)"])
    settle = waveform.settling_time(record["time"], record["v(vref)"], BAND, final=final)
    print(f"t_settle_us = {settle * 1e6:.3f}")
    print(f"vfinal_mv = {final * 1e3:.3f}")


if __name__ == "__main__":
    main()
