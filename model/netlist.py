import re

from model.loop import FirstStage, SecondStage

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# capacitors of each branch by the nodes of their plates, positive side then negative side
FIRST_ROLES = {
    "sample": ({"topp", "samplep"}, {"topn", "samplen"}),
    "cross_input": ({"topp", "crossinp"}, {"topn", "crossinn"}),
    "cross_dac": ({"topp", "crossdacp"}, {"topn", "crossdacn"}),
    "resonator": ({"topp", "resonatorp"}, {"topn", "resonatorn"}),
    "cross_resonator": ({"topp", "crossresonatorp"}, {"topn", "crossresonatorn"}),
    "feedback": ({"vgp", "outp"}, {"vgn", "outn"}),
}
SECOND_ROLES = {
    "x1": ({"topp", "ownp"}, {"topn", "ownn"}),
    "dac": ({"topp", "dacp"}, {"topn", "dacn"}),
    "cross_x1": ({"topp", "crossp"}, {"topn", "crossn"}),
    "cross_dac": ({"topp", "crossdacp"}, {"topn", "crossdacn"}),
    "feedback": ({"vgp", "x2p"}, {"vgn", "x2n"}),
}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 4.51u or 1e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """The lines inside .subckt name, without the .subckt and .ends lines."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no complete subcircuit {name}")


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key] = value
    return found


def instances(text, name, model):
    """(instance, nodes, parameters) of every instance of model in subcircuit name."""
    found = []
    for line in subcircuit(text, name):
        words = line.replace(" = ", "=").split()
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] == model.lower():
            found.append((words[0], positional[:-1], parameters(words[1:])))
    return found


def capacitors(text, name):
    """(instance, plate nodes, w, l) of every cap_cmim in subcircuit name, sizes in metres."""
    found = []
    for instance, nodes, values in instances(text, name, "cap_cmim"):
        if len(nodes) != 2 or "w" not in values or "l" not in values:
            raise NetlistError(f"{name}: {instance} is not a two-terminal cap_cmim with w and l")
        found.append((instance, frozenset(nodes), number(values["w"]), number(values["l"])))
    return found


def geometries(found):
    return sorted({(w, l) for _, _, w, l in found})


def branch_values(found, roles, capacitance, name):
    """fF of each branch, the mean of its positive and negative side.

    capacitance maps (w, l) to farads. A branch with no capacitor on either
    side fails, because a model without it would run a different loop.
    """
    values = {}
    for role, sides in roles.items():
        totals = []
        for nodes in sides:
            total = sum(capacitance[(w, l)] for _, plates, w, l in found if plates == nodes)
            if total <= 0:
                raise NetlistError(f"{name}: no {role} capacitor between {' and '.join(sorted(nodes))}")
            totals.append(total)
        values[role] = 1e15 * sum(totals) / len(totals)
    return values


def first_stage(found, capacitance):
    return FirstStage(**branch_values(found, FIRST_ROLES, capacitance, "int1_path"))


def second_stage(found, capacitance):
    return SecondStage(**branch_values(found, SECOND_ROLES, capacitance, "int2"))
