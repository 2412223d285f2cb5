"""Checks of the wake-up sequencer (rtl/seq.sv).

- test_seq_bench: the directed Icarus bench tests/seq_tb.sv; 0 failed checks and band_while_active 0.
- test_seq_outputs_are_flops: after synthesis every output bit is a flop's Q, so no enable can glitch
  from decoding logic behind the register.
- test_seq_cosim_harness: benches/inc/seq_cosim.spice in a small ngspice deck, through d_cosim, with the
  step timing of the wake-up and the immediate power-down checked on the analog nodes, and the nine trim
  lines: the decode of band and tune in IDLE, held while a new tune is written in ON, the new code
  after power-down. The subcircuit's pin list is checked against the one the analog decks use.

The sequencer instantiates the kit's clock gate (sky130_fd_sc_hd__dlclkp_1): Icarus builds take the
kit's Verilog model of it and yosys its blackbox view, both named in mk/seq.mk (make seq-files).

Everything is built in pytest's temporary folder, never in the work tree. A missing tool, a failed
build or output that cannot be parsed fails the test: a check that cannot run must not pass.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "seq.sv"
RTL_COSIM = ROOT / "rtl" / "seq_cosim.sv"
BENCH = ROOT / "tests" / "seq_tb.sv"
HARNESS = ROOT / "benches" / "inc" / "seq_cosim.spice"

TCLK_NS = 31.25  # 32 MHz reference
OUTPUTS = ("bias_en", "fc", "cas_en", "drv_en", "bank_a", "bank_b", "active", "tf", "ta", "tb", "lvl")
# The subcircuit's pins as the analog decks instantiate it (inputs, outputs, supplies).
COSIM_PINS = ("clk en band1 band0 tune2 tune1 tune0 bias_en fc cas_en drv_en bank_a bank_b active "
              "tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vddd vss")


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: this sequencer check cannot run")
    return path


def _run(cmd, cwd, timeout, env=None):
    try:
        return subprocess.run(
            cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env, check=False
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out after {timeout} s: {' '.join(map(str, cmd))}")


def _seq_files() -> dict:
    """SEQ_RTL, SEQ_KIT_SIM, SEQ_KIT_LIB and SEQ_SIM_DEFINES from mk/seq.mk (make seq-files): the
    sequencer instantiates the kit's clock gate, whose Verilog model lies in the kit."""
    res = _run([_tool("make"), "-s", "-C", str(ROOT), "seq-files"], cwd=ROOT, timeout=60)
    assert res.returncode == 0, f"make seq-files failed:\n{res.stdout}\n{res.stderr}"
    files = dict(re.findall(r"^(SEQ_\w+) = (.*)$", res.stdout, re.M))
    for key in ("SEQ_RTL", "SEQ_KIT_SIM", "SEQ_KIT_LIB", "SEQ_SIM_DEFINES"):
        if key not in files:
            pytest.fail(f"make seq-files printed no {key}:\n{res.stdout}")
    return {k: v.split() for k, v in files.items()}


def _build_vvp(out: Path, sources, top=None):
    files = _seq_files()
    sources = list(sources) + [Path(f) for f in files["SEQ_KIT_SIM"]]
    for src in sources:
        if not src.is_file():
            pytest.fail(f"missing source {src}")
    # -I tests: the benches include tests/seq_tb_common.svh.
    cmd = [_tool("iverilog"), "-g2012", "-I", str(ROOT / "tests"), *files["SEQ_SIM_DEFINES"], "-o", str(out)]
    if top:
        cmd += ["-s", top]
    res = _run(cmd + [str(s) for s in sources], cwd=out.parent, timeout=300)
    assert res.returncode == 0 and out.is_file(), (
        f"iverilog failed ({res.returncode}):\n{res.stdout}\n{res.stderr}"
    )


