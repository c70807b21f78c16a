import csv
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
    for config in configs:
        with open(config, "rb") as handle:
            specs.update({s["name"]: s for s in tomllib.load(handle).get("spec", [])})
    table = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            corner = corner_of(row["where"])
            table.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
            table[row["row"]]["netlist"] = row["netlist"]
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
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
        print(f"| {name} | {limit} {spec.get('unit', '')} | " + " | ".join(cells) + f" | {verdict} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
