import math

import pytest
from scipy import optimize

from satref import model_fit
from satref.model_fit import ModelFitError

LAWS = {"vc": 0.297, "s1": 0.0362, "vy": 0.221, "s2": 0.0371, "i0": 1.9e-6, "vos": 0.4e-3,
        "iq": 3.2e-6, "mc": 0.05, "rp": 355e3}
LAWS["rb"] = (LAWS["vc"] + LAWS["vos"] - LAWS["vy"]) / LAWS["i0"]
RESISTORS = {"r2c": 321e3, "r2p": 809e3, "rt_fixed": 97e3, "rt0": 43.1e3, "rt1": 86.2e3, "rt2": 172.4e3,
             "rt3": 344.8e3, "rt4": 689.6e3, "r1": 3.5e6, "ron": 2.1e3}


def gate_voltage(law, slope, current, temp, laws):
    """Gate voltage of a device of the model at a current, drain factor included."""
    def error(voltage):
        factor = model_fit.drain_factor(voltage, temp) / model_fit.drain_factor(laws[law], temp)
        return laws["i0"] * math.exp((voltage - laws[law]) / laws[slope]) * factor - current
    return optimize.brentq(error, 0.01, 1.0, xtol=1e-15)


def fixture(laws, temp, inject, extract):
    """Core fixture figures that the model's own laws give, P loaded in base and injected."""
    base = {"vx": laws["vc"], "vy": laws["vy"], "vz": laws["vc"] + laws["vos"],
            "vp": (laws["i0"] - extract) * laws["rp"], "idd": 3 * laws["i0"] + laws["iq"],
            "inject": 0.0, "extract": extract}

    def loop(current):
        vx = gate_voltage("vc", "s1", current + inject, temp, laws)
        vz = current * laws["rb"] + gate_voltage("vy", "s2", current, temp, laws)
        return vz - vx - laws["vos"]
    moved = optimize.brentq(loop, 0.5 * laws["i0"], 2 * laws["i0"], xtol=1e-20)
    copy = moved * (1 - laws["mc"] * (moved / laws["i0"] - 1))
    injected = {"vx": gate_voltage("vc", "s1", moved + inject, temp, laws),
                "vy": gate_voltage("vy", "s2", moved, temp, laws),
                "vp": (copy - extract) * laws["rp"], "idd": 2 * moved + copy + laws["iq"],
                "inject": inject, "extract": extract}
    injected["vz"] = injected["vx"] + laws["vos"]
    unloaded = dict(base, vp=laws["i0"] * laws["rp"], extract=0.0)
    return model_fit.CorePoint(temp=temp, base=base, injected=injected, unloaded=unloaded)


