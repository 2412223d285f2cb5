"""Power-down supply currents, from RUN_DIR/sleep.raw (transient, drive still applied).

    idd_ua  = < isup  >  over the last quarter of the record, in uA     (time average)
    iddd_ua = < isupd >  the same, from the 1.8 V logic supply vddd
    stress  = mirrortank.stress over the whole record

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


def measure(plot):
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
    return figures, comments


def main(argv=None):
    # --band is taken and not needed: power-down is judged the same in every band.
    args = common.parser("sleep figures from RUN_DIR/sleep.raw").parse_args(argv)

    def run():
        plot = read_raw(Path(args.run_dir) / "sleep.raw")
        figures, comments = measure(plot)
        figures["stress"], worst = stress.measure(args.run_dir, plot)
        return figures, comments + [worst]

    common.run(run)


if __name__ == "__main__":
    main()
