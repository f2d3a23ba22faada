"""Testbench decks around the satref top cell, run inside a sign-off command."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from satref import live, netlist, ngspice, trim, waveform

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "satref.sp"

# operating points start from a guess of the live state; transients never do
NODESET = ROOT / "benches" / "nodeset.inc"
OPTRAN = "optran 1 0 0 1u 100u 10u"

# untrimmed design point: the code nearest 300 mV at tt, 1.2 V, 27 C
DESIGN_CODE = 16
CODES = 32
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
TARGET = 0.300

# the supply and the trim pins are driven through real source impedances
SUPPLY_OHMS = 10
TRIM_OHMS = 1000
LOAD = "2p"
RAMP = 10e-6

# limits of a live operating point, in volts and amperes, from the decks' own check
LIVE_LIMITS = live.limits()
MAX_LOOP_ERROR = LIVE_LIMITS.max_loop_mv / 1e3
MIN_GATE_DROP = LIVE_LIMITS.min_gate_drop_v
MIN_SUPPLY_CURRENT = LIVE_LIMITS.min_supply_ua / 1e6
MAX_SUPPLY_CURRENT = LIVE_LIMITS.max_supply_ua / 1e6


class CheckError(ngspice.SimulationError):
    """An operating point is not the live state of the reference."""


@dataclass
class Run:
    """Where and at which conditions a sign-off command runs."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    corner: str

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by the sign-off command: " + ", ".join(missing) + " unset")
        return cls(folder=Path(os.environ["SIGNOFF_DIR"]), header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]), corner=os.environ["SIGNOFF_CORNER"])


