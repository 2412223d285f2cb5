"""Renamed copies of schematic subcircuits, for a bench that needs the schematic beside the drawn cell.

    python3 tools/sch_copy.py OUT.spice CELL [CELL ...]

The sign-off tool supplies a listed cell's extracted netlist and drops a deck's own copy of that cell,
so a bench that compares the drawn core with its schematic in one run (benches/loss_core.sp, row
loss_core of signoff/core.toml) includes these copies instead: each cells/CELL.spice with its
subcircuit renamed CELL_sch (its .subckt and .ends lines, and any instance of another listed cell
inside it), everything else unchanged. `make core-sch` writes build/core_sch.spice; the file is never
committed, so it always follows the schematics. A cell file that does not hold exactly one
.subckt CELL ... .ends CELL is an error.
"""

import re
import sys
from pathlib import Path


def renamed(text, cell, cells):
    subckts = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)
    if [s.lower() for s in subckts] != [cell.lower()]:
        raise SystemExit(f"sch_copy: cells/{cell}.spice holds subcircuits {subckts}, not exactly {cell}")
    out = []
    for line in text.splitlines():
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"] and len(words) > 1:
            words[1] = words[1] + "_sch"
            line = " ".join(words)
        elif low[:1] == [".ends"]:
            line = f".ends {cell}_sch"
        elif words and words[0][:1] in "xX":
            # an instance of another listed cell: its subcircuit name is the last word before any k=v
            names = [i for i, w in enumerate(words) if "=" not in w]
            if len(names) > 1 and words[names[-1]].lower() in cells:
                words[names[-1]] = words[names[-1]] + "_sch"
                line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    root = Path(__file__).resolve().parent.parent
    out, cells = Path(argv[1]), argv[2:]
    listed = {c.lower() for c in cells}
    parts = [f"* Renamed copies of the schematics {', '.join(cells)} (CELL -> CELL_sch), written by\n"
             f"* tools/sch_copy.py from cells/; built, never committed.\n"]
    for cell in cells:
        parts.append(renamed((root / "cells" / f"{cell}.spice").read_text(), cell, listed))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))


if __name__ == "__main__":
    main(sys.argv)
