"""Small-signal stability and match, from RUN_DIR/sp.raw (ngspice sp analysis, z0 = 50 ohm).

    K      = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21  (skrf stability)
    B1     = 1 + |S11|^2 - |S22|^2 - |D|^2
    k_min, b1_min = their least over 300 kHz to 6 GHz (the row's window; the sweep must span it, and
                    where an end falls between two points the point just outside is taken too)
    s11_db = 20 log10 |S11(f0)|, S11 taken linearly between the two nearest points if f0 is off the grid
"""

import math
from pathlib import Path

import numpy as np
import skrf

from mirrortank import common
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

Z0 = 50.0
SPAN = (300e3, 6e9)
ON_GRID = 1e-9     # relative distance at which a sweep point is f0 itself


def network(plot):
    """The sweep as a scikit-rf Network."""
    f = plot.frequency()
    plot.require(("s11", "s21", "s12", "s22"))
    s = np.empty((len(f), 2, 2), dtype=complex)
    for (i, j), name in {(0, 0): "s11", (0, 1): "s12", (1, 0): "s21", (1, 1): "s22"}.items():
        s[:, i, j] = plot.vector(name)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0)


def at(f, values, f0):
    """values at f0: the sweep point itself, else linear between its neighbours."""
    near = int(np.argmin(np.abs(f - f0)))
    if abs(f[near] - f0) <= ON_GRID * f0:
        return values[near]
    return np.interp(f0, f, values.real) + 1j * np.interp(f0, f, values.imag)


def measure(plot, f0):
    net = network(plot)
    f = net.f
    if f[0] > SPAN[0] * (1 + ON_GRID) or f[-1] < SPAN[1] * (1 - ON_GRID):
        raise MeasureError(f"{plot.path.name}: the sweep spans {f[0]:.4g}-{f[-1]:.4g} Hz, not all of "
                           f"{SPAN[0]:.4g}-{SPAN[1]:.4g} Hz")
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    k = np.asarray(net.stability, dtype=float)
    delta = s11 * s22 - s12 * s21
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    first = int(np.searchsorted(f, SPAN[0] * (1 - ON_GRID), side="right")) - 1
    last = int(np.searchsorted(f, SPAN[1] * (1 + ON_GRID), side="left"))
    window = slice(max(first, 0), min(last, len(f) - 1) + 1)
    fw, k, b1 = f[window], k[window], b1[window]
    if np.any(np.isnan(k)):
        raise MeasureError(f"{plot.path.name}: K is undefined where S12 S21 = 0 and the rest vanishes")
    worst_k, worst_b1 = int(np.argmin(k)), int(np.argmin(b1))
    gamma = abs(at(f, s11, f0))
    if gamma == 0:
        raise MeasureError(f"{plot.path.name}: S11 at f0 is exactly 0")
    figures = {"k_min": float(k[worst_k]), "b1_min": float(b1[worst_b1]), "s11_db": 20 * math.log10(gamma)}
    comments = [f"sp: {len(fw)} points, {fw[0]:.4g}-{fw[-1]:.4g} Hz; least K at {fw[worst_k] / 1e6:.5g} MHz, "
                f"least B1 at {fw[worst_b1] / 1e6:.5g} MHz; |S21(f0)| {20 * math.log10(abs(at(f, s21, f0))):.3g} dB"]
    return figures, comments


def main(argv=None):
    args = common.parser("sp figures from RUN_DIR/sp.raw").parse_args(argv)

    def run():
        f0 = common.band_mhz(args.band) * 1e6
        return measure(read_raw(Path(args.run_dir) / "sp.raw"), f0)

    common.run(run)


if __name__ == "__main__":
    main()
