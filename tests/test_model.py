import subprocess
from pathlib import Path

import pytest

from satref import model_fit, ngspice

SOURCE = Path(__file__).resolve().parent.parent / "veriloga" / "satref.va"
PROBES = {"vref": "v(vref)", "vc": "@nref[vc_out]", "vp": "@nref[vp_out]", "ib": "@nref[ib_out]",
          "dvgs": "@nref[dvgs_out]"}
DIVIDER = {"r2c": 321e3, "r2p": 809e3, "rt_fixed": 97e3, "rt0": 43e3, "rt1": 86e3, "rt2": 172e3,
           "rt3": 344e3, "rt4": 688e3, "r1": 3.5e6, "ron_27": 2e3}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "satref.osdi"
    completed = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return target


def operating_point(osdi, folder, parameters, code=18, vdd=1.2, temp=27, name="model"):
    card = model_fit.model_card(parameters)
    levels = [(code >> bit) & 1 for bit in range(5)]
    deck = ["* satref model, one operating point", card, f"vsup vdd 0 dc {vdd}",
            *[f"vtrim{bit} trim{bit} 0 dc {level * vdd}" for bit, level in enumerate(levels)],
            "nref vdd 0 vref trim0 trim1 trim2 trim3 trim4 sref",
            ".control", f"pre_osdi {osdi}", f"option temp={temp}", "op",
            *[f"let {key} = {vector}" for key, vector in PROBES.items()], "print " + " ".join(PROBES),
            ".endc", ".end"]
    return ngspice.run("\n".join(deck) + "\n", folder, name, list(PROBES))


def test_open_arms_give_the_ptat_voltage_of_rp_over_rb(osdi, tmp_path):
    parameters = {"vos_27": 0, "rb_27": 40e3, "rp_27": 355e3, "r2c": 1e18, "r2p": 1e18}
    figures = operating_point(osdi, tmp_path, parameters)
    assert figures["vp"] == pytest.approx(355e3 / 40e3 * figures["dvgs"], rel=1e-6)
    assert figures["ib"] == pytest.approx(figures["dvgs"] / 40e3, rel=1e-6)
    assert abs(figures["vref"]) < 1e-6


def test_open_arms_follow_the_resistor_temperature_law(osdi, tmp_path):
    parameters = {"vos_27": 0, "rb_27": 40e3, "rb_t1": 1e-3, "rp_27": 355e3, "rp_t1": 2e-3, "r2c": 1e18, "r2p": 1e18}
    figures = operating_point(osdi, tmp_path, parameters, temp=85)
    ratio = 355e3 * (1 + 2e-3 * 58) / (40e3 * (1 + 1e-3 * 58))
    assert figures["vp"] == pytest.approx(ratio * figures["dvgs"], rel=1e-6)


@pytest.mark.parametrize("code", [0, 18, 31])
def test_output_is_the_divider_of_the_two_voltages(osdi, tmp_path, code):
    figures = operating_point(osdi, tmp_path, dict(DIVIDER), code=code)
    segments = [DIVIDER[f"rt{bit}"] for bit in range(5)]
    leg = model_fit.leg_value(code, DIVIDER["rt_fixed"], segments, DIVIDER["ron_27"])
    arms = DIVIDER["r2c"] * DIVIDER["r2p"] / (DIVIDER["r2c"] + DIVIDER["r2p"])
    thevenin = (figures["vc"] / DIVIDER["r2c"] + figures["vp"] / DIVIDER["r2p"]) * arms
    assert figures["vref"] == pytest.approx(thevenin * DIVIDER["r1"] / (DIVIDER["r1"] + arms + leg), rel=1e-5)


def test_output_rises_with_the_code(osdi, tmp_path):
    values = [operating_point(osdi, tmp_path, dict(DIVIDER), code=code, name=f"code{code}")["vref"]
              for code in (0, 1, 15, 16, 31)]
    assert values == sorted(values) and values[-1] > 1.2 * values[0]


def test_loading_of_x_raises_the_branch_current(osdi, tmp_path):
    loaded = operating_point(osdi, tmp_path, dict(DIVIDER), name="loaded")
    unloaded = operating_point(osdi, tmp_path, dict(DIVIDER, r2c=1e18, r2p=1e18), name="unloaded")
    assert loaded["ib"] > 1.02 * unloaded["ib"]


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_model_starts_live(osdi, tmp_path, temp):
    figures = operating_point(osdi, tmp_path, dict(DIVIDER), temp=temp)
    assert figures["ib"] > 1e-6 and 0.25 < figures["vref"] < 0.35


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        operating_point(tmp_path / "nothing.osdi", tmp_path, dict(DIVIDER))


def test_the_card_knows_every_parameter_of_the_module():
    known = model_fit.module_parameters(SOURCE)
    assert {"vc_27", "s2_t2", "rb_27", "div_t1", "ron_t2", "vstart"} <= known
    model_fit.model_card(DIVIDER, known=known)
    with pytest.raises(model_fit.ModelFitError, match="r3"):
        model_fit.model_card(dict(DIVIDER, r3=1e3), known=known)


def test_a_source_without_parameters_fails(tmp_path):
    source = tmp_path / "empty.va"
    source.write_text("module empty(a); inout a; electrical a; endmodule\n")
    with pytest.raises(model_fit.ModelFitError):
        model_fit.module_parameters(source)
    with pytest.raises(FileNotFoundError):
        model_fit.module_parameters(tmp_path / "missing.va")
