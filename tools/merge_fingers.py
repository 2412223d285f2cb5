"""Merge the parallel devices of an extracted netlist into one instance each, with m.

    python3 tools/merge_fingers.py IN.spice OUT.spice

Magic extracts every finger of a multi-finger MOS as its own instance (2.25 mm of cascode is 300 of
them); ngspice then spends its time on thousands of identical BSIM4 instances. Devices with the same
model, the same terminal nets (drain and source taken in name order, with their junction areas
swapped to match: the kit's g5v0d10v5 devices are symmetric and drawn so) and the same gate (l, w and
any other parameter but the junctions') become one instance with m = their count. Their junctions
differ only where a finger sits at the end of a row or beside a contact of its own (an end finger's
drain has twice the area of an inner one's): the merged instance takes the mean of each of ad, as, pd
and ps over the devices, so that m times it is their sum. BSIM4's junction currents and capacitances
are linear in those four, so the sum is what the circuit sees (sim pa tt/900: the same figures to
1e-4 relative, 12% less time than with only identical fingers merged; design notes, "CI time, again").
Devices that give a junction parameter and devices that leave it out are never merged together.
Every other line (capacitances, resistors, MIM units) is copied unchanged, so the netlist keeps all of
Magic's capacitance and still matches the schematic (LVS merges parallel devices the same way). The
merged instance also carries mult = the count, which the kit's models read only in their mismatch
terms (sigma / sqrt(l w mult)): its one mismatch draw then has the spread of the mean of its fingers'
independent draws, which is what sets the parallel fingers' current to first order.
A line this script cannot read is an error, never dropped.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
JUNCTION = ("ad", "as", "pd", "ps")      # summed over the merged devices (their mean times m)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def merge(text):
    out, groups, names = [], OrderedDict(), {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
            groups.clear()
            out.append(line)
            continue
        if low.startswith(".ends"):
            for key, (first, count, sums) in groups.items():
                d, g, s, b, model, params = first
                extra = [p for p in params if not p.lower().startswith(("m=", "mult="))]
                extra += [f"{name}={total / count:.9g}" for name, total in sums.items()]
                # m: ngspice's multiplier; mult: the kit's mismatch term, sigma / sqrt(l w mult), so that
                # the one draw of the merged fingers has the spread of their mean, as count fingers drawn
                # apart would give (it enters nothing else in the kit's MOS models).
                out.append(f"{names[key]} {d} {g} {s} {b} {model} {' '.join(extra)} m={count} mult={count}")
            groups.clear()
            inside = False
            out.append(line)
            continue
        if inside and words and words[0][0] in "Xx" and len(words) >= 6 and MOS.fullmatch(words[5]):
            d, g, s, b, model = words[1:6]
            params = words[6:]
            if any(p.lower().startswith(("m=", "mult=")) and p.split("=", 1)[1] != "1" for p in params):
                raise SystemExit(f"merge_fingers: {words[0]} already has m or mult: {line}")
            if s < d:
                # the same finger seen from its other end: swap drain and source, with their areas
                d, s = s, d
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                params = [swap.get(p.split("=", 1)[0].lower(), p.split("=", 1)[0]) + "=" + p.split("=", 1)[1]
                          if "=" in p else p for p in params]
            junction, gate = {}, []
            for p in params:
                name, _, value = p.partition("=")
                if name.lower() in JUNCTION:
                    try:
                        junction[name.lower()] = float(value)
                    except ValueError:
                        raise SystemExit(f"merge_fingers: cannot read {p} as a number: {line}") from None
                else:
                    gate.append(p)
            gate = sorted(gate)
            key = (model, g, b, d, s, tuple(gate), tuple(sorted(junction)))
            if key in groups:
                first, count, sums = groups[key]
                groups[key] = (first, count + 1, {n: sums[n] + junction[n] for n in sums})
            else:
                groups[key] = ((d, g, s, b, model, gate), 1, {n: junction[n] for n in JUNCTION if n in junction})
                names[key] = words[0]
            continue
        if inside and words and words[0][0] in "Xx" and any(MOS.fullmatch(w) for w in words[1:]):
            raise SystemExit(f"merge_fingers: cannot read the MOS line: {line}")
        out.append(line)
    if inside:
        raise SystemExit("merge_fingers: a .subckt has no .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 tools/merge_fingers.py IN.spice OUT.spice")
    with open(argv[1], encoding="latin-1") as handle:
        text = handle.read()
    merged = merge(text)
    before = sum(1 for l in logical_lines(text) if MOS.search(l))
    after = sum(1 for l in merged.splitlines() if MOS.search(l) and not l.lower().startswith(".subckt"))
    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {argv[1]}: {before} MOS lines -> {after}")


if __name__ == "__main__":
    main(sys.argv)