def test_seq_bench(tmp_path):
    vvp_file = tmp_path / "seq_tb.vvp"
    _build_vvp(vvp_file, [RTL, BENCH])
    res = _run([_tool("vvp"), "-n", str(vvp_file)], cwd=tmp_path, timeout=600)
    out = res.stdout
    assert res.returncode == 0, f"vvp exited {res.returncode}:\n{out[-4000:]}\n{res.stderr}"

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert len(summary) == 1, f"expected one 'N passed, N failed' line, found {len(summary)}:\n{out[-4000:]}"
    band = re.findall(r"^band_while_active = (\d+)$", out, re.M)
    assert len(band) == 1, f"expected one 'band_while_active = N' line, found {len(band)}:\n{out[-4000:]}"

    passed, failed = (int(n) for n in summary[0])
    fail_lines = [line for line in out.splitlines() if line.startswith("FAIL:")]
    assert passed > 0, "the bench ran no checks"
    assert failed == 0 and not fail_lines, (
        f"{failed} failed checks:\n" + "\n".join(fail_lines[:40])
    )
    assert int(band[0]) == 0, f"band_while_active = {band[0]}"


def test_seq_outputs_are_flops(tmp_path):
    yosys = _tool("yosys")
    if not RTL.is_file():
        pytest.fail(f"missing source {RTL}")
    netlist = tmp_path / "seq.json"
    env = dict(os.environ, TMPDIR="/tmp")
    kit_lib = _seq_files()["SEQ_KIT_LIB"]
    for lib in kit_lib:
        if not Path(lib).is_file():
            pytest.fail(f"missing kit blackbox view {lib}")
    # The kit's clock gate is a blackbox here (its cell has no DFF in its name, so it is not counted).
    script = (" ".join(f"read_verilog -lib {lib};" for lib in kit_lib) +
              f" read_verilog -sv {RTL}; synth -top seq; opt_clean -purge; write_json {netlist}")
    res = _run([yosys, "-q", "-p", script], cwd=tmp_path, timeout=300, env=env)
    assert res.returncode == 0 and netlist.is_file(), f"yosys failed:\n{res.stdout}\n{res.stderr}"

    import json

    module = json.loads(netlist.read_text())["modules"]["seq"]
    flop_q = set()
    for cell in module["cells"].values():
        if "DFF" in cell["type"].upper():
            flop_q.update(cell["connections"]["Q"])
    assert flop_q, "no flops found in the synthesised sequencer"
    for name in OUTPUTS:
        port = module["ports"].get(name)
        assert port is not None and port["direction"] == "output", f"output {name} missing"
        for bit in port["bits"]:
            assert bit in flop_q, f"output {name} is not driven straight from a flop"


def _measure(text: str) -> dict:
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", text, re.M):
        values[name] = float(value)
    return values


