"""Output deviation from each device group's mismatch, one group at a time."""

import re

from satref import bench

# devices whose mismatch each share keeps; the rest go to "rest"
GROUPS = {
    "pair": {"core": r"xm1|xm2\w*|xmp1\w*", "ptat_mirror": r"xmpt\w*"},
    "amp": {"error_amp": r"xm\w*", "bias_ota": r"xm\w*"},
    "resistor": {"*": r"xr\w*"},
}
DEVICE = re.compile(r"^(x\w+)\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd)(\s|$)")


def group_of(cell, instance):
    for group, cells in GROUPS.items():
        for name, pattern in cells.items():
            if name in (cell, "*") and re.fullmatch(pattern, instance):
                return group
    return "rest"


def tag_netlist(text):
    """Give every kit device an mm_ok that follows its group's parameter."""
    lines, cell = [], None
    for line in text.splitlines():
        header = re.match(r"^\.subckt\s+(\w+)", line, re.IGNORECASE)
        if header:
            cell = header.group(1)
        device = DEVICE.match(line)
        if device and cell:
            line += f" mm_ok={{mm_{group_of(cell, device.group(1))}}}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    run = bench.Run.from_environment()
    tagged = run.folder / "cells_tagged.spice"
    tagged.write_text(tag_netlist(run.netlist.read_text()))
    names = list(GROUPS) + ["rest"]

    def output(case, kept):
        params = " ".join(f"mm_{name}={int(name in kept)}" for name in names)
        deck = bench.testbench(run, bench.DESIGN_CODE, run.vdd, netlist=tagged, extra=[f".param {params}"])
        deck += [".control", "op", ".endc", ".end"]
        return bench.checked_output(deck, run, case, run.vdd)

    nominal = output("none", [])
    shares = {name: output(name, [name]) - nominal for name in names}
    total = output("all", names) - nominal

    for name in names:
        print(f"{name}_mv = {shares[name] * 1e3:.5f}")
    print(f"total_mv = {total * 1e3:.5f}")
    print(f"sum_mv = {sum(shares.values()) * 1e3:.5f}")


if __name__ == "__main__":
    main()
