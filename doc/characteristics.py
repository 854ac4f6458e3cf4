# replaces the table between the datasheet's two markers with every row of the
# configurations and the values of signoff's spec/values.csv; a row without a
# value reads "not measured"

import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["beltim", "ota", "int1_pair"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- characteristics: written by doc/characteristics.py -->"
END = "<!-- end of characteristics -->"

# sources of the figures whose bench simulates no transistor netlist
SOURCES = {
    "model": "model",
    "decim_bench": "RTL in Icarus",
    "decim_reset": "RTL in Icarus",
    "decim_flow": "routed netlist",
}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}


def read_specs(name):
    specs = []
    pending = [os.path.join(ROOT, "signoff", f"{name}.toml")]
    while pending:
        with open(pending.pop(0), "rb") as handle:
            config = tomllib.load(handle)
        includes = config.get("include", [])
        pending += [os.path.join(ROOT, path) for path in ([includes] if isinstance(includes, str) else includes)]
        # locked rows first, then the configuration's own
        specs = config.get("spec", []) + specs
    return specs


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a signoff values table")
        for line in reader:
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
    return values


def number(value):
    return f"{value:.4g}"


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']}{unit}")
    text = " and ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    if spec.get("statistic"):
        text += f", {spec['statistic']} of {spec['samples']} samples"
    return text


def source(spec, found):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in found})
    if spec["figure"] == "mod_dc.model_error_pct":
        return "model against " + (" and ".join(netlists) if netlists else "transistors")
    return ", ".join(netlists) if netlists else ""


def table_rows(name, specs, values):
    rows = []
    for spec in specs:
        found = values.get(spec["name"], [])
        by_corner = {where: value for where, value, _ in found if where in CORNERS}
        samples = [value for where, value, _ in found if where not in CORNERS]
        cells = [number(by_corner[c]) if c in by_corner else "" for c in CORNERS]
        if samples:
            spread = number(min(samples)) if len(samples) == 1 else f"{number(min(samples))} to {number(max(samples))}"
            cells.append(spread)
        else:
            cells.append("")
        if not found:
            cells[0] = "not measured"
        rows.append([f"{spec['name']} ({name})", limit(spec)] + cells + [source(spec, found)])
    return rows


def render(rows, run):
    header = ["row", "limit"] + CORNERS + ["mismatch samples", "source"]
    lines = [BEGIN, "", f"From {run}.", ""]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("| " + " | ".join("---" for _ in header) + " |")
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args(argv)

    rows = []
    for name in CONFIGS:
        path = os.path.join(args.build, name, "spec", "values.csv")
        if not os.path.exists(path):
            sys.exit(f"characteristics: {path} is missing")
        rows += table_rows(name, read_specs(name), read_values(path))

    with open(args.datasheet) as handle:
        text = handle.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        sys.exit(f"characteristics: {args.datasheet} needs one pair of markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(args.datasheet, "w") as handle:
        handle.write(head + render(rows, args.run) + tail)


if __name__ == "__main__":
    main()
