"""Leakage of every input state at the DC operating point"""

import itertools

from reaxt.characterise import deck

NAME = "leak"


class LeakageError(Exception):
    pass


def states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def figure(index):
    return f"{NAME}{index}"


def deck_text(cell, corner, netlist):
    """One copy of the cell for each input state, each with its own sources, and the power that all of them deliver."""
    lines = [
        f"* REAXT leakage of {cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include \"{netlist}\"",
        f".temp {corner.temp:g}",
        "",
    ]
    prints = []
    for index, state in enumerate(states(cell)):
        nodes = {pin: f"{deck.node(pin)}_{index}" for pin in (*cell.inputs, *cell.outputs, "VDD", "VSS")}
        lines.append(f"* state {''.join(map(str, state))}")
        lines.append(f"VVDD_{index} {nodes['VDD']} 0 {corner.vdd:g}")
        lines.append(f"VVSS_{index} {nodes['VSS']} 0 0")
        for pin, level in zip(cell.inputs, state):
            lines.append(f"V{deck.node(pin)}_{index} {nodes[pin]} 0 {level * corner.vdd:g}")
        lines.append(f"XDUT{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        sources = [(f"VVDD_{index}", corner.vdd)] + [(f"V{deck.node(pin)}_{index}", level * corner.vdd)
                                                      for pin, level in zip(cell.inputs, state) if level]
        power = " + ".join(f"{volts:g} * i({name})" for name, volts in sources)
        prints.append(f"let {figure(index)} = -({power})")
        prints.append(f"echo \"{figure(index)} = $&{figure(index)}\"")
    lines += ["", ".control", "stop after 10000", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"
