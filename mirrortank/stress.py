"""Device stress: the worst terminal voltage of any MOS device over its rating, over a whole run;
and the largest forward bias of any junction (review R20).

    stress = max over devices and time of  |Vds| / Vd_rated,  |Vgs| / Vg_rated,  |Vgd| / Vg_rated

with the body excluded from stress and the ratings by the kit's device name:

    [np]fet_g5v0d10v5          gate 5.0 V, drain 10.5 V
    [np]fet_g5v0d16v0          gate 5.0 V, drain 16.0 V
    [np]fet_01v8[_lvt|_hvt]    1.98 V on every pair

The junctions are each MOS device's source and drain diffusions against its body, and each pfet's
n-well (its body) against the p substrate, which is the macro's ground (node 0):

    jfwd_v = max over devices and time of   nfet: Vb - Vd, Vb - Vs      (p body, n diffusions)
                                            pfet: Vd - Vb, Vs - Vb      (n-well, p diffusions)
                                                  0 - Vb                (p substrate, n-well)

in volts: positive is forward bias, and a run whose every junction stays reverse-biased prints the
least reverse bias as a negative figure. The kit's bipolars (meant to conduct), resistors and MIM
capacitors bear no junction figure here.

The devices come from the SPICE that ran (RUN_DIR/run.sp and what it includes, less the kit's own
files under $PDK_ROOT), flattened from the deck's top-level instances. A node n of a device in
xdut -> xpa is xdut.xpa.n, as ngspice names it in a raw file (v(xdut.xpa.n)); a port takes its
parent's node; 0 and gnd are ground. A subcircuit that is neither defined there nor the kit's
(sky130_fd_pr__*) is refused, since its devices cannot be seen: standard cells too, if their
SPICE comes from the kit. Every node needed must be in the raw file: ngspice drops a .save of a
node that does not exist without a word, so a missing one is refused, never taken as 0 V.

    python3 -m mirrortank.stress --save-list TOPFILE INSTANCE CELLFILES...

prints the .save lines of every MOS terminal node under INSTANCE, for the decks to include.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mirrortank.common import MeasureError, refuse

KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
# (device name pattern, Vds rating, Vgs and Vgd rating), volts.
RATINGS = [
    (re.compile(r"[np]fet_g5v0d10v5"), 10.5, 5.0),
    (re.compile(r"[np]fet_g5v0d16v0"), 16.0, 5.0),
    (re.compile(r"[np]fet_01v8(_lvt|_hvt)?"), 1.98, 1.98),
]


def rating(model):
    """(Vds rating, gate rating) of a MOS device by its model name, with or without the kit prefix."""
    base = model.lower().removeprefix(KIT_PREFIX)
    for pattern, drain, gate in RATINGS:
        if pattern.fullmatch(base):
            return drain, gate
    raise MeasureError(f"MOS model {model} has no rating here (known: g5v0d10v5, g5v0d16v0, 01v8[_lvt|_hvt])")


def is_kit_mos(name):
    return name.startswith(KIT_PREFIX) and "fet" in name[len(KIT_PREFIX):]


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)   # (tokens, where)


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


@dataclass
class Device:
    name: str      # hierarchical: xdut.xpa.xm1
    model: str
    d: str
    g: str
    s: str
    b: str = "0"

    @property
    def is_pfet(self):
        return "pfet" in self.model.lower()


# ---- Reading SPICE

_TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{}'"]+)+""")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


def is_kit_file(path):
    """The kit's own files (models, cell libraries): never read, their devices are the leaves."""
    path = Path(path).resolve()
    root = kit_root()
    if root is not None and (path == root or root in path.parents):
        return True
    # Without $PDK_ROOT, a kit tree is still known by its layout.
    return "libs.tech" in path.parts or "libs.ref" in path.parts


def _logical_lines(path, title):
    """Lines of a SPICE file with comments dropped and + continuations joined, lower case."""
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    raw = text.splitlines()
    start = 1 if title else 0
    lines = []
    for number, line in enumerate(raw[start:], start + 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not re.match(r"\.(inc|lib)", stripped, re.I):
            stripped = re.split(r"(?:^|\s)[$;]|//", stripped, maxsplit=1)[0].strip()   # $ ; // comments
            if not stripped:
                continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), lines[-1][1])
        else:
            lines.append((stripped, f"{Path(path).name}:{number}"))
    return [(line.lower(), where) for line, where in lines]


