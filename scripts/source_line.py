#!/usr/bin/env python3
"""Current probes of the kit MOS that carry the core's source-line current, or a block's supply current.

The kit's lv MOS reports its channel current positive whichever diffusion the
netlist names as drain, so the probes add up to the current out of the source
line or out of the supply.
"""

import argparse
import sys

NMOS = "sg13_lv_nmos"
KIT = (NMOS, "sg13_lv_pmos")
SOURCE_LINE = "vssc"
GROUND = "vss"


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt, names and nodes in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {current[0]} is not closed before {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and words[0].startswith("x"):
            current[2].append(words)
    if current:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return found


def devices(library, name, nets, path):
    """Yield (instance path, kit model, [d, g, s, b]) of every kit MOS below one subcircuit."""
    ports, elements = library[name]
    if len(nets) != len(ports):
        raise NetlistError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))
    for words in elements:
        positional = [word for word in words[1:] if "=" not in word]
        model, nodes = positional[-1], positional[:-1]
        local = [mapping.get(node, f"{path}.{node}") for node in nodes]
        instance = f"{path}.{words[0]}"
        if model in KIT:
            if len(local) != 4:
                raise NetlistError(f"{instance}: a kit MOS needs four nodes")
            yield instance, model, local
        elif model in library:
            yield from devices(library, model, local, instance)


def source_line_devices(text, path):
    library = subcircuits(text)
    if "core" not in library:
        raise NetlistError("the netlist has no subcircuit core")
    ports, _ = library["core"]
    found = []
    for instance, model, (drain, _, source, _) in devices(library, "core", ports, path.lower()):
        if model != NMOS:
            continue
        internal = f"{path.lower()}.{SOURCE_LINE}"
        ends = {drain, source}
        if ends == {internal, GROUND}:
            found.append((instance, model))
    if not found:
        raise NetlistError("no NMOS of the core joins the source line to VSS")
    return found


def supply_devices(text, cell, path, supply="vdd"):
    """Every kit MOS below one instance of CELL with exactly one diffusion on its SUPPLY port."""
    library = subcircuits(text)
    if cell not in library:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, _ = library[cell]
    if supply not in ports:
        raise NetlistError(f"subcircuit {cell} has no port {supply}")
    net = f"{path.lower()}.{supply}"
    nets = [f"{path.lower()}.{port}" for port in ports]
    found = []
    for instance, model, (drain, _, source, _) in devices(library, cell, nets, path.lower()):
        if (drain == net) != (source == net):
            found.append((instance, model))
    if not found:
        raise NetlistError(f"no device of {cell} has a diffusion on {supply}")
    return found


def probe(instance, model=NMOS):
    return f"@n.{instance}.n{model}[ids]"


def save_line(found):
    return " ".join(probe(instance, model) for instance, model in found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/source_line.py")
    parser.add_argument("--supply", metavar="CELL")
    parser.add_argument("path")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        text = ""
        for netlist in arguments.netlists:
            with open(netlist) as handle:
                text += handle.read() + "\n"
        if arguments.supply:
            found = supply_devices(text, arguments.supply.lower(), arguments.path)
        else:
            found = source_line_devices(text, arguments.path)
    except (OSError, NetlistError) as error:
        print(f"source_line: {error}", file=sys.stderr)
        return 1
    print(save_line(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