def post_folder(deck):
    """Run folder of a post script, which the sign-off command runs after deck."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError(f"SIGNOFF_DIR is unset; run this through signoff after {deck}")
    return Path(folder)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(5)]


def trim_pins(code, vdd):
    """Sources of the five trim pins, each through its source impedance.

    With code None the pins follow the bits of the bench's code source, so
    a dc sweep of vcode steps through the codes.
    """
    lines = [] if code is not None else ["vcode code 0 dc 0"]
    levels = code_bits(code) if code is not None else [None] * 5
    for bit, level in enumerate(levels):
        if level is None:
            lines.append(f"btrim{bit} tsrc{bit} 0 v = {vdd:g} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))")
        else:
            lines.append(f"vtrim{bit} tsrc{bit} 0 dc {level * vdd:g}")
        lines.append(f"rtrim{bit} tsrc{bit} trim{bit} {TRIM_OHMS}")
    return lines


def testbench(run, code, vdd, supply="dc", netlist=None, extra=(), ramp=RAMP):
    """Deck lines up to the analysis: models, cells, top, supply, trim pins and load.

    supply is "dc", "ac" for a dc supply that is also the unit ac source, or
    "ramp" for a linear rise from 0 V over ramp seconds. code None leaves
    the code to a sweep of vcode.
    """
    title = "every code" if code is None else f"code {code}"
    lines = [f"* satref at {title}, {vdd} V",
             f".include {run.header}",
             f".include {netlist or run.netlist}",
             f".include {TOP}"]

    if supply == "dc":
        lines.append(f"vsup vin 0 dc {vdd}")
    elif supply == "ac":
        lines.append(f"vsup vin 0 dc {vdd} ac 1")
    elif supply == "ramp":
        lines.append(f"vsup vin 0 pwl(0 0 {ramp:g} {vdd})")
    else:
        raise ValueError(f"unknown supply '{supply}'")
    lines.append(f"rsup vin vdd {SUPPLY_OHMS}")

    lines.extend(trim_pins(code, vdd))

    lines.append("xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref")
    lines.append(f"cload vref 0 {LOAD}")
    lines.extend(extra)
    return lines


PROBES = {"vref": "v(vref)", "vx": "v(xdut.x)", "vz": "v(xdut.z)", "vg": "v(xdut.g)", "idd": "i(vsup)",
          "vdd": "v(vdd)", "va": "v(xdut.a)", "vq": "v(xdut.q)", "vy": "v(xdut.y)", "vp": "v(xdut.p)"}


def checked_figures(deck, run, name, vdd):
    """Run a deck whose control block ends in an op, check the state, return its probes."""
    end = deck.index(".endc")
    deck = deck[:end] + probe_lines() + ["print " + " ".join(PROBES)] + deck[end:]
    figures = ngspice.run("\n".join(deck) + "\n", run.folder, name, list(PROBES))
    check(figures, vdd, name)
    return figures


def checked_output(deck, run, name, vdd):
    """VREF of a checked operating point deck."""
    return checked_figures(deck, run, name, vdd)["vref"]


def operating_deck(run, code, vdd, temp, netlist=None, extra=()):
    """An operating point at one temperature, from the live-state guess."""
    guess = [f".param vdd={vdd:g}", f".include {NODESET}"]
    lines = testbench(run, code, vdd, netlist=netlist, extra=[*guess, *extra])
    return lines + [".control", f"option temp={temp}", OPTRAN, "op", ".endc", ".end"]


def operating_point(run, code, vdd, temp, name):
    """Output voltage of a checked operating point, in volts."""
    return solve_alone(run, code, vdd, temp, name)["vref"]


def check(figures, vdd, name):
    """Raise CheckError unless the operating point is the live state."""
    check_state(figures["vz"] - figures["vx"], vdd - figures["vg"], -figures["idd"], name)


def check_state(loop_error, gate_drop, supply_current, name):
    """Raise CheckError unless V(Z) - V(X), VDD - V(g) and the supply current are those of the live state."""
    problems = []
    if abs(loop_error) > MAX_LOOP_ERROR:
        problems.append(f"core loop open, V(Z) - V(X) = {loop_error * 1e3:.2f} mV")
    if gate_drop < MIN_GATE_DROP:
        problems.append(f"head gate only {gate_drop:.3f} V below the supply")
    if not MIN_SUPPLY_CURRENT < supply_current < MAX_SUPPLY_CURRENT:
        problems.append(f"supply current {supply_current * 1e6:.2f} uA")
    if problems:
        raise CheckError(f"{name}: not the live state: " + "; ".join(problems))


@dataclass
class LiveProbes:
    """Kit MOS whose own operating point shows the live state after any analysis."""

    plus: netlist.Device
    minus: netlist.Device
    head: netlist.Device
    supplied: list

    def names(self):
        """ngspice names of each probe's value."""
        values = [f"@{self.plus.path}[vgs]", f"@{self.minus.path}[vgs]", f"@{self.head.path}[vgs]"]
        return values + [f"@{device.path}[ids]" for device in self.supplied]

    def lines(self):
        """ngspice lines that print each probe's value."""
        return [f"print {name}" for name in self.names()]

    def check(self, figures, name):
        """Raise CheckError unless the printed values are those of the live state.

        Both halves of the error amplifier's pair share their source, so the
        difference of their Vsg is V(Z) - V(X); a head's Vsg is VDD - V(g);
        and the supply current is the sum of the drain currents of every MOS
        with one end on VDD.
        """
        def value(device, name):
            return figures[f"@{device.path}[{name}]"]

        loop_error = value(self.minus, "vgs") - value(self.plus, "vgs")
        gate_drop = value(self.head, "vgs")
        supply_current = sum(abs(value(device, "ids")) for device in self.supplied)
        print(f"# live state on this solve: V(Z) - V(X) {loop_error * 1e3:.3f} mV, VDD - V(g) {gate_drop:.4f} V, "
              f"supply {supply_current * 1e6:.3f} uA from {len(self.supplied)} devices")
        check_state(loop_error, gate_drop, supply_current, name)