COSIM_DECK = """seq_cosim harness check
.param vddd=1.8
.include {harness}

vdd vddd 0 {{vddd}}
* 32 MHz reference: rising edges cross vddd/2 at 15.675 ns + k * 31.25 ns.
vclk clk 0 PULSE(0 {{vddd}} 15.625n 100p 100p 15.525n 31.25n)
ven en 0 PWL(0 0 100n 0 100.1n {{vddd}} 1000n {{vddd}} 1000.1n 0)
* band 01: 900 MHz, bank_a in, bank_b out
vb1 band1 0 0
vb0 band0 0 {{vddd}}
* tune 101 until 500 ns (tf 101, ta 101, tb 000 at 900 MHz), then 010 while the amplifier is active:
* the lines hold it off until power-down, and show 010 after it.
vt2 tune2 0 PWL(0 {{vddd}} 500n {{vddd}} 500.1n 0)
vt1 tune1 0 PWL(0 0 500n 0 500.1n {{vddd}})
vt0 tune0 0 PWL(0 {{vddd}} 500n {{vddd}} 500.1n 0)

xseq clk en band1 band0 tune2 tune1 tune0 bias_en fc cas_en drv_en bank_a bank_b active
+ tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vddd 0 seq_cosim
rl1 bias_en 0 10k
rl2 fc 0 10k
rl3 cas_en 0 10k
rl4 drv_en 0 10k
rl5 bank_a 0 10k
rl6 bank_b 0 10k
rl7 active 0 10k
rt0 tf0 0 10k
rt1 tf1 0 10k
rt2 tf2 0 10k
rt3 ta0 0 10k
rt4 ta1 0 10k
rt5 ta2 0 10k
rt6 tb0 0 10k
rt7 tb1 0 10k
rt8 tb2 0 10k

.control
set num_threads=1
tran 20p 1200n
meas tran t_en_r     when v(en)={{vddd/2}} rise=1
meas tran t_active_r when v(active)={{vddd/2}} rise=1
meas tran t_bias_r   when v(bias_en)={{vddd/2}} rise=1
meas tran t_fc_r     when v(fc)={{vddd/2}} rise=1
meas tran t_fc_f     when v(fc)={{vddd/2}} fall=1
meas tran t_cas_r    when v(cas_en)={{vddd/2}} rise=1
meas tran t_drv_r    when v(drv_en)={{vddd/2}} rise=1
meas tran t_en_f     when v(en)={{vddd/2}} fall=1
meas tran t_active_f when v(active)={{vddd/2}} fall=1
meas tran t_bias_f   when v(bias_en)={{vddd/2}} fall=1
meas tran t_cas_f    when v(cas_en)={{vddd/2}} fall=1
meas tran t_drv_f    when v(drv_en)={{vddd/2}} fall=1
meas tran v_bank_a_idle find v(bank_a) at=99n
meas tran v_bank_b_idle find v(bank_b) at=99n
meas tran v_bank_a_on   find v(bank_a) at=900n
meas tran v_bank_b_on   find v(bank_b) at=900n
meas tran v_drv_on      find v(drv_en) at=900n
meas tran v_bank_a_off  find v(bank_a) at=1150n
meas tran v_active_off  find v(active) at=1150n
meas tran v_tf0_idle find v(tf0) at=99n
meas tran v_tf1_idle find v(tf1) at=99n
meas tran v_tf2_idle find v(tf2) at=99n
meas tran v_ta0_idle find v(ta0) at=99n
meas tran v_ta1_idle find v(ta1) at=99n
meas tran v_ta2_idle find v(ta2) at=99n
meas tran v_tb0_idle find v(tb0) at=99n
meas tran v_tb1_idle find v(tb1) at=99n
meas tran v_tb2_idle find v(tb2) at=99n
meas tran v_tf0_on find v(tf0) at=900n
meas tran v_tf1_on find v(tf1) at=900n
meas tran v_tf2_on find v(tf2) at=900n
meas tran v_ta0_on find v(ta0) at=900n
meas tran v_ta1_on find v(ta1) at=900n
meas tran v_ta2_on find v(ta2) at=900n
meas tran v_tb0_on find v(tb0) at=900n
meas tran v_tb1_on find v(tb1) at=900n
meas tran v_tb2_on find v(tb2) at=900n
meas tran v_tf0_off find v(tf0) at=1150n
meas tran v_tf1_off find v(tf1) at=1150n
meas tran v_tf2_off find v(tf2) at=1150n
meas tran v_ta0_off find v(ta0) at=1150n
meas tran v_ta1_off find v(ta1) at=1150n
meas tran v_ta2_off find v(ta2) at=1150n
meas tran v_tb0_off find v(tb0) at=1150n
meas tran v_tb1_off find v(tb1) at=1150n
meas tran v_tb2_off find v(tb2) at=1150n
meas tran t_tf1_r when v(tf1)={{vddd/2}} rise=1 td=500n
.endc
.end
"""


def test_seq_cosim_pins():
    """The subcircuit's pin list is exactly the one the analog decks instantiate."""
    if not HARNESS.is_file():
        pytest.fail(f"missing harness {HARNESS}")
    lines, joined = HARNESS.read_text().splitlines(), []
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt seq_cosim"):
            joined = [line]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                joined.append(more[1:])
            break
    assert joined, "no .subckt seq_cosim line"
    pins = " ".join(" ".join(joined).split()[2:])
    assert pins == COSIM_PINS, f"seq_cosim pins {pins!r}, expected {COSIM_PINS!r}"


