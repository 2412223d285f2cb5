"""The power cell's drain impedance, from RUN_DIR/zd.raw (AC, 1 A injected: zd in ohms).

    zd2_ratio = |Zd(2 f0)| / |Zd(f0)|,   zd3_ratio = |Zd(3 f0)| / |Zd(2 f0)|

|Zd| is taken at exactly f0, 2 f0, 3 f0, linear in log f between sweep points when off the grid.

With --ksens, from zd_nom.raw, zd_klow.raw and zd_khigh.raw (coupling k at 1, 0.9 and 1.1 times):

    f_zero = argmin |Zd| over 1.4-2.6 f0,  f_pole = argmax |Zd| over 2.2-4 f0,
             each refined by the parabola through the three points about it on log|Zd| against log f
    zero_shift_{low,high}_pct = 100 (f_zero,k / f_zero,nom - 1),  pole_shift_* likewise

An extreme on its window's edge is refused: the true one may lie outside.
"""

import math
from pathlib import Path

import numpy as np

from mirrortank import common
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

ZERO_WINDOW = (1.4, 2.6)
POLE_WINDOW = (2.2, 4.0)
EDGE = 1e-9


def magnitude(plot):
    """(f, |Zd|) of an AC record, checked."""
    f = plot.frequency()
    plot.require(("zd",))
    z = np.abs(plot.vector("zd"))
    if np.any(z <= 0):
        raise MeasureError(f"{plot.path.name}: |zd| is 0 at {f[np.argmax(z <= 0)]:.4g} Hz")
    return f, z


def covers(plot, f, low, high):
    if f[0] > low * (1 + EDGE) or f[-1] < high * (1 - EDGE):
        raise MeasureError(f"{plot.path.name}: the sweep spans {f[0]:.4g}-{f[-1]:.4g} Hz, not all of "
                           f"{low:.4g}-{high:.4g} Hz")


def ratios(plot, f0):
    f, z = magnitude(plot)
    covers(plot, f, f0, 3 * f0)
    wanted = np.clip(np.array([f0, 2 * f0, 3 * f0]), f[0], f[-1])
    z1, z2, z3 = np.interp(np.log(wanted), np.log(f), z)
    figures = {"zd2_ratio": z2 / z1, "zd3_ratio": z3 / z2}
    comments = [f"zd: |Zd| {z1:.4g}, {z2:.4g}, {z3:.4g} ohm at {f0 / 1e6:g}, {2 * f0 / 1e6:g}, "
                f"{3 * f0 / 1e6:g} MHz"]
    return figures, comments


def extreme(plot, f, z, f0, window, kind):
    """The frequency of |Zd|'s least (kind 'zero') or greatest ('pole') point in window x f0."""
    inside = np.nonzero((f >= window[0] * f0 * (1 - EDGE)) & (f <= window[1] * f0 * (1 + EDGE)))[0]
    if len(inside) < 3:
        raise MeasureError(f"{plot.path.name}: {len(inside)} sweep points in {window[0]}-{window[1]} f0")
    pick = np.argmin if kind == "zero" else np.argmax
    i = inside[pick(z[inside])]
    if i in (inside[0], inside[-1]):
        raise MeasureError(f"{plot.path.name}: the {kind} lies on the edge of its window "
                           f"{window[0]}-{window[1]} f0, at {f[i] / 1e6:.5g} MHz")
    x, y = np.log(f[i - 1:i + 2]), np.log(z[i - 1:i + 2])
    # Vertex of the parabola through three points.
    top = (x[1] - x[0]) ** 2 * (y[1] - y[2]) - (x[1] - x[2]) ** 2 * (y[1] - y[0])
    bottom = (x[1] - x[0]) * (y[1] - y[2]) - (x[1] - x[2]) * (y[1] - y[0])
    if bottom == 0:
        return f[i]
    return math.exp(x[1] - 0.5 * top / bottom)


def ksens(run_dir, f0):
    found = {}
    for case in ("nom", "klow", "khigh"):
        plot = read_raw(Path(run_dir) / f"zd_{case}.raw")
        f, z = magnitude(plot)
        covers(plot, f, ZERO_WINDOW[0] * f0, POLE_WINDOW[1] * f0)
        found[case] = (extreme(plot, f, z, f0, ZERO_WINDOW, "zero"), extreme(plot, f, z, f0, POLE_WINDOW, "pole"))
    zero, pole = found["nom"]
    figures = {}
    for case, word in (("klow", "low"), ("khigh", "high")):
        figures[f"zero_shift_{word}_pct"] = 100 * (found[case][0] / zero - 1)
        figures[f"pole_shift_{word}_pct"] = 100 * (found[case][1] / pole - 1)
    comments = [f"ksens {case}: zero {found[case][0] / 1e6:.5g} MHz, pole {found[case][1] / 1e6:.5g} MHz"
                for case in ("nom", "klow", "khigh")]
    return figures, comments


def main(argv=None):
    p = common.parser("zd figures from RUN_DIR/zd.raw, or with --ksens from zd_{nom,klow,khigh}.raw")
    p.add_argument("--ksens", action="store_true", help="zero and pole shifts with the coupling k")
    args = p.parse_args(argv)

    def run():
        f0 = common.band_mhz(args.band) * 1e6
        if args.ksens:
            return ksens(args.run_dir, f0)
        return ratios(read_raw(Path(args.run_dir) / "zd.raw"), f0)

    common.run(run)


if __name__ == "__main__":
    main()
