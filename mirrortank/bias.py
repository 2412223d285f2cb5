"""Quiescent bias figures, from RUN_DIR/bias.raw (transient from power-down through the wake-up steps
into ON, no drive).

    idq_ma       = < idrain >  over the last 100 ns, in mA: the cell's drain current from vdd
    vgb_v        = < vgb >     the bottom gate over the same window
    vcas_v       = < vcas >    the cascode gate
    vr_v         = < vrep >    bias_gen's replica node (vgb's source behind the large resistor)
    vgb_bias_mv  = vgb at the end of the BIAS step (fc's falling edge) - vgb_v, in mV
    vcas_casc_mv = vcas at the end of the CASC step (drv_en's rising edge) - vcas_v, in mV

Refused as not settled when a voltage's mean over the last 100 ns differs from that over the 100 ns
before by more than 1 mV, or the drain current by more than 1% + 0.05 mA; refused without both edges.
"""

from pathlib import Path

import numpy as np

from mirrortank import common
from mirrortank.common import MeasureError
from mirrortank.pa import check_supply
from mirrortank.raw import read_raw, window_mean

WINDOW = 100e-9
VOLT_SETTLED = 1e-3
CURRENT_SHARE = 0.01
CURRENT_FLOOR = 0.05e-3


def edge(t, x, rising):
    """The time x first crosses half its span in the given direction; refused if it never does."""
    half = 0.5 * (np.max(x) + np.min(x))
    above = x > half
    turns = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if np.max(x) - np.min(x) < 0.5 or len(turns) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge found (span {np.ptp(x):.3g} V)")
    i = turns[0]
    return float(t[i] + (half - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def measure(plot):
    t = plot.time()
    kinds = {"vsup": "voltage", "vgb": "voltage", "vcas": "voltage", "vrep": "voltage",
             "idrain": "current", "fc": "voltage", "drv_en": "voltage"}
    plot.require(kinds, kinds)
    end = t[-1]
    last, before = end - WINDOW, end - 2 * WINDOW
    t_bias = edge(t, plot.vector("fc", "voltage"), rising=False)
    t_on = edge(t, plot.vector("drv_en", "voltage"), rising=True)
    if not t_bias < t_on < before:
        raise MeasureError(f"edges out of order: fc falls at {t_bias * 1e9:.4g} ns, drv_en rises at "
                           f"{t_on * 1e9:.4g} ns, the settled windows start at {before * 1e9:.4g} ns")
    check_supply("vsup", np.interp(np.linspace(last, end, 1024), t, plot.vector("vsup", "voltage")))
    figures = {}
    for name, figure in (("vgb", "vgb_v"), ("vcas", "vcas_v"), ("vrep", "vr_v")):
        x = plot.vector(name, "voltage")
        early, late = window_mean(t, x, before, last), window_mean(t, x, last, end)
        if abs(early - late) > VOLT_SETTLED:
            raise MeasureError(f"not settled: {name} averages {early:.5g} V and then {late:.5g} V "
                               f"(at most 1 mV apart)")
        figures[figure] = late
    idrain = plot.vector("idrain", "current")
    early, late = window_mean(t, idrain, before, last), window_mean(t, idrain, last, end)
    if abs(early - late) > CURRENT_SHARE * abs(late) + CURRENT_FLOOR:
        raise MeasureError(f"not settled: the drain current averages {early * 1e3:.5g} mA and then "
                           f"{late * 1e3:.5g} mA (at most 1% + 0.05 mA apart)")
    if late < -CURRENT_FLOOR:
        raise MeasureError(f"the drain current is negative ({late * 1e3:.4g} mA): swapped sign?")
    figures = {"idq_ma": late * 1e3, **figures}
    # Just before each edge: the value the step left behind.
    figures["vgb_bias_mv"] = (np.interp(t_bias - 0.5e-9, t, plot.vector("vgb", "voltage"))
                              - figures["vgb_v"]) * 1e3
    figures["vcas_casc_mv"] = (np.interp(t_on - 0.5e-9, t, plot.vector("vcas", "voltage"))
                               - figures["vcas_v"]) * 1e3
    comments = [f"bias: BIAS ends {t_bias * 1e9:.4g} ns, ON from {t_on * 1e9:.4g} ns, "
                f"figures over {last * 1e9:.4g}-{end * 1e9:.4g} ns"]
    return figures, comments


def main(argv=None):
    # --band is taken and not needed: the quiescent bias is judged the same in every band.
    args = common.parser("bias figures from RUN_DIR/bias.raw").parse_args(argv)
    common.run(lambda: measure(read_raw(Path(args.run_dir) / "bias.raw")))


if __name__ == "__main__":
    main()
