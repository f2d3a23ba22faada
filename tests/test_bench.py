import pytest

from benches import budget
from satref import bench

LIVE = {"vref": 0.3004, "vx": 0.2861, "vz": 0.2865, "vg": 0.566, "idd": -8.9e-6}


def test_code_bits_lsb_first():
    assert bench.code_bits(18) == [0, 1, 0, 0, 1]
    assert bench.code_bits(1) == [1, 0, 0, 0, 0]
    assert bench.code_bits(31) == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_bits_out_of_range(code):
    with pytest.raises(ValueError):
        bench.code_bits(code)


def test_check_accepts_live_state():
    bench.check(LIVE, 1.2, "live")


@pytest.mark.parametrize("change", [
    {"vz": 0.2861 + 6e-3},
    {"vz": 0.2861 - 6e-3},
    {"vg": 1.0},
    {"idd": -0.06e-6},
    {"idd": +8.9e-6},
    {"idd": -40e-6},
])
def test_check_rejects_dead_or_stuck_states(change):
    with pytest.raises(bench.CheckError):
        bench.check({**LIVE, **change}, 1.2, "stuck")


class Run:
    header = "header.spice"
    netlist = "cells.spice"


def test_testbench_drives_pins_of_the_code():
    lines = bench.testbench(Run(), 18, 1.1)
    assert "vtrim1 tsrc1 0 dc 1.1" in lines
    assert "vtrim4 tsrc4 0 dc 1.1" in lines
    assert "vtrim0 tsrc0 0 dc 0" in lines
    assert "rsup vin vdd 10" in lines
    assert "cload vref 0 2p" in lines
    assert any(line.startswith("vsup vin 0 dc 1.1") for line in lines)


def test_testbench_ramp_and_unknown_supply():
    assert "vsup vin 0 pwl(0 0 1e-05 1.2)" in bench.testbench(Run(), 0, 1.2, supply="ramp")
    assert "vsup vin 0 pwl(0 0 0.01 1.32)" in bench.testbench(Run(), 0, 1.32, supply="ramp", ramp=10e-3)
    with pytest.raises(ValueError):
        bench.testbench(Run(), 0, 1.2, supply="step")


NETLIST = """\
.subckt pair_unit d g s b
xl1 d g n1 b sg13_lv_nmos w=20u l=0.3u ng=5
.ends pair_unit
.subckt core vdd vss g a x z y q nb pb
xmp1a a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmpda vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=6u
xrs1 a x vss rppd w=1u l=980u
xm1 x x vss vss pair_unit
X12 xm1_n1 x vss vss sg13_lv_nmos ad=0.68p w=4u l=0.3u
xmnb nb nb vss vss sg13_lv_nmos w=1u l=4u
cwa a vss 10f
.ends core
.subckt error_amp vdd vss inp inn out pb
xmin1 o1 inp s vdd sg13_lv_pmos w=8u l=5u
xcc cz out cap_cmim w=11.5u l=11.5u
.ends error_amp
.subckt startup vdd vss g pb
xms s g vdd vdd sg13_lv_pmos w=0.5u l=6u
.ends startup
"""


def test_budget_groups_each_device():
    text, counts = budget.tag_netlist(NETLIST)
    tagged = text.splitlines()
    assert tagged[1].endswith("mm_ok={mm_pair}")
    assert tagged[4].endswith("mm_ok={mm_pair}")
    assert tagged[5].endswith("mm_ok={mm_rest}")
    assert tagged[6].endswith("mm_ok={mm_resistor}")
    assert tagged[7] == "xm1 x x vss vss pair_unit"
    assert tagged[8].endswith("mm_ok={mm_pair}")
    assert tagged[9].endswith("mm_ok={mm_rest}")
    assert tagged[10] == "cwa a vss 10f"
    assert tagged[13].endswith("mm_ok={mm_amp}")
    assert tagged[14] == "xcc cz out cap_cmim w=11.5u l=11.5u"
    assert tagged[17].endswith("mm_ok={mm_rest}")
    assert counts == {"pair": 3, "amp": 1, "resistor": 1, "rest": 3}


def test_budget_gate_net_decides_in_the_core():
    assert budget.group_of("core", "sg13_lv_nmos", ["y", "y", "vss", "vss"]) == "pair"
    assert budget.group_of("core", "sg13_lv_nmos", ["pb", "nb", "vss", "vss"]) == "rest"
    assert budget.group_of("core", "sg13_lv_pmos", ["q", "g", "vdd", "vdd"]) == "pair"
    assert budget.group_of("core", "sg13_lv_pmos", ["pb", "pb", "vdd", "vdd"]) == "rest"
    assert budget.group_of("startup", "sg13_lv_pmos", ["s", "g", "vdd", "vdd"]) == "rest"


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        bench.Run.from_environment()


class Table(dict):
    """Outputs by code, read as the trim bench reads its code table."""

    vref = dict.__getitem__


def test_largest_step_uses_both_neighbours():
    from benches import trim as trim_bench
    from satref.trim import TrimResult

    table = Table({17: 0.297, 18: 0.300, 19: 0.3036})
    assert trim_bench.largest_step_pct(TrimResult(18, 0.300, 0.300), table) == pytest.approx(1.2)
    table = Table({17: 0.2964, 18: 0.300, 19: 0.303})
    assert trim_bench.largest_step_pct(TrimResult(18, 0.300, 0.300), table) == pytest.approx(1.2)


def test_largest_step_at_the_end_code():
    from benches import trim as trim_bench
    from satref.trim import TrimResult

    table = Table({0: 0.255, 30: 0.340, 31: 0.344})
    assert trim_bench.largest_step_pct(TrimResult(31, 0.344, 0.300), table) == pytest.approx(0.4 / 34.4 * 100)


def test_end_names_carry_supply_and_temperature():
    from benches import trim as trim_bench

    names = [trim_bench.end_name(vdd, temp) for vdd, temp in trim_bench.ENDS]
    assert names == ["vout_110_m20_mv", "vout_110_85_mv", "vout_132_m20_mv", "vout_132_85_mv"]


def swept_level(line, code):
    """Level of one pin from its behavioural source line at a code."""
    import math

    expression = line.split("v = ", 1)[1].replace("v(code)", str(float(code)))
    return eval(expression, {"floor": math.floor})


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_swept_pins_follow_the_bits_of_every_code(vdd):
    lines = bench.testbench(Run(), None, vdd)
    assert "vcode code 0 dc 0" in lines
    sources = [next(line for line in lines if line.startswith(f"btrim{bit} ")) for bit in range(5)]
    assert all(f"rtrim{bit} tsrc{bit} trim{bit} 1000" in lines for bit in range(5))
    for code in range(bench.CODES):
        levels = [swept_level(source, code) for source in sources]
        assert levels == [level * vdd for level in bench.code_bits(code)]


def test_fixed_code_has_no_code_source():
    lines = bench.testbench(Run(), 18, 1.2)
    assert not any(line.startswith(("vcode", "btrim")) for line in lines)


def test_operating_deck_starts_from_the_live_guess():
    lines = bench.operating_deck(Run(), 18, 1.2, -20)
    assert ".param vdd=1.2" in lines
    assert any(line.startswith(".include") and line.endswith("nodeset.inc") for line in lines)
    control = lines[lines.index(".control"):]
    assert control[:4] == [".control", "option temp=-20", bench.OPTRAN, "op"]
    assert lines.index(".param vdd=1.2") < lines.index(".control")
