"""Checks of the model bench's own code (mirrortank.model) and of the real-number model in Icarus.

- test_model_equations: made-up block figures through model_params, the include file and Icarus; the
  model's figures equal the equations of rtl/mirrortank_rnm.sv worked here in Python.
- test_current_limit: with a small gate-limited current the drain fundamental is I1_SAT |Zd|.
- test_model_off_supply: a set characterised at 3.3 V and run at 3.0 and 3.6 V gives the equations
  at the run's supply, with VDD_CHAR the characterisation supply (review R19).
- test_corner_supply, test_corner_supply_refusals: the characterisation supply is the corner's own vdd
  from the configuration's [[corner]] tables; an unknown corner or another process is a refusal.
- test_block_supply_checked: a block record whose supply source is not the characterisation supply
  is a refusal.
- test_corner_vdd_tool: tools/corner_vdd.py prints that supply for make model-set, and fails on no corner.
- test_params_file_supplies: the include file carries the characterisation supply (MIRRORTANK_RNM_VDD,
  which tools/rnm_set.py reads) apart from the run's (MIRRORTANK_RNM_RUN_VDD).
- test_wrong_band_refused: a parameter set whose bank code is not the band given is a refusal.
- test_trim_code, test_wrong_trim_refused: codes 0 and 7 carried as TRIM_P and given to the sequencer
  give tt's figures; trim lines of another code are a refusal (the model's valid), and so is a code
  outside 0 to 7.
- test_logged_code: the code a deck's monitor printed is read from its log; none, two, a fraction or
  a code outside 0 to 7 is a refusal.
- test_rnm_set_tool: tools/rnm_set.py gathers three bands' files with TRIM_P, and refuses two codes.
- test_envelope_fit: a made-up record of the blocks coming up (lags of known time constants) gives
  those time constants, the drive's sag and its recovery back; a bias that never starts is refused.
- test_deck_needs_end, test_unsettled_refused: a template without .end, and two windows that differ.

Built in pytest's temporary folder; a missing iverilog fails the test.
"""

import math
import shutil

import numpy as np
import pytest

from mirrortank import model
from mirrortank.common import MeasureError
from mirrortank.raw import write_raw

VDD = 3.3


def _blocks(i1_sat=0.19):
    gate = {"i1_sat": i1_sat, "pdrv_mw": 46.0, "pbias_mw": 3.6}
    zd = np.array([36.4 - 6.9j, 5.2 + 0.3j, 20.6 - 6.8j])
    vt = np.array([28.3 - 10.2j, -0.8 - 6.9j, -8.0 - 1.4j])
    cell = {"icq": 0.0315, "zd": zd, "h": vt / zd, "v1": 3.38, "vknee": 0.32, "kappa": 3.38 / (VDD - 0.32),
            "vd2_rel": 0.0127, "vd3_rel": 0.185, "idc": 0.073, "hv2_ls": 1.13, "hv3_ls": 0.455}
    return gate, cell


def _expected(params, vdd):
    v1v = params["KAPPA"] * vdd / (1 + params["KAPPA"] * params["RKNEE"] / params["ZD_MAG"])
    v1 = min(v1v, params["I1_SAT"] * vdd / params["VDD_CHAR"] * params["ZD_MAG"])
    pout = params["ETA_NET"] * v1 ** 2 / (2 * params["RD"])
    pdc = (vdd * params["IDC_PER_I1"] * v1 / params["ZD_MAG"]
           + 1e-3 * (params["PDRV_MW"] + params["PBIAS_MW"]) * (vdd / params["VDD_CHAR"]) ** 2)
    return {"pout_dbm": 10 * math.log10(pout / 1e-3), "pdc_mw": 1e3 * pdc, "v1": v1,
            "h2_dbc": 20 * math.log10(params["VD2_REL"] * params["HV2_REL"]),
            "h3_dbc": 20 * math.log10(params["VD3_REL"] * params["HV3_REL"])}


@pytest.fixture
def iverilog():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH: the model check cannot run")


ENVELOPE = {"TAU_FC_NS": 9.5, "TAU_CAS_NS": 20.0, "TAU_DRV_NS": 1.3, "SAG": 0.03, "TAU_REC_NS": 27.0}


def _run(tmp_path, gate, cell, band=900, code_band=None, vdd=VDD, trim=3, tune=None):
    params = model.model_params(gate, cell, ENVELOPE, VDD, band if code_band is None else code_band, trim)
    model.write_params(tmp_path / model.PARAMS_FILE, params, VDD, vdd, band, "test", tune=tune)
    return params, model.run_model(tmp_path)


