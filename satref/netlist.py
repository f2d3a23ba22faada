"""Kit MOS devices of the satref top cell, found by their nets in a SPICE netlist."""

import re
from dataclasses import dataclass

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(ValueError):
    """The netlist lacks a subcircuit or a device that a probe needs."""


@dataclass(frozen=True)
class Device:
    """One kit MOS, its ngspice path for @ queries and its nets as seen from the top cell."""

    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """Lines of a netlist in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and its x instances as (name, nets, model)."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (ports, [])
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"instance without nets or model: '{line}'")
            current[1].append((words[0], plain[:-1], plain[-1]))
    return cells


def devices(text, top="satref", instance="xdut"):
    """Every kit MOS under the top cell placed as instance, nets named as in the top cell."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path, nets):
        for name, connections, model in cells[cell][1]:
            here = [nets.get(net, f"{path[len(instance) + 1:]}.{net}" if path != instance else net)
                    for net in connections]
            if model in MOS:
                if len(here) != 4:
                    raise NetlistError(f"{path}.{name}: {len(here)} nets on a MOS")
                found.append(Device(f"n.{path}.{name}.n{model}", MOS[model], *here))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(here):
                    raise NetlistError(f"{path}.{name}: {len(here)} nets for the {len(ports)} ports of {model}")
                walk(model, f"{path}.{name}", dict(zip(ports, here)))

    walk(top, instance, {port: port for port in cells[top][0]})
    return found
