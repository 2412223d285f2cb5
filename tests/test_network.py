"""The output network's equations: the analytic zero and poles against the impedance they describe."""

import math

import numpy as np
import pytest

from mirrortank import network


def test_plan_placement():
    """k 0.79 with f1 = 1.5 f0 and f2 = 1.226 f0 puts the zero at 2 f0 and the poles at f0 and 3 f0."""
    zero, poles = network.lossless_roots(1.5, 2 * math.sqrt(1 - 0.79 ** 2), 0.79)
    assert zero == pytest.approx(2.0, rel=1e-9)
    assert poles[0] == pytest.approx(1.0, abs=0.002)
    assert poles[1] == pytest.approx(3.0, abs=0.005)


def test_roots_match_the_lossless_impedance():
    """With no loss the drain impedance vanishes at the zero and peaks at the poles the formula gives."""
    f0 = 900e6
    c1, c2 = network.bank_values(f0, network.L1, network.L2, 0.79, network.F1_RATIO, network.F2_RATIO)
    zero, poles = network.lossless_roots(network.F1_RATIO, network.F2_RATIO, 0.79)
    f = np.linspace(0.5 * f0, 4 * f0, 70001)
    z = np.abs(network.drain_impedance(f, f0, network.L1, c1, network.L2, c2, 0.79, q=1e12, q_c1=1e12,
                                       q_c2=1e12, rl=1e12))
    zone = (f > 1.5 * f0) & (f < 2.5 * f0)
    assert f[zone][np.argmin(z[zone])] / f0 == pytest.approx(zero, rel=1e-3)
    for pole, (lo, hi) in zip(poles, ((0.6, 1.4), (2.5, 3.6))):
        zone = (f > lo * f0) & (f < hi * f0)
        assert f[zone][np.argmax(z[zone])] / f0 == pytest.approx(pole, rel=1e-3)


def test_design_rows_hold_in_the_equations():
    """The design's network keeps the short and the open with margin at nominal banks in every band."""
    for row in network.report():
        band, zd2, zd3 = row[0], row[9], row[10]
        assert zd2 <= 0.2, band
        assert zd3 >= 3.5, band
