# ==============================================================================
# netlist.py - subcircuit reader and device flattening for benches
# ==============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}


class NetlistError(Exception):
    pass


# A $ or ; opens a comment only as a word of its own, so that an extracted
# net named $12 stays a net. Spaces around = are closed up, so that every
# parameter is one token.
COMMENT = re.compile(r"(^|\s)[$;](\s|$).*")
ASSIGNMENT = re.compile(r"\s*=\s*")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = ASSIGNMENT.sub("=", COMMENT.sub("", raw)).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    subcircuits = {}
    for text in texts:
        stack = []
        for line in logical_lines(text):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                stack.append((tokens[1], ports, []))
            elif tokens[0] == ".ends":
                if not stack:
                    raise NetlistError(f"unmatched .ends: {line}")
                name, ports, instances = stack.pop()
                subcircuits[name] = (ports, instances)
            elif stack and tokens[0].startswith("x"):
                stack[-1][2].append(tokens)
        if stack:
            raise NetlistError(f".subckt {stack[-1][0]} has no .ends")
    return subcircuits


# Each kit device comes back as (instance path, model, {terminal: node}).
def flatten(subcircuits, cell, path, mapping, devices):
    ports, instances = subcircuits[cell]
    for tokens in instances:
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1]
        resolved = []
        for node in positional[:-1]:
            if node in mapping:
                resolved.append(mapping[node])
            elif node in ("0", "gnd"):
                resolved.append("0")
            else:
                resolved.append(f"{path}.{node}")
        name = f"{path}.{tokens[0]}"
        if model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(resolved):
                raise NetlistError(f"{name}: {len(resolved)} nodes for the {len(child_ports)} ports of {model}")
            flatten(subcircuits, model, name, dict(zip(child_ports, resolved)), devices)
        elif model in KIT_DEVICES:
            devices.append((name, model, dict(zip(KIT_DEVICES[model], resolved))))


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# output_stage is an upper level that signoff does not list, so a deck that
# instantiates it includes this file after the cells. Its drawn leaf
# output_core comes either as the schematic, built of its own subcircuits,
# or as the layout's extraction, one flat subcircuit in which a name inside
# a leaf joins instance and name with an underscore.

OUTPUT_STAGE = ROOT / "circuits" / "output_stage.spice"
CORE = "output_core"


def netlist_text(path, seen=()):
    """The netlist at path with its .include files read in place."""
    path = Path(path)
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target if (path.parent / target).exists() else ROOT / target
            if not target.exists():
                raise NetlistError(f"{path.name} includes {words[1]}, which does not exist")
            lines.append(netlist_text(target, seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def stage_subcircuits(netlist):
    return read_subcircuits([netlist_text(netlist), OUTPUT_STAGE.read_text()])


def core_extracted(subcircuits):
    """Whether output_core is flat, as its extraction is."""
    if CORE not in subcircuits:
        raise NetlistError(f"{CORE} is not defined in the netlist")
    for tokens in subcircuits[CORE][1]:
        positional = [t for t in tokens[1:] if "=" not in t]
        if positional and positional[-1] in subcircuits:
            return False
    return True


def core_name(name, extracted):
    """A net or device inside a leaf of output_core, named as in the schematic (xl1_e1.xqt_p)."""
    return name.replace(".", "_") if extracted else name


def report_core(extracted):
    print(f"output_core_extracted = {int(extracted)}")
    print("output_core netlist: " + ("the layout's extraction, flat" if extracted
                                     else "the schematic, with no wiring of the layout"))
