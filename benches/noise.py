"""Output noise from 10 Hz to 100 kHz at the design code, on a checked operating point."""

from satref import bench, ngspice


def noise_deck(run, probes):
    guess = [f".param vdd={run.vdd:g}", f".include {bench.NODESET}"]
    lines = bench.testbench(run, bench.DESIGN_CODE, run.vdd, supply="ac", extra=guess)
    return lines + [
        ".control",
        bench.OPTRAN,
        "noise v(vref) vsup dec 20 10 100k",
        "let noise_uvrms = onoise_total * 1e6",
        "print noise_uvrms",
        *probes.lines(),
        "",
        "* density curve for the datasheet",
        "setplot noise1",
        "wrdata noise_density.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def main():
    run = bench.Run.from_environment()
    probes = bench.live_probes(run.netlist.read_text() + bench.TOP.read_text())

    # The noise analysis solves its own operating point and keeps no node
    # voltages of it, so the live state is read from the kit MOS, which keep
    # their operating-point values after the analysis.
    figures = ngspice.run("\n".join(noise_deck(run, probes)) + "\n", run.folder, "noise",
                          ["noise_uvrms", *probes.names()])
    probes.check(figures, "noise")
    print(f"noise_uvrms = {figures['noise_uvrms']:.3f}")


if __name__ == "__main__":
    main()
