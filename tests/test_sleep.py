"""sleep: power-down currents that settle, and one that does not."""

import pytest

import make_cases
from make_cases import CASES, assert_refused, run_measure


def test_known_currents():
    done, figures = run_measure("sleep", CASES / "sleep_known", band=None)
    assert done.returncode == 0, done.stderr
    assert figures["idd_ua"] == pytest.approx(make_cases.SLEEP_IDD_UA, abs=1e-4)
    assert figures["iddd_ua"] == pytest.approx(make_cases.SLEEP_IDDD_UA, abs=1e-4)
    # xm1: d = vsup 3.6 V, g = vsupd 1.98 V, s = ground: the gate, 1.98 / 5, is worst.
    assert figures["stress"] == pytest.approx(1.98 / 5, rel=1e-8)
    assert "# worst device: xdut.xm1 (vgs 1.98 V / 5 V)" in done.stdout


def test_unsettled(tmp_path):
    make_cases.sleep_case(tmp_path, tau=5e-6)
    done, figures = run_measure("sleep", tmp_path)
    assert_refused(done, figures, "not settled", "isup")
