import pytest

from satref import live


def test_limits_of_the_benches_check():
    limits = live.limits()
    assert limits.max_loop_mv == 5.0
    assert limits.min_gate_drop_v == 0.25
    assert limits.min_supply_ua == 3.0
    assert limits.max_supply_ua == 30.0


def check_text(**changes):
    lines = {"max_loop_mv": "5", "min_gate_drop_v": "0.25", "min_supply_ua": "3", "max_supply_ua": "30"}
    lines.update(changes)
    text = ["* live-state check", "set where = \"here\""]
    text += [f"set {name} = {value}" for name, value in lines.items() if value is not None]
    return "\n".join(text + ["if loop_mv gt $max_loop_mv", "  set dead", "end"]) + "\n"


def test_limits_of_a_written_check(tmp_path):
    path = tmp_path / "live_state.inc"
    path.write_text(check_text(max_loop_mv="2.5", max_supply_ua="40"))
    assert live.limits(path) == live.LiveLimits(2.5, 0.25, 3.0, 40.0)


@pytest.mark.parametrize("name", ["max_loop_mv", "min_gate_drop_v", "min_supply_ua", "max_supply_ua"])
def test_missing_limit_fails(tmp_path, name):
    path = tmp_path / "live_state.inc"
    path.write_text(check_text(**{name: None}))
    with pytest.raises(live.LimitError, match=name):
        live.limits(path)


@pytest.mark.parametrize("value", ["5m", "five", "", "nan", "$limit"])
def test_garbled_limit_fails(tmp_path, value):
    path = tmp_path / "live_state.inc"
    path.write_text(check_text(max_loop_mv=value))
    with pytest.raises(live.LimitError, match="max_loop_mv"):
        live.limits(path)


def test_repeated_limit_fails(tmp_path):
    path = tmp_path / "live_state.inc"
    path.write_text(check_text() + "set min_supply_ua = 2\n")
    with pytest.raises(live.LimitError, match="second time"):
        live.limits(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        live.limits(tmp_path / "live_state.inc")
