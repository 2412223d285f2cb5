"""pa: figures of a synthetic record with known harmonics and supplies, and the refusals."""

import math

import numpy as np
import pytest

import make_cases
from mirrortank import pa
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

def cli(bench, run_dir, *extra, band="900"):
    return make_cases.run_measure(bench, run_dir, *extra, band=band)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The pa variants (some 600 kB each), written into a temporary folder for this module."""
    root = tmp_path_factory.mktemp("pa")
    made = {
        "known": {},
        "swapped": {"swap": ("vsup", "vout")},
        "few": {"cycles": 39.5},
        "drift": {"drift_db": 0.5},
        "current": {"isup_drift": 0.05},
        "nan": {"nan": ("isup",)},
        "missing": {"drop": ("idrv",)},
        "driver": {"swap": ("isup", "idrv")},
        "gate_swapped": {"swap": ("vgb", "vr")},
        "gate_missing": {"drop": ("vr",)},
        "gate_drift": {"gate_drift_mv": 6.0},
        "replica_rf": {"swap": ("vr", "vout"), "drop": ()},
        "replica_off": {"vr": 0.05},
    }
    for name, options in made.items():
        make_cases.pa_case(root / name, **options)
    return root


def test_named_case_known_third_harmonic():
    """The named case in tests/cases: 16 dBm with a -20 dBc third harmonic, read back within 0.01 dB."""
    done, figures = cli("pa", make_cases.CASES / "pa_known")
    assert done.returncode == 0, done.stderr
    assert figures["pout_dbm"] == pytest.approx(16.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-30.0, abs=0.01)


def test_named_case_swapped_supply_and_output():
    """The named case with vsup and vout swapped is refused, naming the cause, with no figure."""
    done, figures = cli("pa", make_cases.CASES / "pa_swapped")
    assert done.returncode != 0 and not figures
    assert "vsup" in done.stderr or "vout" in done.stderr, done.stderr


def test_known_harmonics_and_power(cases):
    done, figures = cli("pa", cases / "known")
    assert done.returncode == 0, done.stderr
    assert figures["pout_dbm"] == pytest.approx(16.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-30.0, abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(make_cases.PA_PDC_W * 1e3, rel=1e-4)
    assert figures["pdrv_mw"] == pytest.approx(make_cases.PA_PDRV_W * 1e3, rel=1e-4)
    pout_w = 10 ** (16 / 10) * 1e-3
    assert figures["pae_pct"] == pytest.approx(100 * (pout_w - 10 ** 0.4 * 1e-3) / make_cases.PA_PDC_W, rel=1e-3)
    assert figures["settle_db"] < 1e-3
    # The device xm1 has d = vout, g = vsupd, s = ground.
    plot = read_raw(cases / "known" / "pa.raw")
    vout, vsupd = plot.vector("vout"), plot.vector("vsupd")
    expected = max(np.abs(vout).max() / 10.5, np.abs(vsupd).max() / 5, np.abs(vsupd - vout).max() / 5)
    assert figures["stress"] == pytest.approx(expected, rel=1e-6)
    assert "# worst device: xdut.xm1 (vgd" in done.stdout


def test_gate_against_replica(cases):
    """Review R9: vgb's mean, the replica's, their offset and the gate's swing, known by construction."""
    done, figures = cli("pa", cases / "known")
    assert done.returncode == 0, done.stderr
    assert figures["vgb_mean_v"] == pytest.approx(make_cases.PA_VGB, abs=1e-5)
    assert figures["vr_mean_v"] == pytest.approx(make_cases.PA_VR, abs=1e-5)
    assert figures["vgb_offset_mv"] == pytest.approx(make_cases.PA_VGB_OFFSET_MV, abs=0.01)
    # The swing is read from the samples: at T/200 or finer a peak is missed by at most 1 - cos(pi/200).
    assert figures["vgb_pp_v"] == pytest.approx(make_cases.pa_gate_pp(), rel=3e-4)


def test_named_case_gate():
    done, figures = cli("pa", make_cases.CASES / "pa_known")
    assert figures["vgb_offset_mv"] == pytest.approx(make_cases.PA_VGB_OFFSET_MV, abs=0.01)


def test_gate_refusals(cases):
    refused(cases, "gate_swapped", "v(xdut.vgb)", "does not carry the drive")
    refused(cases, "gate_missing", "v(xdut.xbias.vr)", "missing")
    refused(cases, "gate_drift", "not settled", "offset")
    refused(cases, "replica_off", "xdut.xbias.vr", "replica is off")


