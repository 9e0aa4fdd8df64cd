"""Energy per bit by block: the current that each block draws from the IP's VDD, from its own devices.

Every DC path from VDD runs through a device or resistor with a terminal on VDD, and over a run the capacitors'
currents average out, so a block's supply current is the sum, over its devices that touch VDD, of the current
into that terminal: the channel current `ids` of a transistor (into the drain; minus it at the source) and the
current `i` of a resistor (from its first node to its second). The blocks are the receiver level's instances;
the sum of all of them is checked against the supply's own current.
"""

import re

from . import spice
from .corner import BenchError

# the receiver level's and the pins' instances, grouped as the datasheet reports them
BLOCKS = {
    "xodt_dq": "ODT, DQ", "xodt_post": "ODT, DQ", "xodt_t": "ODT, DQS_T", "xodt_c": "ODT, DQS_C",
    "xgate_dq": "mode gates", "xgate_post": "mode gates", "xgate_t": "mode gates", "xgate_c": "mode gates",
    "xsplit": "mode gates",
    "xctle": "CTLE", "xslicer_e": "slicers", "xslicer_o": "slicers",
    "xstrobe": "strobe path", "xdemux": "demux",
    "xreplica": "replica and comparator", "xcal_cmp": "replica and comparator",
}
TOP_BLOCK = "receiver level"


def cells_of(text):
    """{name: (ports, body lines)} of every .subckt in text, lower case."""
    found = {}
    for name, lines in spice.subcircuits(text.lower()).items():
        ports = [word for word in lines[0].split()[2:] if "=" not in word]
        found[name] = (ports, [line.split(";")[0].strip() for line in lines[1:]
                               if line.strip() and not line.lstrip().startswith(("*", ".ends"))])
    return found


def supply_branches(text, top="munodt_rx", path="xrx", supply="vdd"):
    """(vector, sign, block) for each device of the top instance with a terminal on its supply port."""
    cells = cells_of(text)
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the receiver's netlist")
    ports, _ = cells[top]
    if supply not in ports:
        raise BenchError(f"{top} has no port {supply}")
    branches = []

    def walk(name, where, nets, block):
        _, body = cells[name]
        for line in body:
            words = line.split()
            kind = words[0][0]
            if kind == "n":
                drain, source = nets.get(words[1]), nets.get(words[3])
                vector = f"@n.{where}.{words[0]}[ids]"
                if drain == "SUPPLY":
                    branches.append((vector, 1.0, block or TOP_BLOCK))
                elif source == "SUPPLY":
                    branches.append((vector, -1.0, block or TOP_BLOCK))
            elif kind == "r":
                first, second = nets.get(words[1]), nets.get(words[2])
                vector = f"@r.{where}.{words[0]}[i]"
                if first == "SUPPLY" and second != "SUPPLY":
                    branches.append((vector, 1.0, block or TOP_BLOCK))
                elif second == "SUPPLY" and first != "SUPPLY":
                    branches.append((vector, -1.0, block or TOP_BLOCK))
            elif kind == "x":
                child = spice.instance_cell(line)
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                if child not in cells:
                    raise BenchError(f"{where}.{words[0]} instantiates {child}, which has no .subckt")
                child_ports, _ = cells[child]
                if len(child_ports) != len(nodes):
                    raise BenchError(f"{where}.{words[0]} gives {len(nodes)} nodes to {child}'s {len(child_ports)}")
                inner = {port: nets.get(node, f"{where}.{node}") for port, node in zip(child_ports, nodes)}
                walk(child, f"{where}.{words[0]}", inner, block or BLOCKS.get(words[0], words[0]))

    walk(top, path, {port: ("SUPPLY" if port == supply else f"{path}.{port}") for port in ports}, None)
    if not branches:
        raise BenchError(f"no device of {top} touches {supply}")
    return branches


def save_lines(branches, per_line=16):
    """.save lines for the branches' vectors, a few a line."""
    names = sorted({vector for vector, _, _ in branches})
    return [".save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)]


def figure_name(block):
    """A block's name as a figure's: lower case, words joined by underscores."""
    return re.sub(r"\W+", "_", block.lower()).strip("_")


def control_lines(branches, file="blocks.txt"):
    """ngspice .control lines that sum each block's drawn current into one vector and write them to file, and
    the blocks in the order of its columns. The branches' vectors must be saved."""
    blocks = sorted({block for _, _, block in branches})
    names = {block: "blk_" + figure_name(block) for block in blocks}
    lines = [f"let {name} = 0 * time" for name in names.values()]
    for vector, sign, block in branches:
        lines.append(f"let {names[block]} = {names[block]} {'+' if sign > 0 else '-'} {vector}")
    lines.append(f"wrdata {file} " + " ".join(names.values()))
    return blocks, lines