def test_model_equations(tmp_path, iverilog):
    gate, cell = _blocks()
    params, figures = _run(tmp_path, gate, cell)
    expected = _expected(params, VDD)
    assert expected["v1"] == pytest.approx(cell["v1"], rel=1e-9)      # knee-limited: the cell's own V1
    for name in ("pout_dbm", "pdc_mw", "h2_dbc", "h3_dbc"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-4), name
    assert 0 < figures["wake_ns"] < 1000


def test_current_limit(tmp_path, iverilog):
    gate, cell = _blocks(i1_sat=0.05)
    params, figures = _run(tmp_path, gate, cell)
    expected = _expected(params, VDD)
    assert expected["v1"] == pytest.approx(0.05 * abs(cell["zd"][0]), rel=1e-9)
    assert figures["pout_dbm"] == pytest.approx(expected["pout_dbm"], abs=1e-4)


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_model_off_supply(tmp_path, iverilog, vdd):
    gate, cell = _blocks()
    params, figures = _run(tmp_path, gate, cell, vdd=vdd)
    assert params["VDD_CHAR"] == VDD
    expected = _expected(params, vdd)
    assert expected["v1"] != pytest.approx(cell["v1"], rel=1e-3)       # not the characterised point
    for name in ("pout_dbm", "pdc_mw"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-4), name


