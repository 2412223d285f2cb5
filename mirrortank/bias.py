"""The power cell at no drive, bias_gen live, from RUN_DIR/bias.raw (transient, ON state, no signal).

Over the last 100 ns of the record (time averages), checked against the 100 ns before them:

    idq_ma  = < isup >            the macro's supply current from vdd at no drive (cell, driver, bias)
    idrv_ma = < idrv >            the driver's share of it
    icell_ma = idq_ma - idrv_ma   the power cell's and bias_gen's share: the mirror's current
    vgb_v   = < v(xdut.vgb) >     the power cell's bottom gate
    vcas_v  = < v(xdut.vcas) >    the cascode gate

Refused: a record shorter than 200 ns; vsup not a steady supply (as pa judges it); isup not positive,
or idrv above it (swapped vectors); a current that moved by more than 1% + 0.01 mA, or a gate that moved
by more than 2 mV, between the two windows (not settled); a gate that swings more than 20 mV p-p over
the last window (the record is not at no drive, or the bias oscillates).
"""

from pathlib import Path

import numpy as np

from mirrortank import common
from mirrortank.common import MeasureError
from mirrortank.pa import check_supply
from mirrortank.raw import read_raw, window_mean

WINDOW = 100e-9
CURRENT_MATCH = 0.01
CURRENT_FLOOR = 0.01e-3
GATE_MATCH = 2e-3
GATE_SWING = 20e-3
GATES = {"vgb_v": "xdut.vgb", "vcas_v": "xdut.vcas"}


def measure(plot):
    t = plot.time()
    kinds = {"vsup": "voltage", "isup": "current", "idrv": "current"}
    plot.require(kinds, kinds)
    missing = [node for node in GATES.values() if plot.voltage(node) is None]
    if missing:
        raise MeasureError(f"{plot.path.name}: missing node voltages {', '.join('v(' + n + ')' for n in missing)}")
    end = t[-1]
    last, before = end - WINDOW, end - 2 * WINDOW
    if before < t[0]:
        raise MeasureError(f"{plot.path.name}: the record spans {(end - t[0]) * 1e9:.4g} ns; the measure needs "
                           f"{2 * WINDOW * 1e9:.0f} ns (two windows of {WINDOW * 1e9:.0f} ns) to judge that it settled")
    check_supply("vsup", np.interp(np.linspace(last, end, 1024), t, plot.vector("vsup", "voltage")))
    means = {}
    for name in ("isup", "idrv"):
        x = plot.vector(name, "current")
        early, late = window_mean(t, x, before, last), window_mean(t, x, last, end)
        if abs(early - late) > CURRENT_MATCH * abs(late) + CURRENT_FLOOR:
            raise MeasureError(f"not settled: {name} averages {early * 1e3:.5g} mA and then {late * 1e3:.5g} mA "
                               "over the last two windows (at most 1% + 0.01 mA apart)")
        means[name] = late
    if means["isup"] <= 0:
        raise MeasureError(f"isup averages {means['isup'] * 1e3:.4g} mA: a supply current into the macro is "
                           "positive (swapped vectors, or the wrong sign in the deck's let?)")
    if means["idrv"] > means["isup"] * (1 + 1e-3):
        raise MeasureError(f"idrv averages {means['idrv'] * 1e3:.4g} mA, more than isup's "
                           f"{means['isup'] * 1e3:.4g} mA, of which it is part (swapped vectors?)")
    figures = {"idq_ma": means["isup"] * 1e3, "idrv_ma": means["idrv"] * 1e3,
               "icell_ma": (means["isup"] - means["idrv"]) * 1e3}
    inside = (t >= last) & (t <= end)
    for figure, node in GATES.items():
        x = plot.voltage(node)
        early, late = window_mean(t, x, before, last), window_mean(t, x, last, end)
        if abs(early - late) > GATE_MATCH:
            raise MeasureError(f"not settled: v({node}) averages {early:.5g} V and then {late:.5g} V over the "
                               f"last two windows (at most {GATE_MATCH * 1e3:g} mV apart)")
        swing = float(x[inside].max() - x[inside].min())
        if swing > GATE_SWING:
            raise MeasureError(f"v({node}) swings {swing * 1e3:.4g} mV p-p over the last window: not a quiet gate "
                               f"at no drive (at most {GATE_SWING * 1e3:g} mV)")
        figures[figure] = late
    comments = [f"bias: windows {before * 1e9:.4g}-{last * 1e9:.4g}-{end * 1e9:.4g} ns"]
    return figures, comments


def main(argv=None):
    # --band is taken and not needed beyond the deck: the bias is judged the same in every band.
    args = common.parser("bias figures from RUN_DIR/bias.raw").parse_args(argv)

    def run():
        return measure(read_raw(Path(args.run_dir) / "bias.raw"))

    common.run(run)


if __name__ == "__main__":
    main()
