import json
import os
import re

import klayout.db as db
import pytest

from layout import rules

WIDE_RULES = [rule for rule in rules.RULES if isinstance(rule, rules.WideSpace)]
TIE = [("Activ.drawing", (0, 0, 1, 1)), ("pSD.drawing", (-0.2, -0.2, 1.2, 1.2))]


def draw(path, shapes, cells=("cell",)):
    layers = rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*layers[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def measure(tmp_path, name, shapes):
    cell = rules.load(draw(tmp_path / "cell.gds", shapes), rules.kit_layers())
    rule = next(rule for rule in rules.RULES if rule.name == name)
    return rules.measure(rule, cell)


def nplus(left, bottom, right, top):
    return ("Activ.drawing", (left, bottom, right, top))


# kit tables

def test_layers_from_kit():
    layers = rules.kit_layers()
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["pSD.drawing"] == (14, 0)
    assert layers["NWell.drawing"] == (31, 0)
    assert layers["Metal1.drawing"] == (8, 0)
    assert layers["Metal5.drawing"] == (67, 0)
    assert layers["TopMetal2.drawing"] == (134, 0)


def test_bounds_match_kit_deck():
    path = os.path.join(os.environ["PDK_ROOT"], rules.KIT,
                        "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    with open(path) as stream:
        values = json.load(stream)["drc_rules"]
    for rule in rules.RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule.name).replace(".", "_")
        if isinstance(rule, rules.Reach):
            assert values[key] == rule.bound
        else:
            assert (values[key], values[key + "_w"], values[key + "_cr"]) == (rule.space, rule.width, rule.run)


# LU.b

@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("shape", ["island", "strip"])
def test_latchup_distance(tmp_path, distance, count, shape):
    far = 1 + distance
    near = far - 1 if shape == "island" else 2
    finding = measure(tmp_path, "LU.b", TIE + [nplus(near, 0, far, 1)])
    assert finding.count == count
    assert finding.value == pytest.approx(distance, abs=0.002)
    assert finding.where[0] == pytest.approx(far, abs=0.01)


def test_latchup_inside_nwell(tmp_path):
    finding = measure(tmp_path, "LU.b", [nplus(0, 0, 1, 1), ("NWell.drawing", (-1, -1, 2, 2))])
    assert finding.count == 0


def test_latchup_without_tie(tmp_path):
    assert measure(tmp_path, "LU.b", [nplus(0, 0, 1, 1)]).count == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_worst_place(tmp_path, reverse):
    areas = [nplus(21, 0, 22, 1), nplus(0, 25, 1, 26)]
    finding = measure(tmp_path, "LU.b", TIE + (areas[::-1] if reverse else areas))
    assert finding.count == 2
    assert finding.value == pytest.approx(25, abs=0.002)
    assert finding.where[1] == pytest.approx(26, abs=0.01)


# wide-metal spacing

def pair(rule, width, gap, run):
    """A line of the given width and a line at the width threshold above it, side by side for run."""
    narrow = min(width, rule.width)
    return [
        (rule.layer, (0, 0, run + 2, width)),
        (rule.layer, (1, width + gap, 1 + run, width + gap + narrow)),
    ]


def cases():
    for rule in WIDE_RULES:
        wide, long = rule.width + 0.01, rule.run + 0.01
        yield rule, wide, rule.space, long, 0
        yield rule, wide, rule.space - 0.01, long, 1
        yield rule, rule.width, rule.space - 0.01, long, 0
        yield rule, wide, rule.space - 0.01, rule.run, 0


@pytest.mark.parametrize("rule, width, gap, run, count", list(cases()),
                         ids=lambda value: value.name if isinstance(value, rules.WideSpace) else None)
def test_wide_space(tmp_path, rule, width, gap, run, count):
    finding = measure(tmp_path, rule.name, pair(rule, width, gap, run))
    assert finding.count == count
    if count:
        assert finding.value == pytest.approx(gap, abs=0.0015)


def test_two_wide_lines_count_once(tmp_path):
    rule = next(rule for rule in WIDE_RULES if rule.name == "M2.e")
    shapes = [(rule.layer, (0, 0, 5, 1)), (rule.layer, (0, 1.23, 5, 2.23))]
    finding = measure(tmp_path, "M2.e", shapes)
    assert (finding.count, finding.value) == (1, pytest.approx(0.23, abs=0.0015))


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_space_worst_place(tmp_path, reverse):
    rule = next(rule for rule in WIDE_RULES if rule.name == "M2.e")
    lines = [(rule.layer, (1, 1.23, 3, 1.43)), (rule.layer, (1, -0.42, 3, -0.22))]
    shapes = [(rule.layer, (0, 0, 4, 1))] + (lines[::-1] if reverse else lines)
    finding = measure(tmp_path, "M2.e", shapes)
    assert finding.count == 2
    assert finding.value == pytest.approx(0.22, abs=0.0015)
    assert finding.where[1] < 0


# command line

def test_clean_cell_passes(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", TIE + [nplus(2, 0, 10, 1), ("Metal1.drawing", (0, 0, 5, 1))])
    assert rules.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines] == [rule.name for rule in rules.RULES]
    assert all(" violations 0 " in line for line in lines)


def test_violation_fails(tmp_path, capsys):
    path = draw(tmp_path / "far.gds", TIE + [nplus(2, 0, 30, 1)])
    assert rules.main([path]) == 1
    assert "cell LU.b bound 20 um violations 1 worst distance 29.000 um" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "missing.gds")]) != 0
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, capsys, garble):
    path = tmp_path / "garbled.gds"
    if garble == "text":
        path.write_text("this is not a layout\n")
    else:
        whole = open(draw(tmp_path / "whole.gds", TIE), "rb").read()
        path.write_bytes(whole[: len(whole) // 2])
    assert rules.main([str(path)]) != 0
    assert capsys.readouterr().err


@pytest.mark.parametrize("cells, message", [((), "no top cell"), (("cell",), "empty"), (("one", "two"), "2 top cells")])
def test_layout_without_one_drawn_top_fails(tmp_path, capsys, cells, message):
    path = draw(tmp_path / "odd.gds", [], cells)
    assert rules.main([path]) != 0
    assert message in capsys.readouterr().err


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "good.gds", TIE + [nplus(2, 0, 10, 1)])
    assert rules.main([good, str(tmp_path / "missing.gds")]) != 0
