"""sp: Rollet K and B1 of a symmetric two-port known in closed form, and the sweep's span."""

import math

import pytest

from make_cases import CASES, SP_PEAK, SP_RHO, assert_refused, run_measure


def closed_form(a, rho):
    """S11 = S22 = rho, S21 = S12 = a (real): D = rho^2 - a^2."""
    delta = rho ** 2 - a ** 2
    k = (1 - 2 * rho ** 2 + delta ** 2) / (2 * a ** 2)
    b1 = 1 + rho ** 2 - rho ** 2 - delta ** 2
    return k, b1


def test_known_stability():
    done, figures = run_measure("sparams", CASES / "sp_known")
    assert done.returncode == 0, done.stderr
    k, b1 = closed_form(SP_PEAK, SP_RHO)     # both least where the transmission peaks, at 1 GHz
    assert k == pytest.approx(1.0757031, rel=1e-6)
    assert figures["k_min"] == pytest.approx(k, rel=1e-8)
    assert figures["b1_min"] == pytest.approx(b1, rel=1e-8)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(SP_RHO), abs=1e-9)


def test_s11_between_points():
    # 950 MHz is no sweep point: S11 is constant, so it comes out the same.
    done, figures = run_measure("sparams", CASES / "sp_known", band="950")
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-9)


def test_narrow_sweep_refused():
    done, figures = run_measure("sparams", CASES / "sp_narrow")
    assert_refused(done, figures, "3e+05")


def test_truncated_refused():
    done, figures = run_measure("sparams", CASES / "truncated")
    assert_refused(done, figures, "truncated")
