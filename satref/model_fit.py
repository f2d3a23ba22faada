"""Parameters of the Verilog-A model from block simulations at four or more temperatures."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS_ZERO = 273.15
NOMINAL = 27.0
BITS = 5
CODES = 1 << BITS


class ModelFitError(ValueError):
    """Block figures that cannot give the model's parameters."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + CELSIUS_ZERO)


def drain_factor(voltage, temp):
    """Drain factor 1 - exp(-V / VT) of a diode-connected device in weak inversion."""
    return 1 - math.exp(-voltage / thermal_voltage(temp))


def _finite(name, figures, keys):
    values = {}
    for key in keys:
        if key not in figures:
            raise ModelFitError(f"{name}: figure '{key}' is missing")
        value = figures[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelFitError(f"{name}: figure '{key}' is not a finite number: {value!r}")
        values[key] = float(value)
    return values


def _positive(name, value):
    if not value > 0:
        raise ModelFitError(f"{name} must be positive, got {value:.6g}")
    return value


@dataclass
class CorePoint:
    """The core fixture at one temperature, each case a map of figures.

    In base P is loaded as the summing arm loads it, in injected X is fed as
    well, and in unloaded neither. Each case holds the node voltages, the
    supply current, the current fed into X (inject) and the current drawn
    from P (extract).
    """

    temp: float
    base: dict
    injected: dict
    unloaded: dict


CORE_FIGURES = ["vx", "vy", "vz", "vp", "idd", "inject", "extract"]


def core_laws(point):
    """Core parameters at one temperature.

    The change of V(P) between the loaded and the unloaded case gives RP as
    P sees it, and with it the copy into P, which is the branch current i0
    by definition. RB is the drop across it over i0. Feeding X moves the
    branch current by the ratio of the drops across RB, and with the drain
    factor of each device this gives the slopes s1 of M1 and s2 of M2. The
    copy into P at that current gives the loss mc of the mirror per relative
    rise of the branch current.
    """
    base = _finite("core fixture as built", point.base, CORE_FIGURES)
    injected = _finite("core fixture with X fed", point.injected, CORE_FIGURES)
    unloaded = _finite("core fixture unloaded", point.unloaded, CORE_FIGURES)
    temp = point.temp

    load = base["extract"] - unloaded["extract"]
    if not load > 0:
        raise ModelFitError(f"the base case must draw more current from P than the unloaded one, got {load:.6g} A")
    rp = _positive("RP from the load at P", (unloaded["vp"] - base["vp"]) / load)
    i0 = _positive("branch current", base["vp"] / rp + base["extract"])
    rb = _positive("RB", (base["vz"] - base["vy"]) / i0)
    moved = _positive("branch current with X fed", (injected["vz"] - injected["vy"]) / rb)
    rise = moved / i0 - 1
    if rise == 0 or injected["inject"] - base["inject"] <= 0:
        raise ModelFitError("feeding X did not move the branch current")

    def slope(name, v_base, v_moved, current_ratio):
        for voltage in (v_base, v_moved):
            _positive(f"{name} gate voltage", voltage)
        log_ratio = math.log(current_ratio) - math.log(drain_factor(v_moved, temp) / drain_factor(v_base, temp))
        if log_ratio == 0:
            raise ModelFitError(f"{name}: feeding X did not move its current")
        return _positive(f"{name} slope", (v_moved - v_base) / log_ratio)

    copy = (injected["vp"] / rp + injected["extract"]) / moved
    return {
        "vc": base["vx"],
        "s1": slope("M1", base["vx"], injected["vx"], (moved + injected["inject"]) / (i0 + base["inject"])),
        "vy": base["vy"],
        "s2": slope("M2", base["vy"], injected["vy"], moved / i0),
        "i0": i0,
        "vos": base["vz"] - base["vx"],
        "iq": base["idd"] - 3 * i0,
        "mc": (1 - copy) / rise,
        "rb": rb,
        "rp": rp,
    }


TAPS = ["vn", "vn4", "vn3", "vn2", "vn1", "vn0", "vout"]
DIVIDER_FIGURES = ["vc", "vp", "ic", "ip", *TAPS]


def divider_resistors(points):
    """Arms, R1 and the trimmed leg at one temperature from a map of code to figures.

    Each entry holds the source voltages at the arms (vc, vp), the currents
    that they deliver (ic, ip), and the voltages of N, of the taps between
    the segments of the leg (vn4 to vn0) and of VREF with no load. Every
    segment is read alone, because at its ends the leg shows only the sum of
    a segment and its switch. Returns the resistors and, for each code, the
    relative error of the fitted leg against the measured one.
    """
    if not points:
        raise ModelFitError("no divider points")
    arms = {"r2c": [], "r2p": [], "r1": [], "rt_fixed": []}
    off = {bit: [] for bit in range(BITS)}
    on = {bit: [] for bit in range(BITS)}
    leg = {}
    for code, figures in sorted(points.items()):
        if not 0 <= code < CODES:
            raise ModelFitError(f"trim code {code} is outside 0 to {CODES - 1}")
        values = _finite(f"divider at code {code}", figures, DIVIDER_FIGURES)
        current = _positive(f"leg current at code {code}", values["ic"] + values["ip"])
        arms["r2c"].append(_positive("R2C", (values["vc"] - values["vn"]) / values["ic"]))
        arms["r2p"].append(_positive("R2P", (values["vp"] - values["vn"]) / values["ip"]))
        arms["r1"].append(_positive("R1", values["vout"] / current))
        arms["rt_fixed"].append(_positive("fixed segment", (values["vn"] - values["vn4"]) / current))
        for bit in range(BITS):
            upper, lower = TAPS[BITS - bit], TAPS[BITS - bit + 1]
            segment = _positive(f"segment {bit} at code {code}", (values[upper] - values[lower]) / current)
            (on if (code >> bit) & 1 else off)[bit].append(segment)
        leg[code] = (values["vn"] - values["vout"]) / current

    resistors = {name: float(np.mean(values)) for name, values in arms.items()}
    switches = []
    for bit in range(BITS):
        if not off[bit] or not on[bit]:
            raise ModelFitError(f"bit {bit} is not seen both on and off; the fit needs codes 0 and {CODES - 1}")
        segment, shorted = float(np.mean(off[bit])), float(np.mean(on[bit]))
        if not shorted < segment:
            raise ModelFitError(f"segment {bit} does not fall when its switch is on")
        resistors[f"rt{bit}"] = segment
        switches.append(segment * shorted / (segment - shorted))
    resistors["ron"] = float(np.mean(switches))

    segments = [resistors[f"rt{bit}"] for bit in range(BITS)]
    errors = {code: leg_value(code, resistors["rt_fixed"], segments, resistors["ron"]) / value - 1
              for code, value in leg.items()}
    return resistors, errors


def leg_value(code, fixed, segments, ron):
    """RT at a code: the fixed segment, and each binary segment alone or beside its switch."""
    total = fixed
    for bit, segment in enumerate(segments):
        total += segment * ron / (segment + ron) if (code >> bit) & 1 else segment
    return total


DEGREE = 3


def temperature_polynomial(temps, values):
    """Coefficients (v27, t1, t2, t3) of v = v27 + t1 dT + t2 dT^2 + t3 dT^3 about 27 C.

    Exact through four temperatures, a least-squares fit through more.
    """
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.size != values.size:
        raise ModelFitError(f"{temps.size} temperatures but {values.size} values")
    if temps.size < DEGREE + 1:
        raise ModelFitError(f"a temperature polynomial needs {DEGREE + 1} temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ModelFitError("temperatures and values must be finite")
    if np.unique(temps).size != temps.size:
        raise ModelFitError("duplicate temperatures")
    coefficients = np.polyfit(temps - NOMINAL, values, DEGREE)[::-1]
    return tuple(float(value) for value in coefficients)


def relative_polynomial(temps, values):
    """Coefficients (r27, tc1, tc2, tc3) of r = r27 (1 + tc1 dT + tc2 dT^2 + tc3 dT^3)."""
    r27, *rest = temperature_polynomial(temps, values)
    _positive("value at 27 C", r27)
    return (r27, *(value / r27 for value in rest))


ABSOLUTE = ["vc", "s1", "vy", "s2", "i0", "vos", "iq", "mc"]
RELATIVE = ["rb", "rp", "ron"]
DIVIDER = ["r2c", "r2p", "rt_fixed", "rt0", "rt1", "rt2", "rt3", "rt4", "r1"]


def model_parameters(core, divider):
    """Model card parameters from core laws and divider resistors, each a map of temperature to values."""
    temps = sorted(core)
    if sorted(divider) != temps:
        raise ModelFitError(f"core temperatures {temps} and divider temperatures {sorted(divider)} differ")
    parameters = {}
    suffixes = ("27", "t1", "t2", "t3")
    for name in ABSOLUTE:
        for suffix, value in zip(suffixes, temperature_polynomial(temps, [core[t][name] for t in temps])):
            parameters[f"{name}_{suffix}"] = value
    for name in RELATIVE:
        source = divider if name == "ron" else core
        for suffix, value in zip(suffixes, relative_polynomial(temps, [source[t][name] for t in temps])):
            parameters[f"{name}_{suffix}"] = value

    # one temperature law for every rppd of the divider, from their mean relative value
    relative = []
    for name in DIVIDER:
        r27 = relative_polynomial(temps, [divider[t][name] for t in temps])[0]
        parameters[name] = r27
        relative.append([divider[t][name] / r27 for t in temps])
    _, parameters["div_t1"], parameters["div_t2"], parameters["div_t3"] = relative_polynomial(
        temps, np.mean(relative, axis=0))
    return parameters


def module_parameters(source):
    """Names of the real parameters that a Verilog-A source declares."""
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE)
    if not names:
        raise ModelFitError(f"{source} declares no parameters")
    return set(names)


def model_card(parameters, name="sref", known=None):
    """A .model line of the satref module with every parameter.

    ngspice ignores an unknown model parameter without a word, so with known
    (the module's own names) an unknown one is refused here.
    """
    if known is not None:
        unknown = sorted(set(parameters) - set(known))
        if unknown:
            raise ModelFitError(f"the model has no parameters {unknown}")
    fields = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} satref {fields}"


def largest_error(temps, model, transistors):
    """Largest absolute difference of two sweeps and the temperature where it falls."""
    temps = list(temps)
    if not temps or len(model) != len(temps) or len(transistors) != len(temps):
        raise ModelFitError(f"{len(temps)} temperatures, {len(model)} model and {len(transistors)} transistor values")
    differences = []
    for temp, ours, theirs in zip(temps, model, transistors):
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise ModelFitError(f"a value at {temp} C is not finite")
        differences.append((abs(ours - theirs), temp))
    error, temp = max(differences, key=lambda item: item[0])
    return error, temp