def _tokens(line):
    return _TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def read_netlist(deck, search=(), title=True, follow=True, netlist=None, _seen=None):
    """Parse a deck (or a cell file, title=False) into subcircuits and top-level elements."""
    netlist = netlist if netlist is not None else Netlist()
    seen = _seen if _seen is not None else set()
    deck = Path(deck)
    if deck.resolve() in seen:
        raise MeasureError(f"{deck} includes itself")
    seen = seen | {deck.resolve()}
    current, in_control = None, False
    for line, where in _logical_lines(deck, title):
        words = _tokens(line)
        head = words[0]
        if in_control:
            in_control = head != ".endc"
            continue
        if head == ".control":
            in_control = True
        elif head == ".end":
            break
        elif head in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{where}: .include with no file")
            if follow:
                target = _find(os.path.expandvars(words[1].strip("'\"")), deck.parent, search, where)
                if target is not None:
                    if current is not None:
                        raise MeasureError(f"{where}: an .include inside .subckt {current.name} is not read here")
                    read_netlist(target, search, False, True, netlist, seen)
        elif head == ".lib":
            if len(words) >= 3:
                path = Path(os.path.expandvars(words[1].strip("'\"")))
                if not is_kit_file(path if path.is_absolute() else deck.parent / path):
                    raise MeasureError(f"{where}: .lib {words[1]} {words[2]} is not the kit's; "
                                       "use .include for the project's own SPICE")
        elif head == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: .subckt {words[1]} inside .subckt {current.name} is not read here")
            if len(words) < 2:
                raise MeasureError(f"{where}: .subckt with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subckt(words[1], ports)
        elif head == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends with no .subckt")
            # ngspice keeps a subcircuit's first definition.
            netlist.subckts.setdefault(current.name, current)
            current = None
        elif head == ".global":
            netlist.globals.update(words[1:])
        elif head[0] in "xm":
            (current.elements if current is not None else netlist.top).append((words, where))
    if current is not None:
        raise MeasureError(f"{deck}: .subckt {current.name} has no .ends")
    return netlist


def _find(name, here, search, where):
    """An include's file: as given, beside the including file, or in a search folder; None if the kit's."""
    path = Path(name)
    candidates = [path] if path.is_absolute() else [here / path, *(Path(s) / path for s in search)]
    for candidate in candidates:
        if is_kit_file(candidate):
            return None
        if candidate.is_file():
            return candidate
    raise MeasureError(f"{where}: included file {name} not found")


# ---- Flattening

def _split_instance(words, where):
    """X line -> (nodes, subcircuit): the subcircuit is the last word before the parameters."""
    end = len(words)
    for i, word in enumerate(words[1:], 1):
        if "=" in word or word == "params:":
            end = i
            break
    if end < 3:
        raise MeasureError(f"{where}: instance {words[0]} names no subcircuit")
    return words[1:end - 1], words[end - 1]


def devices(netlist, roots=None):
    """Every MOS device under the top-level instances (or the named ones), with flat node names."""
    found = []
    chosen = [(w, where) for w, where in netlist.top if roots is None or w[0] in roots]
    if roots is not None:
        missing = set(roots) - {w[0] for w, _ in chosen}
        if missing:
            raise MeasureError(f"no top-level instance {', '.join(sorted(missing))}")
    _walk(netlist, chosen, {}, "", found, ())
    return found


def _walk(netlist, elements, ports, prefix, found, stack):
    def node(name):
        if name in GROUND:
            return "0"
        if name in netlist.globals:
            return name
        return ports[name] if name in ports else prefix + name

    for words, where in elements:
        name = words[0]
        if name[0] == "m":
            if len(words) < 6:
                raise MeasureError(f"{where}: MOS {name} needs d g s b and a model")
            model = words[5]
            rating(model)
            d, g, s, b = (node(n) for n in words[1:5])
            found.append(Device(prefix + name, model, d, g, s, b))
            continue
        nodes, sub = _split_instance(words, where)
        if is_kit_mos(sub):
            if len(nodes) != 4:
                raise MeasureError(f"{where}: MOS {name} ({sub}) has {len(nodes)} nodes, not d g s b")
            rating(sub)
            d, g, s, b = (node(n) for n in nodes)
            found.append(Device(prefix + name, sub, d, g, s, b))
        elif sub in netlist.subckts:
            cell = netlist.subckts[sub]
            if sub in stack:
                raise MeasureError(f"{where}: subcircuit {sub} instantiates itself")
            if len(nodes) != len(cell.ports):
                raise MeasureError(f"{where}: {name} gives {len(nodes)} nodes to {sub}, which has "
                                   f"{len(cell.ports)} ports")
            inner = {port: node(n) for port, n in zip(cell.ports, nodes)}
            _walk(netlist, cell.elements, inner, prefix + name + ".", found, stack + (sub,))
        elif sub.startswith(KIT_PREFIX):
            continue   # the kit's resistors, capacitors, diodes and bipolars bear no MOS rating
        else:
            raise MeasureError(f"{where}: subcircuit {sub} of {prefix + name} is not defined in the "
                               "netlist that ran (the kit's files are not read)")


def run_devices(run_dir):
    """The MOS devices of the deck that ran in run_dir (run.sp, its .include cells.spice ...)."""
    run_dir = Path(run_dir)
    deck = run_dir / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing: stress needs the deck that ran")
    found = devices(read_netlist(deck, search=(run_dir, Path.cwd())))
    if not found:
        raise MeasureError(f"{deck}: no MOS device under the deck's instances")
    return found


# ---- The measure

def _voltages(plot, nodes, what):
    """Node -> voltage array (None for ground) for every node given; a node not saved is refused."""
    volts, missing = {"0": None}, []
    for n in nodes:
        v = plot.voltage(n)
        if v is None:
            missing.append(n)
        volts[n] = v
    if missing:
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        raise MeasureError(f"{plot.path.name}: {what} needs node voltages that are not saved: "
                           f"{', '.join('v(' + m + ')' for m in missing[:10])}{more}")
    zero = np.zeros(len(plot.data))
    return lambda n: zero if volts[n] is None else volts[n]


def stress(plot, found):
    """(stress, comment) over the whole record: the worst ratio and the device that sets it."""
    v = _voltages(plot, sorted({n for dev in found for n in (dev.d, dev.g, dev.s)} - {"0"}), "stress")

    worst = (-1.0, None)
    for dev in found:
        drain, gate = rating(dev.model)
        d, g, s = v(dev.d), v(dev.g), v(dev.s)
        for pair, swing, rated in (("vds", d - s, drain), ("vgs", g - s, gate), ("vgd", g - d, gate)):
            peak = float(np.max(np.abs(swing)))
            if peak / rated > worst[0]:
                worst = (peak / rated, f"worst device: {dev.name} ({pair} {peak:.3g} V / {rated:g} V)")
    return worst


def junctions(plot, found):
    """(jfwd_v, comment) over the whole record: the largest forward bias of any junction, and where."""
    v = _voltages(plot, sorted({n for dev in found for n in (dev.d, dev.s, dev.b)} - {"0"}), "the junction figure")
    worst = (-np.inf, None)
    for dev in found:
        d, s, b = v(dev.d), v(dev.s), v(dev.b)
        if dev.is_pfet:
            pairs = (("drain", d - b), ("source", s - b), ("n-well", -b))
        else:
            pairs = (("drain", b - d), ("source", b - s))
        for which, forward in pairs:
            peak = float(np.max(forward))
            if peak > worst[0]:
                worst = (peak, f"worst junction: {dev.name} {which} ({peak:.3g} V forward)")
    if worst[1] is None:
        raise MeasureError("the junction figure found no MOS device")
    return worst


def measure(run_dir, plot):
    return stress(plot, run_devices(run_dir))


def figures(run_dir, plot):
    """The stress and junction figures of a run ({"stress", "jfwd_v"}) and a comment for each."""
    found = run_devices(run_dir)
    value, worst = stress(plot, found)
    forward, where = junctions(plot, found)
    return {"stress": value, "jfwd_v": forward}, [worst, where]


# ---- The save list for the decks

def save_list(topfile, instance, cellfiles):
    """The .save lines of every MOS terminal node (bodies too) under one top-level instance, sorted, unique."""
    netlist = read_netlist(topfile, title=True, follow=False)
    for cell in cellfiles:
        read_netlist(cell, search=(Path(cell).parent, Path.cwd()), title=False, netlist=netlist)
    found = devices(netlist, roots={instance.lower()})
    nodes = sorted({n for dev in found for n in (dev.d, dev.g, dev.s, dev.b)} - {"0"})
    if not nodes:
        raise MeasureError(f"no MOS device under {instance}")
    head = ["* Generated by python3 -m mirrortank.stress --save-list; regenerate it whenever the cells change.",
            f"* python3 -m mirrortank.stress --save-list {topfile} {instance} {' '.join(map(str, cellfiles))}",
            f"* {len(found)} MOS devices under {instance.lower()}, {len(nodes)} nodes (bodies included, for the junction figure)."]
    return "\n".join(head + [f".save v({n})" for n in nodes]) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(description="Write the .save lines that stress needs (see the module's doc).")
    p.add_argument("--save-list", nargs="+", metavar="ARG", required=True,
                   help="TOPFILE INSTANCE CELLFILES...: TOPFILE is read as a deck (its first line is the "
                        "title, its .include lines are not followed: CELLFILES give the cells)")
    args = p.parse_args(argv)
    if len(args.save_list) < 3:
        p.error("--save-list takes TOPFILE INSTANCE CELLFILES...")
    topfile, instance, *cells = args.save_list
    try:
        text = save_list(Path(topfile), instance, [Path(c) for c in cells])
    except MeasureError as error:
        refuse(str(error))
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
