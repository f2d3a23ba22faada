"""Verilog-A model against the transistors: fit from block runs, then both over temperature."""

from benches.tc import TEMPS
from satref import bench, model_fit, ngspice, tc

FIT_TEMPS = [-20, 15, 50, 85]
CORE = bench.ROOT / "benches" / "model_core.inc"
SOURCE = bench.ROOT / "veriloga" / "satref.va"

# Resistors from fixed sources feed X and load P near the currents of R2C
# and R2P. Ideal current sources would not do: where the operating point
# falls back to optran, ngspice 45 leaves them at zero.
FEED = (1.0, 3.5e6)
LOAD = 1.9e6
OPEN = 1e15
STRAY = 1e-12

CORE_PROBES = {"vx": "v(x)", "vy": "v(xdut.y)", "vz": "v(xdut.z)", "vp": "v(p)", "vg": "v(xdut.g)",
               "idd": "-i(vsup)", "inject": "-i(vinject)", "extract": "i(vextract)"}
MODEL_PROBES = {"vref": "v(vref)", "vc": "@nref[vc_out]", "vp": "@nref[vp_out]", "ib": "@nref[ib_out]"}


def core_fixture(run, temp, feed, load, name):
    """Figures of the core without its divider at one temperature, checked live."""
    source, feed_ohms = feed
    lines = [f"* satref core fixture, X fed from {source:g} V through {feed_ohms:g} Ohm, P loaded by {load:g} Ohm",
             f".include {run.header}",
             f".include {run.netlist}",
             f".include {CORE}",
             f".param vdd={run.vdd:g}",
             f"vsup vin 0 dc {run.vdd}",
             f"rsup vin vdd {bench.SUPPLY_OHMS}",
             "xdut vdd 0 x p satref_core",
             f"vinject feed 0 dc {source:g}",
             f"rinject feed x {feed_ohms:g}",
             f"rextract p sink {load:g}",
             "vextract sink 0 dc 0",
             f".include {bench.NODESET}",
             # X and P are top-level nets here, out of the guess's reach. A stale
             # 0.57 V at P sent Newton to the transient fallback, which ran for
             # over 20 minutes at fast, -20 C.
             ".nodeset v(x)=0.3 v(p)=0.46",
             ".control",
             f"option temp={temp}",
             bench.OPTRAN,
             "op",
             *[f"let {key} = {vector}" for key, vector in CORE_PROBES.items()],
             "print " + " ".join(CORE_PROBES),
             ".endc",
             ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", run.folder, name, list(CORE_PROBES))
    bench.check({**figures, "idd": -figures["idd"]}, run.vdd, name)
    return figures


def core_point(run, temp):
    cases = {"base": ((0, OPEN), LOAD), "injected": (FEED, LOAD), "unloaded": ((0, OPEN), OPEN)}
    figures = {case: core_fixture(run, temp, feed, load, f"core_{case}_{temp:+d}C")
               for case, (feed, load) in cases.items()}
    strays = [figures["base"]["inject"], figures["unloaded"]["inject"], figures["unloaded"]["extract"]]
    if max(abs(current) for current in strays) > STRAY:
        raise ngspice.SimulationError(f"core fixture at {temp} C: an open feed or load carries current: {strays}")
    return model_fit.CorePoint(temp=temp, **figures)


def divider_points(run, temp, core):
    """The divider alone at every code, its arms held at the core's unloaded voltages."""
    lines = [f"* satref divider at every code, {temp} C",
             f".include {run.header}",
             f".include {run.netlist}",
             f"vc ctat 0 dc {core['vx']:.9g}",
             f"vp ptat 0 dc {core['vp']:.9g}",
             *[f"vtrim{bit} tsrc{bit} 0 dc 0\nrtrim{bit} tsrc{bit} trim{bit} {bench.TRIM_OHMS}" for bit in range(5)],
             "xdiv 0 ctat ptat out trim0 trim1 trim2 trim3 trim4 divider",
             f"cload out 0 {bench.LOAD}",
             ".control",
             f"option temp={temp}"]
    probes = {"vc": "v(ctat)", "vp": "v(ptat)", "ic": "-i(vc)", "ip": "-i(vp)", "vn": "v(xdiv.n)",
              **{f"vn{bit}": f"v(xdiv.n{bit})" for bit in range(5)}, "vout": "v(out)"}
    names = []
    for code in range(bench.CODES):
        for bit, level in enumerate(bench.code_bits(code)):
            lines.append(f"alter vtrim{bit} dc = {level * run.vdd:g}")
        lines.append("op")
        keys = [f"{key}{code:02d}" for key in probes]
        lines += [f"let {key}{code:02d} = {vector}" for key, vector in probes.items()]
        lines.append("print " + " ".join(keys))
        names += keys
    lines += [".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", run.folder, f"divider_{temp:+d}C", names)
    return {code: {key: figures[f"{key}{code:02d}"] for key in model_fit.DIVIDER_FIGURES}
            for code in range(bench.CODES)}


def model_sweep(run, card, code, temps, name="model"):
    """VREF, V_C, V_P and the branch current of the model at one code over temperature."""
    lines = [f"* satref model at code {code}, {run.vdd} V",
             f".include {run.header}",
             card,
             f"vsup vin 0 dc {run.vdd}",
             f"rsup vin vdd {bench.SUPPLY_OHMS}",
             *[f"vtrim{bit} tsrc{bit} 0 dc {level * run.vdd:g}\nrtrim{bit} tsrc{bit} trim{bit} {bench.TRIM_OHMS}"
               for bit, level in enumerate(bench.code_bits(code))],
             "nref vdd 0 vref trim0 trim1 trim2 trim3 trim4 sref",
             f"cload vref 0 {bench.LOAD}",
             ".control"]
    names = []
    for index, temp in enumerate(temps):
        keys = [f"{key}{index}" for key in MODEL_PROBES]
        lines += [f"option temp={temp}", "op",
                  *[f"let {key}{index} = {vector}" for key, vector in MODEL_PROBES.items()],
                  "print " + " ".join(keys)]
        names += keys
    lines += [".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", run.folder, name, names)
    return [{key: figures[f"{key}{index}"] for key in MODEL_PROBES} for index in range(len(temps))]


def fitted_card(run, code):
    """The model card of this corner from the core and divider blocks at the fit temperatures."""
    core, divider = {}, {}
    for temp in FIT_TEMPS:
        point = core_point(run, temp)
        core[temp] = model_fit.core_laws(point)
        divider[temp], leg_errors = model_fit.divider_resistors(divider_points(run, temp, point.injected))
        laws = core[temp]
        print(f"# fit {temp:+4d} C  i0 {laws['i0'] * 1e6:.4f} uA  V_C {laws['vc'] * 1e3:.3f} mV"
              f"  s1 {laws['s1'] * 1e3:.3f} mV  s2 {laws['s2'] * 1e3:.3f} mV  mc {laws['mc']:.4f}"
              f"  RB {laws['rb'] / 1e3:.3f} kOhm  RP {laws['rp'] / 1e3:.2f} kOhm"
              f"  RT error {leg_errors[code] * 1e6:+.0f} ppm at code {code},"
              f" {max(abs(error) for error in leg_errors.values()) * 1e6:.0f} ppm at worst")
    return model_fit.model_card(model_fit.model_parameters(core, divider), known=model_fit.module_parameters(SOURCE))


def main():
    run = bench.Run.from_environment()
    code = bench.trimmed_code(run).code
    card = fitted_card(run, code)
    temps = " ".join(f"{temp:g}" for temp in FIT_TEMPS)
    (run.folder / "model.card").write_text(
        f"* satref model card, corner {run.corner}, {run.vdd:g} V, trim code {code}, fitted at {temps} C\n{card}\n")

    model = model_sweep(run, card, code, TEMPS)
    for temp, point in zip(TEMPS, model):
        if point["ib"] < 0.5e-6:
            raise ngspice.SimulationError(f"the model is not live at {temp} C: branch current {point['ib']:.3g} A")
    transistors = [bench.checked_figures(bench.operating_deck(run, code, run.vdd, temp), run, f"transistors_{temp:+d}C", run.vdd)
                   for temp in TEMPS]

    print("#  temp     V_C model / transistors    V_P model / transistors    VREF model / transistors  (mV)")
    for temp, ours, theirs in zip(TEMPS, model, transistors):
        print(f"# {temp:+4d} C  {ours['vc'] * 1e3:9.3f} {theirs['vx'] * 1e3:9.3f}    {ours['vp'] * 1e3:9.3f} {theirs['vp'] * 1e3:9.3f}"
              f"    {ours['vref'] * 1e3:9.3f} {theirs['vref'] * 1e3:9.3f}")
    model_vref = [point["vref"] for point in model]
    error, worst = model_fit.largest_error(TEMPS, model_vref, [point["vref"] for point in transistors])
    print(f"# largest difference at {worst:+d} C")
    print(f"code = {code}")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"tc_ppm = {tc.box_tc_ppm(TEMPS, model_vref, reference=27):.3f}")


if __name__ == "__main__":
    main()
