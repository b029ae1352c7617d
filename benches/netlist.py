# ==============================================================================
# netlist.py - subcircuit reader and device flattening for benches
# ==============================================================================

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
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