def test_seq_cosim_harness(tmp_path):
    ngspice = _tool("ngspice")
    if not HARNESS.is_file():
        pytest.fail(f"missing harness {HARNESS}")
    # The harness reads $ROOT/build/seq.vvp: give it a root of its own here.
    (tmp_path / "build").mkdir()
    _build_vvp(tmp_path / "build" / "seq.vvp", [RTL_COSIM, RTL], top="seq_cosim")
    harness = tmp_path / "seq_cosim.spice"
    harness.write_text(HARNESS.read_text().replace("$ROOT", str(tmp_path)))
    deck = tmp_path / "deck.cir"
    deck.write_text(COSIM_DECK.format(harness=harness))

    res = _run([ngspice, "-b", str(deck)], cwd=tmp_path, timeout=600)
    text = res.stdout + res.stderr
    assert res.returncode == 0, f"ngspice exited {res.returncode}:\n{text[-4000:]}"
    assert not re.search(r"error", text, re.I), f"ngspice reported an error:\n{text[-4000:]}"
    m = _measure(res.stdout)
    trim_lines = [f"{g}{k}" for g in ("tf", "ta", "tb") for k in range(3)]
    wanted = ("t_en_r", "t_active_r", "t_bias_r", "t_fc_r", "t_fc_f", "t_cas_r", "t_drv_r", "t_en_f",
              "t_active_f", "t_bias_f", "t_cas_f", "t_drv_f", "v_bank_a_idle", "v_bank_b_idle",
              "v_bank_a_on", "v_bank_b_on", "v_drv_on", "v_bank_a_off", "v_active_off", "t_tf1_r",
              *(f"v_{n}_{w}" for n in trim_lines for w in ("idle", "on", "off")))
    missing = [w for w in wanted if w not in m]
    assert not missing, f"measures not printed: {missing}\n{res.stdout[-4000:]}"

    ns = {k: v * 1e9 for k, v in m.items() if k.startswith("t_")}
    # Clock edge k after en rises (100 ns): edge 1 is the one at 109.375 ns (crossing 109.425 ns).
    # Through the bridges and d_cosim the enables follow an edge by 100 + 100 + 50 ps.
    edge1 = 15.625 + 3 * TCLK_NS
    lag = 0.05 + 0.30

    def at_edge(k):
        return edge1 + (k - 1) * TCLK_NS + lag

    tol = 0.1
    assert abs(ns["t_en_r"] - 100.05) < tol
    for name, k in (("t_active_r", 5), ("t_bias_r", 5), ("t_fc_r", 5), ("t_fc_f", 11), ("t_cas_r", 11),
                    ("t_drv_r", 15)):
        assert abs(ns[name] - at_edge(k)) < tol, f"{name} = {ns[name]:.3f} ns, expected {at_edge(k):.3f} ns"
    # Power-down needs no clock edge: every enable falls within the bridge delays of en.
    for name in ("t_active_f", "t_bias_f", "t_cas_f", "t_drv_f"):
        assert 0 < ns[name] - ns["t_en_f"] < 0.5, f"{name} = {ns[name]:.3f} ns after en fell at {ns['t_en_f']:.3f} ns"

    vddd = 1.8
    assert abs(m["v_bank_a_idle"] - vddd) < 1e-3 and abs(m["v_bank_b_idle"]) < 1e-3, "band 01 not set in IDLE"
    assert abs(m["v_bank_a_on"] - vddd) < 1e-3 and abs(m["v_bank_b_on"]) < 1e-3, "band 01 not held in ON"
    assert abs(m["v_drv_on"] - vddd) < 1e-3, "drv_en not at vddd in ON"
    assert abs(m["v_bank_a_off"] - vddd) < 1e-3, "bank moved at power-down"
    assert abs(m["v_active_off"]) < 1e-3, "active not low after power-down"
    # Trim at 900 MHz (bank a in, b out): tune 101 in IDLE and held in ON although 010 was written at
    # 500 ns; 010 after power-down. Each line at 0 or vddd.
    expect = {"idle": (1, 0, 1), "on": (1, 0, 1), "off": (0, 1, 0)}   # tune bits 0, 1, 2
    for when, bits in expect.items():
        for k in range(3):
            for group, qualified in (("tf", 1), ("ta", 1), ("tb", 0)):
                want = vddd * bits[k] * qualified
                got = m[f"v_{group}{k}_{when}"]
                assert abs(got - want) < 1e-3, f"{group}{k} in {when}: {got:.4f} V, expected {want:.4f} V"
    # The new tune reaches the lines only after en fell (1000 ns), on the second clock after it.
    assert ns["t_en_f"] + TCLK_NS < ns["t_tf1_r"] < ns["t_en_f"] + 3 * TCLK_NS, f"tf1 rose at {ns['t_tf1_r']:.3f} ns, en fell at {ns['t_en_f']:.3f} ns"
