import numpy as np
import pytest

from benches import ramps, startup

TIME = np.linspace(0, 1.2e-3, 12001)
RAMP = 1e-3
VDD = np.minimum(TIME / RAMP, 1.0) * 1.1


def ramp_record(start_at, settled=0.3):
    """VREF dead until start_at, then a 10 us rise to settled, on a 1 ms supply ramp."""
    rise = np.clip((TIME - start_at) / 10e-6, 0.0, 1.0)
    return {"time": TIME, "v(vdd)": VDD, "v(vref)": settled * rise}


@pytest.mark.parametrize("start_at", [0.3e-3, 0.6e-3, 0.8e-3])
def test_settled_supply_known_ramp(start_at):
    # VREF enters the 1% band 9.9 us after it starts rising
    expected = 1.1 * (start_at + 9.9e-6) / RAMP
    assert ramps.settled_supply(ramp_record(start_at), 0.3) == pytest.approx(expected, rel=1e-3)


def test_settled_supply_refuses_a_part_that_never_settles():
    record = ramp_record(0.6e-3, settled=0.28)
    with pytest.raises(ValueError):
        ramps.settled_supply(record, 0.3)


def release_record(injector, kick):
    count = 5
    return {"v(vdd)": np.full(count, 1.32), "v(xdut.xsu.s)": np.full(count, 1.2),
            "v(xdut.xsu.h)": np.zeros(count),
            startup.INJECTOR: np.linspace(2e-6, injector, count),
            startup.KICK: np.linspace(1e-6, kick, count)}


@pytest.mark.parametrize("injector, kick, larger", [
    (3e-9, 0.5e-9, 3.0),
    (0.5e-9, 3e-9, 3.0),
    (-4e-9, 1e-9, 4.0),
])
def test_release_takes_the_larger_end_current(injector, kick, larger, capsys):
    assert startup.release("ramp", release_record(injector, kick)) == pytest.approx(larger)
    printed = capsys.readouterr().out
    assert "ramp_sense_drop_mv = 120.0" in printed
    assert "ramp_vh_end = 0.0000" in printed


def test_release_reads_the_end_not_the_firing():
    # both devices carried microamperes during the start and nothing at the end
    assert startup.release("live_rail", release_record(0.0, 0.0)) == 0.0


def test_release_needs_both_currents():
    record = release_record(1e-9, 1e-9)
    del record[startup.KICK]
    with pytest.raises(KeyError):
        startup.release("ramp", record)


def firing_record(levels):
    time = np.arange(len(levels)) * 1e-6
    return {"time": time, "v(xdut.xsu.h)": np.array(levels) * 1.1}


@pytest.mark.parametrize("levels, expected", [
    ([0, 0, 1, 1, 0, 0], 1),
    ([0, 1, 0, 1, 0, 1, 0], 3),
    ([0, 1, 0.5, 1, 0], 1),
    ([0, 0, 0.5, 0, 0], 0),
])
def test_firings_count_full_swings_of_h(levels, expected):
    assert startup.firings(firing_record(levels), 1.1) == expected
