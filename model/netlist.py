import re

from model.measure import MeasureError

KIT_DEVICES = {
    "npn13g2": ("npn", ["c", "b", "e", "bn"]),
    "sg13_lv_nmos": ("mos", ["d", "g", "s", "b"]),
    "sg13_lv_pmos": ("mos", ["d", "g", "s", "b"]),
}


def logical_lines(text):
    lines = []
    for raw in text.lower().split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[words[1]] = {"ports": ports, "instances": []}
            stack.append(found[words[1]])
        elif words[0] == ".ends":
            if not stack:
                raise MeasureError("an .ends closes no subcircuit")
            stack.pop()
        elif stack and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise MeasureError(f"the instance line '{line}' names no subcircuit")
            stack[-1]["instances"].append((words[0], positional[:-1], positional[-1]))
    return found


def devices(text, top_instance, top_subcircuit, top_nodes, wanted=KIT_DEVICES):
    library = subcircuits(text)
    result = []

    def walk(path, name, nodes):
        if name not in library:
            raise MeasureError(f"the subcircuit {name} is not defined")
        body = library[name]
        if len(nodes) != len(body["ports"]):
            raise MeasureError(f"{path} gives {len(nodes)} nodes to {name}, which has {len(body['ports'])} ports")
        mapping = dict(zip(body["ports"], nodes))
        for instance, connections, master in body["instances"]:
            resolved = [mapping.get(node, node if node in ("0", "gnd!") else f"{path}.{node}") for node in connections]
            if master in wanted:
                kind, ports = wanted[master] or (master, library[master]["ports"])
                result.append((f"{path}.{instance}", kind, dict(zip(ports, resolved))))
            elif master in library:
                walk(f"{path}.{instance}", master, resolved)
    walk(top_instance, top_subcircuit, top_nodes)
    return result
