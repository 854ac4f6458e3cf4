#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"w": "w", "ng": "ng", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUFFIXES = (("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


class Garbled(Exception):
    pass


class Transistor:
    def __init__(self, statement, positional, assignments):
        self.statement = statement
        self.name, *self.nodes, self.model = positional
        if len(self.nodes) != 4:
            raise Garbled(f"{self.name}: {self.model} needs 4 nodes, found {len(self.nodes)}")
        self.params = {}
        for token in assignments:
            name, equals, value = token.partition("=")
            if not equals or not name or not value:
                raise Garbled(f"{self.name}: '{token}' is not a parameter")
            if name.lower() in self.params:
                raise Garbled(f"{self.name}: {name} given twice")
            self.params[name.lower()] = value
        for name in ("w", "l"):
            if name not in self.params:
                raise Garbled(f"{self.name}: no {name}")
        self.values = {}
        for name in (*SUMMED, "l"):
            if name in self.params:
                try:
                    self.values[name] = number(self.params[name])
                except ValueError:
                    raise Garbled(f"{self.name}: {name}={self.params[name]} is not a number") from None
        self.values.setdefault("ng", 1.0)

    def key(self, scope):
        nodes = [node.lower() for node in self.nodes]
        areas = {name for name in ("ad", "as", "pd", "ps") if name in self.params}
        others = tuple(sorted((name, comparable(value)) for name, value in self.params.items()
                              if name not in SUMMED and name != "l"))

        # a finger with a drain area but no source area can not be flipped, so it stays alone
        if any((name in areas) != (SWAPPED[name] in areas) for name in areas):
            return (scope, self.name.lower())
        return (scope, self.model.lower(), nodes[1], nodes[3], round_value(self.values["l"]),
                frozenset((nodes[0], nodes[2])), others, frozenset(areas))


def split_tokens(text):
    tokens = [token for token in re.sub(r"\s*=\s*", "=", text).split() if token.lower() != "params:"]
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[:split], tokens[split:]


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match[1])
    return value * SCALES[match[2].lower()] if match[2] else value


def round_value(value):
    return float(f"{value:.9g}")


def comparable(text):
    try:
        return round_value(number(text))
    except ValueError:
        return text.lower()


def spice_number(value):
    if value == 0:
        return "0"
    for suffix, scale in SUFFIXES:
        if abs(value) >= scale * 0.9999999:
            break
    return f"{value / scale:.10g}{suffix}"


def merged_line(fingers):
    first = fingers[0]
    drain = first.nodes[0].lower()
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        flipped = finger.nodes[0].lower() != drain
        for name in totals:
            totals[name] += finger.values.get(SWAPPED[name] if flipped else name, 0.0)

    params = []
    for name, value in first.params.items():
        if name == "ng":
            value = str(round(totals["ng"]))
        elif name in totals:
            value = spice_number(totals[name])
        params.append(f"{name}={value}")
        if name == "l" and "ng" not in first.params:
            params.append(f"ng={round(totals['ng'])}")
    return " ".join([first.name, *first.nodes, first.model, *params])


def read_statements(lines):
    items = []
    last = None
    for line, raw in enumerate(lines, 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise Garbled(f"line {line}: continuation line before any statement")
            last["raws"].append(raw)
            last["text"] += " " + stripped[1:]
        elif not stripped or stripped.startswith("*"):
            items.append(raw)
        else:
            last = {"raws": [raw], "text": stripped, "line": line}
            items.append(last)
    return items


def merge(lines):
    items = read_statements(lines)
    groups = {}
    plan = []
    scopes = []
    open_scopes = []
    for item in items:
        if isinstance(item, str):
            plan.append([item])
            continue
        words = item["text"].split()
        keyword = words[0].lower()
        try:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise Garbled(".subckt without a name")
                scopes.append({"name": words[1], "line": item["line"], "transistors": 0, "merged": 0})
                open_scopes.append(len(scopes) - 1)
            elif keyword == ".ends":
                if not open_scopes:
                    raise Garbled(".ends without .subckt")
                open_scopes.pop()
            elif keyword.startswith("x"):
                positional, assignments = split_tokens(item["text"])
                if len(positional) > 1 and positional[-1].lower() in MOS_MODELS:
                    transistor = Transistor(item, positional, assignments)
                    scope = open_scopes[-1] if open_scopes else None
                    key = transistor.key(scope)
                    if key not in groups:
                        groups[key] = []
                        plan.append(groups[key])
                    groups[key].append(transistor)
                    continue
        except Garbled as error:
            raise Garbled(f"line {item['line']}: {error}") from None
        plan.append([item])

    if open_scopes:
        scope = scopes[open_scopes[-1]]
        raise Garbled(f"line {scope['line']}: subcircuit {scope['name']} has no .ends")

    # a scope of None is the top level, outside every subcircuit
    top = {"name": "top level", "transistors": 0, "merged": 0}
    out = []
    for entry in plan:
        if isinstance(entry[0], Transistor):
            out.append(merged_line(entry) if len(entry) > 1 else "\n".join(entry[0].statement["raws"]))
        elif isinstance(entry[0], str):
            out.append(entry[0])
        else:
            out.append("\n".join(entry[0]["raws"]))
    for key, fingers in groups.items():
        scope = top if key[0] is None else scopes[key[0]]
        scope["transistors"] += len(fingers)
        scope["merged"] += 1
    summary = scopes + ([top] if top["transistors"] else [])
    return out, summary


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        lines, summary = merge(Path(source).read_text().splitlines())
    except Garbled as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join([f"* generated from {source} by tools/merge_fingers.py", *lines]) + "\n")
    for scope in summary:
        print(f"merge_fingers: {scope['name']}: {scope['transistors']} transistors merged into {scope['merged']}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