def test_replica_carrying_rf_refused(cases):
    # vr given the port's wave (and vout the replica's): the port check refuses first; the gate check
    # alone refuses the replica that swings like a gate.
    with pytest.raises(MeasureError, match="not the decoupled replica"):
        plot = read_raw(cases / "replica_rf" / "pa.raw")
        t = plot.time()
        pa.gate_figures(plot, t, 900e6, t[-1] - 20 / 900e6, t[-1] - 40 / 900e6, t[-1])


def test_band_from_option_or_environment(cases):
    done, figures = cli("pa", cases / "known", band=None)
    make_cases.assert_refused(done, figures, "band")
    done, figures = cli("pa", cases / "known", "--band", "900", band=None)
    assert done.returncode == 0, done.stderr
    done, figures = cli("pa", cases / "known", band="fast")
    make_cases.assert_refused(done, figures, "band")


def refused(cases, name, *words):
    done, figures = cli("pa", cases / name)
    make_cases.assert_refused(done, figures, *words)


def test_swapped_supply_and_output(cases):
    refused(cases, "swapped", "vsup", "not a supply", "swapped")


def test_truncated(cases, tmp_path):
    blob = (cases / "known" / "pa.raw").read_bytes()
    for name in ("run.sp", "cells.spice"):
        (tmp_path / name).write_bytes((cases / "known" / name).read_bytes())
    (tmp_path / "pa.raw").write_bytes(blob[:-8])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "pa.raw")
    done, figures = cli("pa", tmp_path)
    assert done.returncode != 0 and done.stdout == "" and "truncated" in done.stderr
    (tmp_path / "pa.raw").write_bytes(blob + b"\0" * 8)
    done, figures = cli("pa", tmp_path)
    assert done.returncode != 0 and done.stdout == "" and "oversized" in done.stderr


def test_too_few_cycles(cases):
    refused(cases, "few", "39 whole cycles", "40")


def test_unsettled_amplitude(cases):
    refused(cases, "drift", "not settled", "fundamental")


def test_unsettled_current(cases):
    refused(cases, "current", "not settled", "isup")


def test_nan(cases):
    refused(cases, "nan", "NaN", "isup")


def test_missing_vector(cases):
    refused(cases, "missing", "missing vector idrv")


def test_driver_current_above_supply(cases):
    refused(cases, "driver", "idrv", "isup")


def test_missing_deck_is_refused(cases, tmp_path):
    (tmp_path / "pa.raw").write_bytes((cases / "known" / "pa.raw").read_bytes())
    refused(tmp_path.parent, tmp_path.name, "run.sp is missing")


def test_coarse_steps_refused(tmp_path):
    f0 = 900e6
    t = np.arange(0, 45 / f0, 1 / (50 * f0))
    v = 2 * np.sin(2 * np.pi * f0 * t)
    from mirrortank.raw import write_raw
    write_raw(tmp_path / "pa.raw", "synthetic", "Transient Analysis",
              [("time", t), ("v(vout)", v), ("v(vsup)", t * 0 + 3.3), ("i(isup)", t * 0 + 0.1),
               ("v(vsupd)", t * 0 + 1.8), ("i(isupd)", t * 0), ("i(idrv)", t * 0)])
    with pytest.raises(MeasureError, match="T/100"):
        pa.measure(read_raw(tmp_path / "pa.raw"), f0)


def test_harmonics_of_a_pure_tone():
    n = np.arange(20 * 256)
    x = 1.5 * np.cos(2 * np.pi * n / 256 + 0.4) + 0.2
    mean, v = pa.harmonics(x, 20)
    assert mean == pytest.approx(0.2)
    assert abs(v[1]) == pytest.approx(1.5) and np.angle(v[1]) == pytest.approx(0.4)
    assert abs(v[2]) < 1e-12 and abs(v[3]) < 1e-12
    assert math.isclose(10 * math.log10(1.5 ** 2 / 100 / 1e-3), 10 * math.log10(22.5), rel_tol=1e-12)


def test_start_takes_an_unsettled_record(cases):
    """--start (the pa_start bench) judges the driver's start: a record whose fundamental still moves gives
    stress and jfwd_v, and no figure that needs a settled record."""
    done, figures = cli("pa", cases / "drift", "--start")
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"stress", "jfwd_v"}
    full, full_figures = cli("pa", cases / "known")
    assert full.returncode == 0, full.stderr
    assert figures["stress"] == pytest.approx(full_figures["stress"], rel=0.05)


def test_start_refuses_a_short_record(cases):
    """--start still needs 40 whole cycles from 0."""
    done, figures = cli("pa", cases / "few", "--start")
    assert done.returncode != 0 and not figures
    assert "39 whole cycles" in done.stderr and "40" in done.stderr, done.stderr


def test_start_refuses_a_swapped_supply(cases):
    """--start keeps the supply and port checks: vsup and vout swapped is refused."""
    done, figures = cli("pa", cases / "swapped", "--start")
    assert done.returncode != 0 and not figures
