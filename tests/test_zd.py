"""zd: ratios of an analytic drain impedance, and the zero and pole shifts with k."""

import numpy as np
import pytest

import make_cases
from make_cases import CASES, KSENS, assert_refused, drain_z, run_measure

F0 = 900e6


def analytic_ratios(fz=2.0, fp=3.0):
    z = np.abs(drain_z([F0, 2 * F0, 3 * F0], F0, fz * F0, fp * F0))
    return z[1] / z[0], z[2] / z[1]


def test_ratios_on_grid():
    done, figures = run_measure("zd", CASES / "zd_ongrid")
    assert done.returncode == 0, done.stderr
    r2, r3 = analytic_ratios()
    assert figures["zd2_ratio"] == pytest.approx(r2, rel=1e-7)
    assert figures["zd3_ratio"] == pytest.approx(r3, rel=1e-7)


def test_ratios_between_points():
    # 300 points a decade, linear in log f: within 0.5% even beside the zero and the pole.
    done, figures = run_measure("zd", CASES / "zd_offgrid")
    r2, r3 = analytic_ratios()
    assert figures["zd2_ratio"] == pytest.approx(r2, rel=5e-3)
    assert figures["zd3_ratio"] == pytest.approx(r3, rel=5e-3)


def test_sweep_must_cover_3f0():
    done, figures = run_measure("zd", CASES / "zd_ongrid", band="1700")
    assert_refused(done, figures, "not all of")


def true_extreme(fz, fp, window, pick):
    f = np.geomspace(window[0] * F0, window[1] * F0, 400001)
    z = np.abs(drain_z(f, F0, fz * F0, fp * F0))
    return f[pick(z)]


def test_ksens_shifts():
    done, figures = run_measure("zd", CASES / "ksens", "--ksens")
    assert done.returncode == 0, done.stderr
    zero = {k: true_extreme(fz, fp, (1.4, 2.6), np.argmin) for k, (fz, fp) in KSENS.items()}
    pole = {k: true_extreme(fz, fp, (2.2, 4.0), np.argmax) for k, (fz, fp) in KSENS.items()}
    for case, word in (("klow", "low"), ("khigh", "high")):
        # The parabola on a 200-a-decade grid finds each extreme within 0.02%.
        assert figures[f"zero_shift_{word}_pct"] == pytest.approx(100 * (zero[case] / zero["nom"] - 1), abs=0.02)
        assert figures[f"pole_shift_{word}_pct"] == pytest.approx(100 * (pole[case] / pole["nom"] - 1), abs=0.02)
    assert figures["zero_shift_low_pct"] > 4 and figures["zero_shift_high_pct"] < -3


def test_ksens_extreme_on_edge_refused():
    done, figures = run_measure("zd", CASES / "ksens_edge", "--ksens")
    assert_refused(done, figures, "edge", "zd_klow.raw")


def test_ksens_missing_file_refused(tmp_path):
    make_cases.zd_case(tmp_path / "zd_nom.raw")
    done, figures = run_measure("zd", tmp_path, "--ksens")
    assert_refused(done, figures, "zd_klow.raw")
