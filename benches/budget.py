"""Output deviation from each device group's mismatch, one group at a time."""

import re
import sys

from satref import bench

MOS = r"sg13_lv_nmos|sg13_lv_pmos"

# group, cell, device model, gate net; the first match wins and the rest go
# to "rest". Cells and nets survive both the schematic (where the pair sits
# in pair_unit) and the flat extracted core, where instance names do not.
RULES = [
    ("pair", r"pair_unit", MOS, r".*"),
    ("pair", r"core", r"sg13_lv_nmos", r"x|y"),
    ("pair", r"core", r"sg13_lv_pmos", r"g"),
    ("amp", r"error_amp|bias_ota", MOS, r".*"),
    ("resistor", r".*", r"rppd", r".*"),
]
GROUPS = ["pair", "amp", "resistor", "rest"]
DEVICE = re.compile(r"^(x\S*)\s+(.*?)\s(sg13_lv_nmos|sg13_lv_pmos|rppd)(\s|$)", re.IGNORECASE)
REST_LIMIT_MV = 0.1


def group_of(cell, model, nodes):
    gate = nodes[1] if len(nodes) > 1 else ""
    for group, cells, models, gates in RULES:
        if re.fullmatch(cells, cell) and re.fullmatch(models, model) and (
                model == "rppd" or re.fullmatch(gates, gate)):
            return group
    return "rest"


def tag_netlist(text):
    """Give every kit device an mm_ok that follows its group's parameter.

    Returns the tagged text and the device count of each group.
    """
    lines, cell = [], None
    counts = dict.fromkeys(GROUPS, 0)
    for line in text.splitlines():
        header = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if header:
            cell = header.group(1).lower()
        device = DEVICE.match(line)
        if device and cell:
            group = group_of(cell, device.group(3).lower(), device.group(2).lower().split())
            counts[group] += 1
            line += f" mm_ok={{mm_{group}}}"
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def main():
    run = bench.Run.from_environment()
    text, counts = tag_netlist(run.netlist.read_text())
    tagged = run.folder / "cells_tagged.spice"
    tagged.write_text(text)
    for name in GROUPS:
        print(f"{name}_devices = {counts[name]}")
    empty = [name for name in GROUPS[:-1] if counts[name] == 0]
    if empty:
        sys.exit("no devices in group " + ", ".join(empty) + "; the grouping no longer matches the netlist")

    def output(case, kept):
        params = " ".join(f"mm_{name}={int(name in kept)}" for name in GROUPS)
        deck = bench.operating_deck(run, bench.DESIGN_CODE, run.vdd, run.temp, netlist=tagged, extra=[f".param {params}"])
        return bench.checked_output(deck, run, case, run.vdd)

    nominal = output("none", [])
    shares = {name: output(name, [name]) - nominal for name in GROUPS}
    total = output("all", GROUPS) - nominal

    for name in GROUPS:
        print(f"{name}_mv = {shares[name] * 1e3:.5f}")
    print(f"total_mv = {total * 1e3:.5f}")
    print(f"sum_mv = {sum(shares.values()) * 1e3:.5f}")
    if abs(shares["rest"]) * 1e3 > REST_LIMIT_MV:
        sys.exit(f"the ungrouped devices move VREF by {shares['rest'] * 1e3:.3f} mV, more than {REST_LIMIT_MV} mV")


if __name__ == "__main__":
    main()
