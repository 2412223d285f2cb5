"""Power-down supply currents, from RUN_DIR/sleep.raw (transient, drive still applied).

    idd_ua  = < isup  >  over the last quarter of the record, in uA     (time average)
    iddd_ua = < isupd >  the same, from the 1.8 V logic supply vddd
    stress  = mirrortank.stress over the whole record
    jfwd_v  = the largest junction forward bias over the whole record (mirrortank.stress, review R20)

Refused as not settled when a current's average over the third quarter differs from that over the
last by more than 10% + 0.05 uA, and as of the wrong sign when a supply current averages below
-0.01 uA over the last quarter (review R10): a supply current into the macro is positive, so a
negative one is a flipped let or a swapped column, never a small power-down figure. The floor lets
through only the simulator's own noise about a true zero (the ideal sequencer draws about 2e-5 uA
from vddd).
"""

from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.pa import check_supply
from mirrortank.raw import read_raw, window_mean

SETTLED_SHARE = 0.10
SETTLED_FLOOR = 0.05e-6
NEGATIVE_FLOOR = -0.01e-6


LATE_UP = 0.9
LATE_DOWN = 0.1
LATE_SETTLED = 0.99


def first_reach(t, x, level):
    """The first time x reaches level, or None."""
    hits = np.nonzero(x >= level)[0]
    return None if len(hits) == 0 else float(t[hits[0]])


def check_late(plot, third, last):
    """(comment) if vddd rises after vdd and is up before the third quarter; else a refusal."""
    t = plot.time()
    vsup, vsupd = plot.vector("vsup", "voltage"), plot.vector("vsupd", "voltage")
    inside = t >= last
    up, upd = float(np.mean(vsup[inside])), float(np.mean(vsupd[inside]))
    t_vdd = first_reach(t, vsup, LATE_UP * up)
    at_vdd = float(np.interp(t_vdd, t, vsupd))
    if at_vdd >= LATE_DOWN * upd:
        raise MeasureError(f"the record does not show vddd rising after vdd: when vsup reaches 90% of "
                           f"{up:.4g} V at {t_vdd * 1e9:.4g} ns, vsupd is already {at_vdd:.4g} V "
                           f"(10% of {upd:.4g} V at most)")
    t_vddd = first_reach(t, vsupd, LATE_SETTLED * upd)
    if t_vddd > third:
        raise MeasureError(f"vsupd reaches 99% of {upd:.4g} V only at {t_vddd * 1e9:.4g} ns, after the third "
                           f"quarter starts ({third * 1e9:.4g} ns): the current windows must follow vddd's rise")
    return (f"sleep_late: vsup at 90% at {t_vdd * 1e9:.4g} ns (vsupd {at_vdd:.3g} V then), "
            f"vsupd at 99% at {t_vddd * 1e9:.4g} ns")


def measure(plot, vddd_late=False):
    t = plot.time()
    kinds = {"vsup": "voltage", "isup": "current", "vsupd": "voltage", "isupd": "current"}
    plot.require(kinds, kinds)
    start, span = t[0], t[-1] - t[0]
    third, last = start + 0.5 * span, start + 0.75 * span
    for name in ("vsup", "vsupd"):
        # 1024 even points over the last quarter: a steady supply judged as pa judges it.
        check_supply(name, np.interp(np.linspace(last, t[-1], 1024), t, plot.vector(name, "voltage")))
    figures = {}
    for name, figure in (("isup", "idd_ua"), ("isupd", "iddd_ua")):
        x = plot.vector(name, "current")
        early, late = window_mean(t, x, third, last), window_mean(t, x, last, t[-1])
        if abs(early - late) > SETTLED_SHARE * abs(late) + SETTLED_FLOOR:
            raise MeasureError(f"not settled: {name} averages {early * 1e6:.4g} uA over the third quarter "
                               f"and {late * 1e6:.4g} uA over the last (at most 10% + 0.05 uA apart)")
        if late < NEGATIVE_FLOOR:
            raise MeasureError(f"{name} averages {late * 1e6:.4g} uA over the last quarter: a supply current "
                               f"into the macro is positive, and this is below the {NEGATIVE_FLOOR * 1e6:g} uA "
                               "floor (the wrong sign in the deck's let, or swapped vectors?)")
        figures[figure] = late * 1e6
    comments = [f"sleep: last quarter {last * 1e6:.4g}-{t[-1] * 1e6:.4g} us"]
    if vddd_late:
        comments.append(check_late(plot, third, last))
    return figures, comments


def main(argv=None):
    # --band is taken and not needed: power-down is judged the same in every band.
    p = common.parser("sleep figures from RUN_DIR/sleep.raw")
    p.add_argument("--late", action="store_true", help="the record must show vddd rising after vdd (sleep_late)")
    args = p.parse_args(argv)

    def run():
        plot = read_raw(Path(args.run_dir) / "sleep.raw")
        figures, comments = measure(plot, args.late)
        more, words = stress.figures(args.run_dir, plot)
        figures.update(more)
        return figures, comments + words

    common.run(run)


if __name__ == "__main__":
    main()