def test_corner_supply():
    got = {c: model.corner_supply(c, p) for c, p in
           (("tt", "tt"), ("ss_hot", "ss"), ("ss_cold", "ss"), ("ff_cold", "ff"), ("ff_hot", "ff"))}
    assert got == {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_cold": 3.6, "ff_hot": 3.6}


def test_corner_supply_refusals(tmp_path):
    with pytest.raises(MeasureError, match="given 0 times"):
        model.corner_supply("tt_lowv", "tt")
    with pytest.raises(MeasureError, match="process"):
        model.corner_supply("ss_hot", "ff")
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(MeasureError, match="not a supply"):
        model.corner_supply("tt", "tt", config)


def test_block_supply_checked(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "x.raw", "made up", "Transient Analysis", [("time", t), ("vsup", np.full(11, 3.6))])
    plot = model.read_raw(tmp_path / "x.raw")
    model.check_supply(plot, "vsup", 3.6, "x.sp")
    with pytest.raises(MeasureError, match="not the characterisation supply 3.3"):
        model.check_supply(plot, "vsup", 3.3, "x.sp")


def test_params_file_supplies(tmp_path):
    gate, cell = _blocks()
    params = model.model_params(gate, cell, ENVELOPE, VDD, 900, 5)
    model.write_params(tmp_path / model.PARAMS_FILE, params, VDD, 3.6, 900, "test")
    text = (tmp_path / model.PARAMS_FILE).read_text()
    assert "`define MIRRORTANK_RNM_VDD 3.3\n" in text and "`define MIRRORTANK_RNM_RUN_VDD 3.6\n" in text
    assert ".VDD_CHAR(3.3)" in text
    assert ".TRIM_P(3'd5)" in text and "`define MIRRORTANK_RNM_TUNE 3'd5\n" in text
    with pytest.raises(MeasureError, match="characterisation supply"):
        model.write_params(tmp_path / model.PARAMS_FILE, params, 3.0, 3.6, 900, "test")


def test_wrong_band_refused(tmp_path, iverilog):
    gate, cell = _blocks()
    with pytest.raises(MeasureError, match="bank code"):
        _run(tmp_path, gate, cell, band=900, code_band=1200)


@pytest.mark.parametrize("band", [700, 900, 1200])
def test_trim_code(tmp_path, iverilog, band):
    # Each code through the sequencer into the model: valid, the same figures as at tt's code.
    gate, cell = _blocks()
    _, ref = _run(tmp_path, gate, cell, band=band)
    for trim in (0, 7):
        params, figures = _run(tmp_path, gate, cell, band=band, trim=trim)
        assert params["TRIM_P"] == trim
        assert figures["pout_dbm"] == pytest.approx(ref["pout_dbm"], abs=1e-9)


def test_logged_code(tmp_path):
    log = tmp_path / "mim.log"
    log.write_text("mim_monitor_pf = 1.818\ntrim_code = 3\nReset re-loads circuit\n")
    assert model.logged_code(log) == 3
    for text, match in (("nothing\n", "0 trim codes"), ("trim_code = 3\ntrim_code = 4\n", "2 trim codes"),
                        ("trim_code = 2.5\n", "not 0 to 7"), ("trim_code = 8\n", "not 0 to 7"),
                        ("trim_code = x\n", "not a number")):
        log.write_text(text)
        with pytest.raises(MeasureError, match=match):
            model.logged_code(log)


@pytest.mark.parametrize("band", [700, 900, 1200])
def test_wrong_trim_refused(tmp_path, iverilog, band):
    gate, cell = _blocks()
    with pytest.raises(MeasureError, match="trim code 5"):
        _run(tmp_path, gate, cell, band=band, trim=5, tune=4)
    for bad in (8, -1, True, 2.0):
        with pytest.raises(MeasureError, match="trim code"):
            model.model_params(gate, cell, ENVELOPE, VDD, band, bad)


def test_rnm_set_tool(tmp_path):
    import subprocess
    import sys
    gate, cell = _blocks()
    runs = []
    for band, trim in ((700, 7), (900, 7), (1200, 7)):
        run = tmp_path / f"run_{band}"
        run.mkdir()
        params = model.model_params(gate, cell, ENVELOPE, VDD, band, trim)
        model.write_params(run / model.PARAMS_FILE, params, VDD, VDD, band, "ff_cold")
        runs.append(str(run))
    tool = [sys.executable, str(model.ROOT / "tools" / "rnm_set.py")]
    out = tmp_path / "set.svh"
    got = subprocess.run(tool + [str(out)] + runs + ["--run", "test"], capture_output=True, text=True)
    assert got.returncode == 0, got.stderr
    assert out.read_text().count(".TRIM_P(3'd7)") == 3
    params = model.model_params(gate, cell, ENVELOPE, VDD, 900, 6)
    model.write_params(tmp_path / "run_900" / model.PARAMS_FILE, params, VDD, VDD, 900, "ff_cold")
    bad = subprocess.run(tool + [str(tmp_path / "bad.svh")] + runs + ["--run", "test"], capture_output=True, text=True)
    assert bad.returncode != 0 and "trim codes" in bad.stderr


def test_deck_needs_end(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* title\nR1 a 0 1k\n")
    with pytest.raises(MeasureError, match="does not end in .end"):
        model.write_deck(template, tmp_path / "d.sp", "h.spice", "n.spice", {"vdd": 3.3})


def test_unsettled_refused():
    with pytest.raises(MeasureError, match="not settled"):
        model.settled("x", 1.0, 1.05)
    model.settled("x", 1.0, 1.005)


def _gate_record(path, f0, tau_fc, tau_cas, tau_drv, sag, tau_rec, bias_step=1.05):
    """A gate.raw of the blocks coming up at the sequencer's times: vgb and vcas first-order lags, the
    cell current a sine whose amplitude rises with tau_drv and recovers a shortfall sag with tau_rec."""
    tb = model.TB_S
    tc = tb + model.BIAS_CYCLES * model.TCLK_S
    td = tc + model.CASC_CYCLES * model.TCLK_S
    t = np.arange(0, td + 200 / f0, 1 / (200 * f0))
    def lag(t0, tau):
        return 1 - np.exp(-np.clip(t - t0, 0, None) / tau)
    vgb = bias_step * lag(tb, tau_fc)
    vcas = 3.3 * lag(tc, tau_cas)
    amp = 0.19 * lag(td, tau_drv) * (1 - sag * np.exp(-np.clip(t - td, 0, None) / tau_rec))
    icell = 0.03 + amp * np.sin(2 * np.pi * f0 * t)
    write_raw(path / "gate.raw", "made up", "Transient Analysis",
              [("time", t), ("v(vgb)", vgb), ("v(vcas)", vcas), ("icell", "current", icell)])


@pytest.mark.parametrize("sag", [0.03, -0.02])
def test_envelope_fit(tmp_path, sag):
    _gate_record(tmp_path, 900e6, 9.5e-9, 20e-9, 0.4e-9, sag, 27e-9)
    got = model.measure_env(tmp_path, 900e6)
    assert got["TAU_FC_NS"] == pytest.approx(9.5, rel=0.02)
    assert got["TAU_CAS_NS"] == pytest.approx(20.0, rel=0.02)
    assert 0.3 < got["TAU_DRV_NS"] < 0.4 + 1e9 / 900e6      # the one-cycle window adds up to a cycle
    assert got["SAG"] == pytest.approx(sag, rel=0.05)
    assert got["TAU_REC_NS"] == pytest.approx(27.0, rel=0.05)


def test_envelope_without_bias_refused(tmp_path):
    _gate_record(tmp_path, 900e6, 9.5e-9, 20e-9, 0.4e-9, 0.03, 27e-9, bias_step=0.0)
    with pytest.raises(MeasureError, match="bias_en does not start the bias"):
        model.measure_env(tmp_path, 900e6)


def test_corner_vdd_tool():
    """tools/corner_vdd.py (make model-set's supply) prints the corner's own vdd, and fails on no corner."""
    import subprocess
    import sys
    tool = [sys.executable, str(model.ROOT / "tools" / "corner_vdd.py")]
    got = subprocess.run(tool + ["ss_cold"], capture_output=True, text=True)
    assert got.returncode == 0 and got.stdout.strip() == "3.0"
    bad = subprocess.run(tool + ["nowhere"], capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
