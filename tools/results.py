"""The README's results table, from a sign-off run's spec/values.csv and spec/table.md.

    python3 tools/results.py [RUN_SPEC_DIR]        (default build/signoff/mirrortank/spec)
    python3 tools/results.py --figures ROW,ROW,... SIM_SPEC_DIR

The second form is for a `signoff sim` run of one bench over several bands (for example the pa bench
on the schematic core): one line a figure (the figure of each named row), every band that the run
simulated, and no status, since a sim run judges nothing.

One line a row of the specification and of the project's own rows: its limit, its figure at each
corner (the bands of that row in order 700 / 900 / 1200 where it has several; samples as least-greatest),
the netlist the run used, and its status as the sign-off run printed it. The figures are the run's
own; nothing is computed but the least and greatest of mismatch samples. It prints Markdown.
"""

import csv
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def rows_of(config):
    """name -> (about, limit text) from the configuration and what it includes."""
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = tomllib.loads(Path(data["include"]).read_text()).get("spec", []) + specs
    out = OrderedDict()
    for s in specs:
        bounds = []
        if "min" in s:
            bounds.append(f">= {s['min']:g}")
        if "max" in s:
            bounds.append(f"<= {s['max']:g}")
        limit = " and ".join(bounds) or "report"
        out[s["name"]] = (s.get("about", s["name"]), f"{limit} {s.get('unit', '')}".strip(),
                          bool(s.get("stretch")))
    return out


def status_of(table_md):
    """about -> status, from the run's table.md."""
    status = {}
    for line in Path(table_md).read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[-1]
    return status


def fmt(x):
    a = abs(x)
    if a >= 1e4:
        return f"{x:.3g}"
    if a >= 100:
        return f"{x:.0f}"
    if a >= 10:
        return f"{x:.1f}"
    if a >= 1:
        return f"{x:.2f}"
    return f"{x:.3g}"


def figures_of(config):
    """row name -> its figure (BENCH.NAME)."""
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = tomllib.loads(Path(data["include"]).read_text()).get("spec", []) + specs
    return {s["name"]: s["figure"] for s in specs}


def main(argv):
    only = None
    if len(argv) > 2 and argv[1] == "--figures":
        only = argv[2].split(",")
        argv = [argv[0]] + argv[3:]
        if len(argv) < 2:
            sys.exit("results: --figures needs the run's spec folder")
    spec = Path(argv[1] if len(argv) > 1 else "build/signoff/mirrortank/spec")
    rows = rows_of("signoff/mirrortank.toml")
    values = OrderedDict()
    netlists = {}
    with open(spec / "values.csv") as f:
        for r in csv.DictReader(f):
            where = r["where"]
            corner = where.split()[0]
            band = re.search(r"band=([0-9.]+)", where)
            key = (r["row"], corner)
            values.setdefault(key, []).append((float(band.group(1)) if band else 0.0, float(r["value"])))
            netlists.setdefault(r["row"], set()).add(r["netlist"])
    if only is not None:
        figures = figures_of("signoff/mirrortank.toml")
        print("| figure | limit | " + " | ".join(CORNERS) + " |")
        print("|---|---|" + "---|" * len(CORNERS))
        for name in only:
            if name not in rows:
                sys.exit(f"results: no row {name}")
            about, limit, _ = rows[name]
            cells = []
            for c in CORNERS:
                got = sorted(values.get((name, c), []), key=lambda p: p[0])
                if not got:
                    sys.exit(f"results: the run has no {name} at {c}")
                cells.append(" / ".join(fmt(v) for _, v in got))
            bands = {b for c in CORNERS for b, _ in values.get((name, c), [])}
            label = figures[name] if len(bands) > 1 else f"{figures[name]} ({name})"
            print(f"| {label} | {limit} | " + " | ".join(cells) + " |")
        return
    status = status_of(spec / "table.md")
    print("| row | limit | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, (about, limit, stretch) in rows.items():
        cells = []
        for c in CORNERS:
            got = values.get((name, c))
            if not got:
                cells.append("")
                continue
            by_band = OrderedDict()
            for band, v in sorted(got, key=lambda p: p[0]):
                by_band.setdefault(band, []).append(v)
            parts = []
            for vs in by_band.values():
                parts.append(fmt(vs[0]) if len(vs) == 1 else f"{fmt(min(vs))}..{fmt(max(vs))} ({len(vs)})")
            cells.append(" / ".join(parts))
        st = status.get(about, "not run")
        print(f"| {name}: {about} | {limit} | " + " | ".join(cells) + f" | {st} |")


if __name__ == "__main__":
    main(sys.argv)
