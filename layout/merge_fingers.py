#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py - parallel fingers of an extraction merged by schematic name
# ==============================================================================

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

# Terminals of each kit device, with the pair that may be exchanged
DEVICES = {
    "sg13_hv_nmos": (("d", "g", "s", "b"), (0, 2)),
    "sg13_hv_pmos": (("d", "g", "s", "b"), (0, 2)),
    "sg13_lv_nmos": (("d", "g", "s", "b"), (0, 2)),
    "sg13_lv_pmos": (("d", "g", "s", "b"), (0, 2)),
    "npn13g2": (("c", "b", "e", "bn"), None),
    "rppd": (("1", "2", "bn"), (0, 1)),
    "cap_cmim": (("1", "2"), None),
}
MOS_JUNCTIONS = (("ad", "as"), ("pd", "ps"))
SIZES = ("w", "l")                   # compared within TOLERANCE, the rest exactly
TOLERANCE = 0.01
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MergeError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def split_instance(tokens):
    nodes = [token for token in tokens[1:] if "=" not in token]
    parameters = OrderedDict()
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
    return nodes[:-1], nodes[-1].lower(), parameters


def read_subcircuits(text, source):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise MergeError(f"{source}:{number}: .subckt inside {current[0]}")
            defaults = {key.lower(): text for key, _, text in
                        (token.partition("=") for token in tokens[2:] if "=" in token)}
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = (tokens[1].lower(), ports, defaults, [])
        elif keyword == ".ends":
            if not current:
                raise MergeError(f"{source}:{number}: .ends with no .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif current is None:
            if not keyword.startswith("."):
                raise MergeError(f"{source}:{number}: element outside a subcircuit: {line}")
        else:
            current[3].append((number, tokens))
    if current:
        raise MergeError(f"{source}: .subckt {current[0]} has no .ends")
    return subcircuits


# ------------------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------------------
# Nets and devices inside a leaf take the instance path joined by
# underscores, as the extraction writes them.

def resolve(text, scope, where):
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        name = match.group(1).lower()
        if name not in scope:
            raise MergeError(f"{where}: parameter {name} has no value")
        return resolve(scope[name], scope, where)
    if "{" in text or "'" in text:
        raise MergeError(f"{where}: cannot evaluate {text!r}")
    return text


def schematic_devices(subcircuits, cell, prefix="", mapping=None, scope=None, devices=None):
    if cell not in subcircuits:
        raise MergeError(f"the schematic holds no subcircuit {cell}")
    ports, defaults, instances = subcircuits[cell]
    mapping = mapping if mapping is not None else {port: port for port in ports}
    scope = dict(defaults, **(scope or {}))
    devices = devices if devices is not None else []
    for number, tokens in instances:
        name = prefix + tokens[0].lower()
        if not name.startswith("x"):
            raise MergeError(f"schematic {cell}:{number}: {tokens[0]} is no kit device or subcircuit")
        nodes, model, parameters = split_instance(tokens)
        nets = [mapping.get(node.lower(), prefix + node.lower()) if node != "0" else "0" for node in nodes]
        values = {key: resolve(text, scope, f"{name}") for key, text in parameters.items()}
        if model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nets):
                raise MergeError(f"{name}: {len(nets)} nodes for the {len(child_ports)} ports of {model}")
            schematic_devices(subcircuits, model, name + "_", dict(zip(child_ports, nets)),
                              values, devices)
        elif model in DEVICES:
            if len(nets) != len(DEVICES[model][0]):
                raise MergeError(f"{name}: {len(nets)} nodes for {model}")
            devices.append((name, model, nets, values))
        else:
            raise MergeError(f"{name}: {model} is neither a subcircuit nor a known kit device")
    return devices


# ------------------------------------------------------------------------------
# Extracted devices
# ------------------------------------------------------------------------------

def canonical(model, nets):
    swap = DEVICES[model][1]
    if swap is None:
        return tuple(nets), False
    first, second = swap
    if nets[first] <= nets[second]:
        return tuple(nets), False
    exchanged = list(nets)
    exchanged[first], exchanged[second] = nets[second], nets[first]
    return tuple(exchanged), True


def size_key(model, parameters):
    key = []
    for name, text in sorted(parameters.items()):
        if name == "m" or (model.startswith("sg13_") and name in ("ad", "as", "pd", "ps")):
            continue
        key.append((name, round(value(text), 15) if name in SIZES else text.lower()))
    return tuple(key)


def read_extraction(text, source, cell):
    subcircuits = read_subcircuits(text, source)
    if list(subcircuits) != [cell]:
        raise MergeError(f"{source} holds {', '.join(subcircuits) or 'no subcircuit'}, not {cell} alone")
    ports, _, elements = subcircuits[cell]
    groups = OrderedDict()
    kept = []
    for number, tokens in elements:
        kind = tokens[0][0].lower()
        if kind in "cr":
            if len(tokens) != 4:
                raise MergeError(f"{source}:{number}: cannot read {' '.join(tokens)}")
            value(tokens[3])
            kept.append(" ".join(tokens))
            continue
        if kind != "x":
            raise MergeError(f"{source}:{number}: element {tokens[0]} is not handled")
        nodes, model, parameters = split_instance(tokens)
        if model not in DEVICES:
            raise MergeError(f"{source}:{number}: {model} is not a known kit device")
        if len(nodes) != len(DEVICES[model][0]):
            raise MergeError(f"{source}:{number}: {len(nodes)} nodes for {model}")
        count = value(parameters.get("m", "1"))
        if count != int(count) or count < 1:
            raise MergeError(f"{source}:{number}: m={parameters['m']}")
        nets, exchanged = canonical(model, [node.lower() for node in nodes])
        if exchanged and model.startswith("sg13_"):
            for drain, source_side in MOS_JUNCTIONS:
                if drain in parameters or source_side in parameters:
                    parameters[drain], parameters[source_side] = (parameters.get(source_side, "0"),
                                                                  parameters.get(drain, "0"))
        key = (model, nets, size_key(model, parameters))
        groups.setdefault(key, []).append((int(count), parameters))
    return ports, groups, kept


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def merged_parameters(model, members):
    count = sum(number for number, _ in members)
    first = members[0][1]
    result = OrderedDict((name, text) for name, text in first.items() if name != "m")
    if model.startswith("sg13_"):
        for pair in MOS_JUNCTIONS:
            for name in pair:
                if name in first:
                    total = sum(number * value(parameters[name]) for number, parameters in members)
                    result[name] = f"{total / count:.6g}"
    if count > 1:
        result["m"] = str(count)
    return count, result


