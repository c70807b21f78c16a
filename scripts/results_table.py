import csv
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")


def worst(values, low, high):
    """The value that sits closest to, or furthest past, its bound."""
    def margin(v):
        edges = []
        if low is not None:
            edges.append(v - low)
        if high is not None:
            edges.append(high - v)
        return min(edges) if edges else 0.0
    return min(values, key=margin)


def corner_of(where):
    """The corner of a values.csv place such as 'ss_cold', 'tt temp=-40' or 'tt_sample_7'."""
    words = where.split(",")[0].split()
    if not words:
        raise ValueError(f"no corner in {where!r}")
    return words[0].split("/")[0].split("_sample")[0]


# Command benches that simulate no netlist, and the model's rows, whose figures come from the model
CONFIGURED = {"logic": "RTL and model in Icarus", "flow": "routed sequencer, OpenROAD flow"}
MODEL_ROWS = {"inl_model": "model fitted to the extracted core",
              "inl_model_stretch": "model fitted to the extracted core",
              "model_agreement": "model minus extracted core"}


def source_of(bench, netlist, read=None, row=None):
    """Where a row's figure comes from: the model, the extracted core beside schematic blocks, the
    schematic, a layout alone, or a bench of its own. bench is the configuration's [[bench]] entry."""
    if row in MODEL_ROWS:
        return MODEL_ROWS[row]
    if netlist == "configured":
        if bench.get("name") not in CONFIGURED:
            raise ValueError(f"bench {bench.get('name')!r} simulates no netlist")
        return CONFIGURED[bench["name"]]
    if netlist == "layout":
        return "extracted layout"
    if netlist != "schematic":
        raise ValueError(f"unknown netlist {netlist!r}")
    if "cell" in bench:
        cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
        holds = "gcdac_core" in cells
    elif "deck" in bench:
        with open(bench["deck"]) if read is None else read(bench["deck"]) as handle:
            holds = re.search(r"\bgcdac_(core|analog|top)\b", handle.read()) is not None
    else:
        raise ValueError(f"bench {bench.get('name')!r} has neither cells nor a deck")
    return "extracted core, other blocks schematic" if holds else "schematic"


def read_status(table_md):
    """Worst value and status per row description, as the sign-off run wrote them."""
    status = {}
    with open(table_md) as handle:
        for line in handle:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                status.setdefault(cells[0], (cells[2], cells[7]))
    return status


def main(values_csv, table_md, *configs):
    import tomllib
    status = read_status(table_md)
    specs = {}
    benches = {}
    for config in configs:
        with open(config, "rb") as handle:
            loaded = tomllib.load(handle)
        specs.update({s["name"]: s for s in loaded.get("spec", [])})
        benches.update({b["name"]: b for b in loaded.get("bench", [])})
    table = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            corner = corner_of(row["where"])
            table.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
            table[row["row"]]["netlist"] = row["netlist"]
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status | Netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, spec in specs.items():
        low, high = spec.get("min"), spec.get("max")
        limit = " to ".join(str(x) for x in (low, high) if x is not None)
        if low is not None and high is None:
            limit = f"at least {low}"
        if high is not None and low is None:
            limit = f"at most {high}"
        _, verdict = status.get(spec.get("about", ""), ("", "not run"))
        cells = []
        for corner in CORNERS:
            got = table.get(name, {}).get(corner)
            if got and "statistic" in spec:
                spread = " to ".join(f"{v:.4g}" for v in sorted(set(got)))
                cells.append(f"{spread} ({spec['statistic']} of {spec.get('samples', '')} samples)")
            else:
                cells.append(f"{worst(got, low, high):.4g}" if got else "")
        netlist = table.get(name, {}).get("netlist")
        bench = benches.get(spec["figure"].split(".")[0])
        source = source_of(bench, netlist, row=name) if netlist and bench else ""
        print(f"| {name} | {limit} {spec.get('unit', '')} | " + " | ".join(cells) + f" | {verdict} | {source} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
