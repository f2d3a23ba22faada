import pytest

from satref import bench, netlist

CELLS = """\
* cells
.subckt pair_unit d g s b
xl1 d g n1 b sg13_lv_nmos w=20u l=0.3u ng=5
xl2 n1 g s b sg13_lv_nmos w=20u l=0.3u ng=5
.ends pair_unit
.subckt core vdd vss g a x z y q nb pb
X18 vdd g a vdd sg13_lv_pmos ad=0.51p w=1.5u
+ l=6u pre_layout=0
X19 q g vdd vdd sg13_lv_pmos w=1.5u l=6u
X20 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=6u
xrs1 a x vss rppd w=1u l=980u
xm1 x x vss vss pair_unit
.ends core
.subckt error_amp vdd vss inp inn out pb
xmt s pb vdd vdd sg13_lv_pmos w=1u l=4u   ; tail
xmin1 o1 inp s vdd sg13_lv_pmos w=16u l=5u ng=2
xmin2 d2 inn s vdd sg13_lv_pmos w=16u l=5u ng=2
xcc cz out cap_cmim w=11.5u l=11.5u
.ends error_amp
.subckt divider vss x out trim0
xsw0 x trim0 out vss sg13_lv_nmos w=1u l=0.2u
.ends divider
"""

TOP = """\
.subckt satref vdd vss vref trim0
xcore vdd vss g a x z y q nb pb core
xea vdd vss z x g pb error_amp
xdiv vss x vref trim0 divider
.ends satref
"""


def test_devices_follow_the_hierarchy():
    found = {device.path: device for device in netlist.devices(CELLS + TOP)}
    assert found["n.xdut.xcore.xm1.xl1.nsg13_lv_nmos"] == netlist.Device(
        "n.xdut.xcore.xm1.xl1.nsg13_lv_nmos", "nmos", "x", "x", "xcore.xm1.n1", "vss")
    assert found["n.xdut.xea.xmin1.nsg13_lv_pmos"].source == "xea.s"
    assert found["n.xdut.xea.xmin1.nsg13_lv_pmos"].gate == "z"
    assert found["n.xdut.xcore.x18.nsg13_lv_pmos"].source == "a"
    assert found["n.xdut.xdiv.xsw0.nsg13_lv_nmos"].gate == "trim0"
    assert len(found) == 9


def test_devices_need_the_top_cell():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(CELLS)


@pytest.mark.parametrize("text", [
    CELLS.replace("xm1 x x vss vss pair_unit", "xm1 x x vss pair_unit"),
    CELLS.replace("xmt s pb vdd vdd sg13_lv_pmos", "xmt s pb vdd sg13_lv_pmos"),
    "+ w=1u\n" + CELLS,
])
def test_devices_garbled_netlist(text):
    with pytest.raises(netlist.NetlistError):
        netlist.devices(text + TOP)


def test_probes_pick_the_pair_a_head_and_the_supplied_devices():
    probes = bench.live_probes(CELLS + TOP)
    assert probes.plus.path == "n.xdut.xea.xmin1.nsg13_lv_pmos"
    assert probes.minus.path == "n.xdut.xea.xmin2.nsg13_lv_pmos"
    assert probes.head.path == "n.xdut.xcore.x18.nsg13_lv_pmos"
    # the dummy has both ends on VDD and the divider switch only its gate net
    assert sorted(device.path for device in probes.supplied) == [
        "n.xdut.xcore.x18.nsg13_lv_pmos", "n.xdut.xcore.x19.nsg13_lv_pmos", "n.xdut.xea.xmt.nsg13_lv_pmos"]


@pytest.mark.parametrize("old, new", [
    ("xmin2 d2 inn s vdd", "xmin2 d2 inn s2 vdd"),
    ("xmin1 o1 inp s vdd", "xmin1 o1 inn s vdd"),
    ("X18 vdd g a vdd", "X18 vdd pb a vdd"),
])
def test_probes_missing_device(old, new):
    text = CELLS.replace(old, new)
    if old.startswith("X18"):
        text = text.replace("X19 q g vdd vdd", "X19 q pb vdd vdd")
    with pytest.raises(netlist.NetlistError):
        bench.live_probes(text + TOP)


def figures_of(probes, plus=0.430, minus=0.4302, head=0.60, currents=(1.8e-6, 0.9e-6, 0.5e-6)):
    figures = {f"@{probes.plus.path}[vgs]": plus, f"@{probes.minus.path}[vgs]": minus,
               f"@{probes.head.path}[vgs]": head}
    figures.update({f"@{device.path}[ids]": value for device, value in zip(probes.supplied, currents)})
    return figures


def test_probe_lines_print_every_value():
    probes = bench.live_probes(CELLS + TOP)
    assert probes.lines()[0] == "print @n.xdut.xea.xmin1.nsg13_lv_pmos[vgs]"
    assert sorted(probes.names()) == sorted(figures_of(probes))


def test_probes_accept_the_live_state(capsys):
    probes = bench.live_probes(CELLS + TOP)
    probes.check(figures_of(probes, currents=(1.8e-6, -0.9e-6, 0.5e-6)), "live")
    out = capsys.readouterr().out
    assert "V(Z) - V(X) 0.200 mV" in out
    assert "VDD - V(g) 0.6000 V" in out
    assert "supply 3.200 uA from 3 devices" in out


@pytest.mark.parametrize("change", [
    {"plus": 0.424},
    {"minus": 0.424},
    {"head": 0.05},
    {"currents": (1e-9, 1e-9, 1e-9)},
    {"currents": (20e-6, 20e-6, 0.0)},
])
def test_probes_refuse_dead_or_stuck_states(change):
    probes = bench.live_probes(CELLS + TOP)
    with pytest.raises(bench.CheckError):
        probes.check(figures_of(probes, **change), "stuck")


def test_noise_deck_reads_the_probes_after_the_analysis():
    from benches import noise

    class Run:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = 1.2

    probes = bench.live_probes(CELLS + TOP)
    lines = noise.noise_deck(Run(), probes)
    assert "vsup vin 0 dc 1.2 ac 1" in lines
    analysis = lines.index("noise v(vref) vsup dec 20 10 100k")
    assert lines.index(bench.OPTRAN) < analysis
    assert all(lines.index(line) > analysis for line in probes.lines())
    assert "reset" not in lines