def match(devices, groups):
    by_nets = {}
    orientation = {}
    for name, model, nets, parameters in devices:
        key = (model, canonical(model, nets)[0])
        by_nets.setdefault(key, []).append((name, parameters))
        orientation[name] = nets
    ambiguous = [names for names in by_nets.values() if len(names) > 1]
    if ambiguous:
        raise MergeError("schematic devices in parallel cannot be told apart: "
                         + ", ".join("/".join(name for name, _ in names) for names in ambiguous[:4]))

    named = {}
    for (model, canonical_nets, _), members in groups.items():
        found = by_nets.get((model, canonical_nets))
        if not found:
            raise MergeError(f"no schematic {model} on {' '.join(canonical_nets)} "
                             f"({sum(number for number, _ in members)} extracted)")
        name, schematic = found[0]
        if name in named:
            raise MergeError(f"{name}: extracted devices of two sizes on its nets")
        _, parameters = merged_parameters(model, members)
        check(name, model, schematic, parameters)
        named[name] = (model, oriented(model, orientation[name], parameters), parameters)
    missing = [name for name, model, nets, _ in devices if name not in named]
    if missing:
        raise MergeError(f"{len(missing)} schematic devices have no extracted match, first {', '.join(missing[:6])}")
    return named


# The merged device takes the schematic's terminal order, and its drain and
# source junctions follow the exchange.
def oriented(model, nets, parameters):
    if canonical(model, nets)[1] and model.startswith("sg13_"):
        for drain, source in MOS_JUNCTIONS:
            if drain in parameters or source in parameters:
                parameters[drain], parameters[source] = parameters.get(source, "0"), parameters.get(drain, "0")
    return list(nets)


def check(name, model, schematic, parameters):
    if model == "npn13g2":
        drawn = (value(parameters.get("nx", "1")), value(parameters.get("m", "1")))
        wanted = (value(schematic.get("nx", "1")), value(schematic.get("m", "1")))
        if drawn != wanted:
            raise MergeError(f"{name}: drawn nx={drawn[0]:g} m={drawn[1]:g} against nx={wanted[0]:g} m={wanted[1]:g}")
        return

    # A MOS is compared on its whole width, a resistor finger by finger.
    drawn = {size: value(parameters[size]) for size in SIZES}
    wanted = {size: value(schematic[size]) for size in SIZES}
    drawn_count = value(parameters.get("m", "1"))
    wanted_count = value(schematic.get("m", "1"))
    if model.startswith("sg13_"):
        drawn["w"] *= drawn_count * value(parameters.get("ng", "1"))
        wanted["w"] *= wanted_count * value(schematic.get("ng", "1"))
    elif drawn_count != wanted_count:
        raise MergeError(f"{name}: drawn m={drawn_count:g} against m={wanted_count:g}")
    for size in SIZES:
        if abs(drawn[size] - wanted[size]) > TOLERANCE * wanted[size]:
            raise MergeError(f"{name}: drawn {size} {drawn[size]:.6g} against {wanted[size]:.6g}")


# Devices go out in the schematic's flattened order, so that mismatch
# samples draw in the same instance order as on the schematic.
def write(path, cell, ports, devices, named, kept, source):
    lines = [f"* {cell}, extracted with parallel fingers merged from {source}",
             f".subckt {cell} {' '.join(ports)}"]
    for name, model, _, _ in devices:
        kind, nets, parameters = named[name]
        settings = " ".join(f"{key}={text}" for key, text in parameters.items())
        lines.append(f"{name} {' '.join(nets)} {kind} {settings}")
    lines += kept
    lines += [f".ends {cell}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Merge parallel extracted fingers under schematic names.")
    parser.add_argument("--schematic", type=Path, default=Path("circuits/output_core.spice"))
    parser.add_argument("--cell", default="output_core")
    parser.add_argument("extracted", type=Path, nargs="?", default=Path("build/extracted/output_core.spice"))
    parser.add_argument("output", type=Path, nargs="?", default=Path("build/layout/output_core.spice"))
    arguments = parser.parse_args()

    try:
        cell = arguments.cell.lower()
        schematic = read_subcircuits(arguments.schematic.read_text(), arguments.schematic)
        devices = schematic_devices(schematic, cell)
        ports, groups, kept = read_extraction(arguments.extracted.read_text(), arguments.extracted, cell)
        if ports != schematic[cell][0]:
            raise MergeError("the extraction's ports differ from the schematic's")
        named = match(devices, groups)
        write(arguments.output, cell, ports, devices, named, kept, arguments.extracted)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)

    extracted = sum(number for members in groups.values() for number, _ in members)
    print(f"merge_fingers: {extracted} extracted devices into {len(named)}, "
          f"{len(kept)} other elements kept, written to {arguments.output}")


if __name__ == "__main__":
    main()