def divider(resistors, vc=0.297, vp=0.675, codes=range(model_fit.CODES)):
    """Divider figures, taps included, of a leg with the given segments and switch."""
    points = {}
    for code in codes:
        segments = [resistors[f"rt{bit}"] for bit in range(5)]
        below = model_fit.leg_value(code, resistors["rt_fixed"], segments, resistors["ron"]) + resistors["r1"]
        conductance = 1 / resistors["r2c"] + 1 / resistors["r2p"] + 1 / below
        vn = (vc / resistors["r2c"] + vp / resistors["r2p"]) / conductance
        current = vn / below
        figures = {"vc": vc, "vp": vp, "vn": vn, "ic": (vc - vn) / resistors["r2c"], "ip": (vp - vn) / resistors["r2p"]}
        tap = vn - current * resistors["rt_fixed"]
        figures["vn4"] = tap
        for bit, name in zip(reversed(range(5)), ["vn3", "vn2", "vn1", "vn0", "vout"]):
            segment = segments[bit]
            if (code >> bit) & 1:
                segment = segment * resistors["ron"] / (segment + resistors["ron"])
            tap -= current * segment
            figures[name] = tap
        points[code] = figures
    return points


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_core_laws_give_back_the_laws_of_the_fixture(temp):
    laws = model_fit.core_laws(fixture(LAWS, temp, 0.2e-6, 0.3e-6))
    for name, value in LAWS.items():
        assert laws[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_a_slope_off_by_two_is_seen():
    doubled = dict(LAWS, s1=2 * LAWS["s1"], vy=LAWS["vy"] - 0.01)
    doubled["rb"] = (doubled["vc"] + doubled["vos"] - doubled["vy"]) / doubled["i0"]
    assert model_fit.core_laws(fixture(doubled, 27, 0.2e-6, 0.3e-6))["s1"] == pytest.approx(2 * LAWS["s1"], rel=1e-6)


def test_core_laws_fail_on_missing_or_garbled_figures():
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    del point.injected["vy"]
    with pytest.raises(ModelFitError, match="missing"):
        model_fit.core_laws(point)
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    point.base["vp"] = float("nan")
    with pytest.raises(ModelFitError, match="finite"):
        model_fit.core_laws(point)
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    point.base["vz"] = "0.3"
    with pytest.raises(ModelFitError, match="finite"):
        model_fit.core_laws(point)


def test_core_laws_fail_when_the_load_raises_p():
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    point.unloaded["vp"] = point.base["vp"] - 0.01
    with pytest.raises(ModelFitError, match="RP"):
        model_fit.core_laws(point)


def test_core_laws_fail_when_p_is_not_loaded():
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    point.base["extract"] = 0.0
    with pytest.raises(ModelFitError, match="draw more current"):
        model_fit.core_laws(point)


def test_core_laws_fail_when_the_injection_moves_nothing():
    point = fixture(LAWS, 27, 0.2e-6, 0.3e-6)
    point.injected = dict(point.base)
    with pytest.raises(ModelFitError):
        model_fit.core_laws(point)


def test_divider_gives_back_its_resistors():
    found, errors = model_fit.divider_resistors(divider(RESISTORS))
    assert sorted(errors) == list(range(32)) and max(abs(error) for error in errors.values()) < 1e-9
    for name, value in RESISTORS.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_divider_gives_back_its_resistors_from_the_end_codes():
    found, _ = model_fit.divider_resistors(divider(RESISTORS, codes=[0, 31]))
    assert found["ron"] == pytest.approx(RESISTORS["ron"], rel=1e-6)


def test_divider_fit_needs_every_bit_on_and_off():
    with pytest.raises(ModelFitError, match="both on and off"):
        model_fit.divider_resistors(divider(RESISTORS, codes=[0, 18]))


def test_divider_fails_when_a_switch_raises_its_segment():
    points = divider(RESISTORS, codes=[0, 31])
    points[0]["vn0"], points[31]["vn0"] = points[31]["vn0"], points[0]["vn0"]
    with pytest.raises(ModelFitError):
        model_fit.divider_resistors(points)


def test_divider_fails_on_garbled_figures():
    points = divider(RESISTORS)
    points[18]["ic"] = float("inf")
    with pytest.raises(ModelFitError, match="finite"):
        model_fit.divider_resistors(points)
    with pytest.raises(ModelFitError, match="no divider points"):
        model_fit.divider_resistors({})


def test_temperature_polynomial_is_exact_through_four_points():
    temps = [-20, 15, 50, 85]
    values = [0.5 + 2e-3 * (t - 27) - 4e-6 * (t - 27) ** 2 + 3e-8 * (t - 27) ** 3 for t in temps]
    assert model_fit.temperature_polynomial(temps, values) == pytest.approx((0.5, 2e-3, -4e-6, 3e-8), rel=1e-8)
    assert model_fit.relative_polynomial(temps, [2 * value for value in values]) == pytest.approx(
        (1.0, 4e-3, -8e-6, 6e-8), rel=1e-8)


@pytest.mark.parametrize("temps, values", [([-20, 27, 85], [1, 2, 3]), ([-20, 27, 27, 85], [1, 2, 3, 4]),
                                           ([-20, 15, 50, 85], [1, float("nan"), 2, 3]),
                                           ([-20, 15, 50, 85], [1, 2, 3])])
def test_temperature_polynomial_fails_on_bad_sweeps(temps, values):
    with pytest.raises(ModelFitError):
        model_fit.temperature_polynomial(temps, values)


def test_model_parameters_need_the_same_temperatures():
    core = {t: LAWS for t in (-20, 15, 50, 85)}
    with pytest.raises(ModelFitError, match="differ"):
        model_fit.model_parameters(core, {t: RESISTORS for t in (-20, 15, 50, 70)})


def test_model_card_holds_every_parameter():
    core = {t: LAWS for t in (-20, 15, 50, 85)}
    resistors = {t: RESISTORS for t in (-20, 15, 50, 85)}
    card = model_fit.model_card(model_fit.model_parameters(core, resistors))
    assert card.startswith(".model sref satref ")
    fields = dict(field.split("=") for field in card.split()[3:])
    assert float(fields["vc_27"]) == 0.297 and float(fields["r1"]) == 3.5e6
    assert abs(float(fields["rb_t1"])) < 1e-15 and abs(float(fields["div_t2"])) < 1e-15
    assert set(fields) >= {"ron_27", "ron_t1", "ron_t3", "rt_fixed", "rt4", "iq_t3", "vos_27", "div_t3"}


@pytest.mark.parametrize("model, transistors, expected", [
    ([0.300, 0.301, 0.2995], [0.300, 0.3002, 0.2990], (0.8e-3, 27)),
    ([0.300, 0.3002, 0.2990], [0.300, 0.301, 0.2995], (0.8e-3, 27)),
    ([0.3004, 0.300, 0.2980], [0.300, 0.300, 0.300], (2.0e-3, 85)),
    ([0.300, 0.300, 0.300], [0.3004, 0.300, 0.2980], (2.0e-3, 85)),
])
def test_largest_error_picks_the_worst_in_both_orders(model, transistors, expected):
    error, temp = model_fit.largest_error([-20, 27, 85], model, transistors)
    assert error == pytest.approx(expected[0], rel=1e-9)
    assert temp == expected[1]


def test_largest_error_fails_on_missing_or_garbled_values():
    with pytest.raises(ModelFitError):
        model_fit.largest_error([-20, 27, 85], [0.3, 0.3], [0.3, 0.3, 0.3])
    with pytest.raises(ModelFitError):
        model_fit.largest_error([-20, 27, 85], [0.3, float("nan"), 0.3], [0.3, 0.3, 0.3])
    with pytest.raises(ModelFitError):
        model_fit.largest_error([], [], [])
