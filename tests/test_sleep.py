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


def test_flipped_supply_current_refused():
    """Review R10: the named case with isup's sign flipped is refused, with no figure."""
    done, figures = run_measure("sleep", CASES / "sleep_flipped", band=None)
    assert_refused(done, figures, "isup", "-1.234", "positive")


def test_small_negative_current_refused_below_floor(tmp_path):
    # Settled at -0.02 uA: below the -0.01 uA floor. The floor itself is tested by the measure's constant.
    make_cases.sleep_case(tmp_path, sign=-1.0)
    from mirrortank import sleep
    assert sleep.NEGATIVE_FLOOR == pytest.approx(-0.01e-6)
    done, figures = run_measure("sleep", tmp_path)
    assert_refused(done, figures, "below the -0.01 uA floor")


def test_late_vddd_accepted(tmp_path):
    """sleep_late: vddd rising at 2 us, after vsup, and up long before the third quarter (10 us)."""
    make_cases.sleep_case(tmp_path, late=(2e-6, 0.2e-6))
    done, figures = run_measure("sleep", tmp_path, "--late")
    assert done.returncode == 0, done.stderr
    assert figures["idd_ua"] == pytest.approx(make_cases.SLEEP_IDD_UA, abs=1e-4)
    assert "# sleep_late: vsup at 90% at 0 ns (vsupd 0 V then)" in done.stdout


@pytest.mark.parametrize("late, words", [
    (None, ("does not show vddd rising after vdd",)),          # vddd up from the start
    ((11e-6, 0.2e-6), ("reaches 99%", "third quarter")),      # vddd up only after 10 us
])
def test_late_order_refused(tmp_path, late, words):
    make_cases.sleep_case(tmp_path, late=late)
    done, figures = run_measure("sleep", tmp_path, "--late")
    assert_refused(done, figures, *words)