def live_probes(text):
    """The error amplifier's pair, a head and the devices fed from VDD, by their nets in the top cell.

    text holds the cells and the top cell. Raises netlist.NetlistError when
    a probe has no device.
    """
    found = netlist.devices(text)
    pmos = [device for device in found if device.kind == "pmos"]
    pairs = [(plus, minus) for plus in pmos if plus.gate == "z"
             for minus in pmos if minus.gate == "x" and minus.source == plus.source]
    heads = [device for device in pmos if device.gate == "g" and "vdd" in (device.source, device.drain)]
    supplied = [device for device in found if (device.source == "vdd") != (device.drain == "vdd")]
    if not pairs:
        raise netlist.NetlistError("no PMOS pair gated by Z and X with a shared source")
    if not heads:
        raise netlist.NetlistError("no PMOS gated by g with one end on VDD")
    return LiveProbes(*pairs[0], heads[0], supplied)


def probe_lines():
    """Control lines that keep every probe of the last solve under its key."""
    return [f"let {key} = {vector}" for key, vector in PROBES.items()]


def solve_alone(run, code, vdd, temp, name):
    """Probes of one checked operating point in its own process, from the live-state guess."""
    return checked_figures(operating_deck(run, code, vdd, temp), run, name, vdd)


class CodeTable:
    """Checked probes at every code, from one dc sweep of the bench's code source.

    Each code starts from the solution of the one below it. A code whose
    solve is not the live state, or every code of a sweep that failed, is
    solved again from the guess in its own process when it is asked for.
    """

    # Once the first code needs the transient operating point, ngspice 45
    # leaves the sources at zero and every later code takes one too (15 s a
    # code at slow_hot), so the sweep is stopped at the second.
    TRANSIENT_OP = (re.compile(r"Transient op started"), 2)

    def __init__(self, run, vdd, temp, name="codes"):
        self.run, self.vdd, self.temp, self.name = run, vdd, temp, name
        self.solved = self.sweep()

    def sweep(self):
        guess = [f".param vdd={self.vdd:g}", f".include {NODESET}"]
        deck = testbench(self.run, None, self.vdd, extra=guess)
        deck += [".control", f"option temp={self.temp}", OPTRAN, f"dc vcode 0 {CODES - 1} 1",
                 *probe_lines(), "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {self.name}.txt " + " ".join(PROBES), ".endc", ".end"]
        try:
            ngspice.run("\n".join(deck) + "\n", self.run.folder, self.name, [], give_up=self.TRANSIENT_OP)
            columns = waveform.read_columns(self.run.folder / f"{self.name}.txt", ["v-sweep", *PROBES])
        except (ngspice.SimulationError, ValueError) as failure:
            print(f"# {self.name}: the sweep failed, so each code is solved alone: {failure}")
            return {}
        if not np.array_equal(columns[:, 0], np.arange(CODES)):
            raise ngspice.SimulationError(f"{self.name}: the sweep did not step through codes 0 to {CODES - 1}")

        solved = {}
        for code in range(CODES):
            figures = dict(zip(PROBES, columns[code, 1:]))
            try:
                check(figures, self.vdd, f"{self.name}, code {code}")
            except CheckError as failure:
                print(f"# {failure}; solved alone if the search asks for it")
                continue
            solved[code] = figures
        return solved

    def __getitem__(self, code):
        if code not in self.solved:
            self.solved[code] = solve_alone(self.run, code, self.vdd, self.temp, f"{self.name}_code{code:02d}")
        return self.solved[code]

    def vref(self, code):
        return self[code]["vref"]


def trim_table(run):
    """The codes at 1.2 V and 27 C."""
    return CodeTable(run, TRIM_VDD, TRIM_TEMP)


def trimmed_code(run, table=None):
    """Code and 1.2 V, 27 C output of the trim search on the code table; an untrimmable sample keeps its nearer end code."""
    if table is None:
        table = trim_table(run)
    try:
        result = trim.search_code(table.vref, TARGET, 0, CODES - 1)
    except trim.TrimRangeError as failure:
        print(f"# target out of reach: {failure}")
        result = failure.nearest
    return result
