#!/usr/bin/env python3
# ============================================================================
# stress_pairs.py
# Terminal pairs of every thin-oxide NFET in a bench
# ============================================================================
"""Write the probes of the stress bench from the netlists it simulates.

The bench deck is flattened through its own includes, the netlisted leaf
cells and the kit's standard cells, and every nfet_01v8 (and nfet_01v8_lvt)
under a project block gives its six terminal pairs, body included. Two
ngspice control fragments are written: one that saves the nets and one that
leaves the largest pair voltage in max_pair_v. Run from the project root.
"""

import argparse
import os
import pathlib
import re
import sys

THIN_NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
KIT_DEVICE = "sky130_fd_pr__"
KIT_CELL = "sky130_fd_sc_"
GROUND = ("0", "gnd")
PARAMETER = re.compile(r"\s[A-Za-z_][\w.]*\s*=")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def logical_lines(text, has_title):
    """Join continuations and drop comments, title and control blocks."""
    lines = text.splitlines()
    if has_title and lines:
        lines = lines[1:]
    joined = []
    in_control = False
    for raw in lines:
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def head_words(line):
    """Name, nets and cell of an instance or .subckt line, before its parameters."""
    match = PARAMETER.search(line)
    head = line[:match.start()] if match else line
    return head.lower().split()


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []

    def read(self, path, root, has_title=False):
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist {path} is missing")
        current = None
        for line in logical_lines(path.read_text(), has_title):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                if len(words) < 2:
                    raise NetlistError(f"{path}: .include without a file")
                name = words[1].strip("'\"").replace("$ROOT", str(root))
                self.read(pathlib.Path(name) if os.path.isabs(name) else path.parent / name, root)
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
                head = head_words(line)
                if len(head) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                current = (head[1], head[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                self.subckts[current[0]] = (current[1], current[2])
                current = None
            elif keyword.startswith("x"):
                head = head_words(line)
                if len(head) < 3:
                    raise NetlistError(f"{path}: instance without nets: {line!r}")
                instance = (head[0], head[1:-1], head[-1])
                (current[2] if current is not None else self.top).append(instance)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")

    def read_kit_cells(self, path, wanted):
        """Add the definitions of the named standard cells from the kit's library."""
        kit = Netlist()
        kit.read(path, pathlib.Path(path).parent)
        for name in wanted:
            if name not in kit.subckts:
                raise NetlistError(f"standard cell {name} is not in {path}")
            self.subckts[name] = kit.subckts[name]

    def kit_cells_used(self):
        cells = set()
        for _, instances in self.subckts.values():
            cells.update(cell for _, _, cell in instances if cell.startswith(KIT_CELL))
        return cells


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
def flat_net(net, prefix, mapping, flat=False):
    if net in GROUND:
        return "0"
    if net in mapping:
        return mapping[net]
    if flat:
        return prefix + net.rstrip("#")
    return prefix + net


def thin_nfets(netlist, drawn=()):
    """Every thin-oxide NFET under the bench's project blocks, as (path, d, g, s, b).

    A drawn cell is simulated as its flat extraction, in which a net n of its
    child x1 is named x1_n, so nets below a drawn cell are named that way.
    The extraction also drops the '#' that ends the kit cells' internal nets
    (a_27_47# of a child x2 is x2_a_27_47).
    """
    devices = []

    def walk(cell, path, prefix, mapping, depth, flat):
        if depth > 20:
            raise NetlistError(f"{path}: subcircuits nest too deep")
        ports, instances = netlist.subckts[cell]
        flat = flat or cell in drawn
        for name, nets, child in instances:
            nets = [flat_net(net, prefix, mapping, flat) for net in nets]
            here = f"{path}.{name}"
            child_prefix = f"{prefix}{name}_" if flat else f"{here}."
            if child in THIN_NFETS:
                if len(nets) != 4:
                    raise NetlistError(f"{here}: {child} needs four terminals")
                devices.append((here, *nets))
            elif child.startswith(KIT_DEVICE):
                continue
            elif child in netlist.subckts:
                expected = netlist.subckts[child][0]
                if len(nets) != len(expected):
                    raise NetlistError(f"{here}: {len(nets)} nets for the {len(expected)} ports of {child}")
                walk(child, here, child_prefix, dict(zip(expected, nets)), depth + 1, flat)
            else:
                raise NetlistError(f"{here}: no netlist defines {child}")

    blocks = 0
    for name, nets, cell in netlist.top:
        if cell.startswith(KIT_CELL) or cell.startswith(KIT_DEVICE):
            continue
        if cell not in netlist.subckts:
            raise NetlistError(f"{name}: no netlist defines {cell}")
        ports = netlist.subckts[cell][0]
        if len(nets) != len(ports):
            raise NetlistError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        nets = ["0" if net in GROUND else net for net in nets]
        walk(cell, name, name + ".", dict(zip(ports, nets)), 0, False)
        blocks += 1
    if not blocks:
        raise NetlistError("the bench holds no project block")
    if not devices:
        raise NetlistError("no nfet_01v8 found under the bench's blocks")
    return devices


def terminal_pairs(devices):
    """Distinct unordered net pairs across the terminals of each device."""
    pairs = set()
    for _, *terminals in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                a, b = terminals[first], terminals[second]
                if a != b:
                    pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def probe(net):
    return "0" if net == "0" else f"v({net})"


def save_fragment(pairs):
    nets = sorted({net for pair in pairs for net in pair if net != "0"})
    lines = ["* Generated by benches/stress_pairs.py. Do not edit."]
    for start in range(0, len(nets), 6):
        lines.append("save " + " ".join(probe(net) for net in nets[start:start + 6]))
    return "\n".join(lines) + "\n"


def check_fragment(pairs, device_count):
    lines = ["* Generated by benches/stress_pairs.py. Do not edit.",
             f"* {device_count} devices, {len(pairs)} distinct pairs",
             "let max_pair_v = -1",
             "set max_pair = none"]
    for a, b in pairs:
        lines.append(f"let span = vecmax(abs({probe(a)} - {probe(b)}))")
        lines.append("if span gt max_pair_v")
        lines.append("  let max_pair_v = span")
        lines.append(f"  set max_pair = \"{a} {b}\"")
        lines.append(f"  let max_pair_trace = {probe(a)} - {probe(b)}")
        lines.append("end")
    lines.append(f"let pair_count = {len(pairs)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--netlists", default="build/spice")
    parser.add_argument("--kit-cells", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/stress")
    parser.add_argument("--drawn", action="append", default=[],
                        help="a cell simulated as its flat extraction")
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root).resolve()
    netlist = Netlist()
    leaves = sorted(pathlib.Path(args.netlists).glob("*.spice"))
    if not leaves:
        raise NetlistError(f"no netlists in {args.netlists}")
    for leaf in leaves:
        netlist.read(leaf, root)
    netlist.read(args.deck, root, has_title=True)
    netlist.read_kit_cells(args.kit_cells, netlist.kit_cells_used())

    devices = thin_nfets(netlist, set(args.drawn))
    pairs = terminal_pairs(devices)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "save.spice").write_text(save_fragment(pairs))
    (out / "pairs.spice").write_text(check_fragment(pairs, len(devices)))
    print(f"{len(devices)} thin-oxide NFETs, {len(pairs)} pairs in {out}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"stress_pairs: {error}")
