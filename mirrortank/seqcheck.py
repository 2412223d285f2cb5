"""The sequencer's sign-off bench: its Icarus bench and its proof, run in one folder.

    python3 -m mirrortank.seqcheck [RUN_DIR]     (RUN_DIR defaults to $SIGNOFF_DIR)

Run from the repository root. It compiles and runs tests/seq_signoff_tb.sv on the RTL files of
mk/seq.mk (SEQ_RTL, the cosim wrapper aside) and the kit's simulation views it names (SEQ_KIT_SIM, the
clock gate's cell, with SEQ_SIM_DEFINES; `make seq-files`), with the macro's real-number model
(rtl/mirrortank_rnm.sv, rtl/mirrortank_rnm_bands.sv) and its committed parameter sets at tt
(model/tt/mirrortank_rnm_set.svh, `make model-set`), then runs the proof tests/formal/seq.sby (SymbiYosys,
prove mode), and prints

    failures          = the bench's failed checks + 1 for each proof not passed (failed or undecided)
    band_while_active = the bench's count of bank changes while active is high
    model_wake_ns     = the longest wake-up on the model's envelope in the bench's wakes

A check that cannot run is refused, never a zero: a missing tool or file, a failed compile, a bench
that crashes or prints no summary (or two), a proof that errors out or prints no verdict, a proof
whose RTL files differ from mk/seq.mk's. Then no figure is printed and the exit is non-zero.
Every other line printed starts with `#`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mirrortank import common
from mirrortank.common import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "mk" / "seq.mk"
BENCH = ROOT / "tests" / "seq_signoff_tb.sv"
BENCH_TOP = "seq_signoff_tb"
SBY = ROOT / "tests" / "formal" / "seq.sby"
MODEL_RTL = ("rtl/mirrortank_rnm.sv", "rtl/mirrortank_rnm_bands.sv")
MODEL_SET = ROOT / "model" / "tt" / "mirrortank_rnm_set.svh"

# Hang guards only: each run takes seconds; a guard that trips is a refusal, never a pass.
BENCH_GUARD_S = 900
PROOF_GUARD_S = 1800

# sby's return code is a bit set: 1 unknown, 2 fail, 8 timeout, 16 error.
SBY_ERROR = 16


def seq_rtl(makefile_text):
    """The RTL files of `SEQ_RTL := ...` in mk/seq.mk, without the cosim wrapper (a d_cosim top)."""
    found = re.findall(r"^SEQ_RTL\s*:?=\s*(.*?)\s*$", makefile_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one SEQ_RTL line in mk/seq.mk, found {len(found)}")
    files = [f for f in found[0].split() if not f.endswith("_cosim.sv")]
    if not files:
        raise MeasureError("SEQ_RTL in mk/seq.mk names no RTL file besides the cosim wrapper")
    return files


def kit_sim(root):
    """(files, defines) of the kit's simulation views that the RTL instantiates (the clock gate), as
    mk/seq.mk gives them (`make -s seq-files`, with PDK_ROOT expanded)."""
    try:
        res = subprocess.run(["make", "-s", "--no-print-directory", "seq-files"], cwd=root, capture_output=True,
                             text=True, timeout=60, check=False)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise MeasureError(f"make seq-files did not run: {exc}") from None
    if res.returncode != 0:
        raise MeasureError(f"make seq-files exited {res.returncode}: {res.stderr.strip()[:200]}")
    got = {}
    for line in res.stdout.splitlines():
        m = re.match(r"^(SEQ_KIT_SIM|SEQ_SIM_DEFINES) = (.*)$", line)
        if m:
            if m.group(1) in got:
                raise MeasureError(f"make seq-files printed {m.group(1)} twice")
            got[m.group(1)] = m.group(2).split()
    if set(got) != {"SEQ_KIT_SIM", "SEQ_SIM_DEFINES"} or not got["SEQ_KIT_SIM"]:
        raise MeasureError("make seq-files did not print SEQ_KIT_SIM and SEQ_SIM_DEFINES")
    for f in got["SEQ_KIT_SIM"]:
        if not Path(f).is_file():
            raise MeasureError(f"the kit's simulation view {f} does not exist")
    return got["SEQ_KIT_SIM"], got["SEQ_SIM_DEFINES"]


def sby_rtl(sby_text, sby_dir, root):
    """The files of the .sby's [files] section that lie outside its own folder, relative to root."""
    section = re.search(r"^\[files\]\s*$(.*?)(?=^\[|\Z)", sby_text, re.M | re.S)
    if section is None:
        raise MeasureError("the proof's .sby has no [files] section")
    files = []
    for line in section.group(1).splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        path = (sby_dir / line.split()[-1]).resolve()
        if path.parent != sby_dir.resolve():
            files.append(str(path.relative_to(root.resolve())))
    return files


def parse_bench(text):
    """(failures, band_while_active, model_wake_ns) from the bench's output; refuses a summary it can't
    trust."""
    fails = re.findall(r"^failures = (\d+)$", text, re.M)
    bands = re.findall(r"^band_while_active = (\d+)$", text, re.M)
    wakes = re.findall(r"^model_wake_ns = (\d+(?:\.\d+)?)$", text, re.M)
    done = re.findall(rf"^{BENCH_TOP} done$", text, re.M)
    if len(fails) != 1 or len(bands) != 1 or len(wakes) != 1 or len(done) != 1:
        raise MeasureError(
            f"the bench printed {len(fails)} 'failures' lines, {len(bands)} 'band_while_active' lines, "
            f"{len(wakes)} 'model_wake_ns' lines and {len(done)} end lines, expected one each"
        )
    failures, band, wake = int(fails[0]), int(bands[0]), float(wakes[0])
    fail_lines = len(re.findall(r"^FAIL: ", text, re.M))
    if (failures == 0) != (fail_lines == 0) or fail_lines > failures:
        raise MeasureError(f"the bench counted {failures} failures but printed {fail_lines} FAIL lines")
    return failures, band, wake


def parse_sby(text, returncode):
    """The proof's verdict, PASS, FAIL, UNKNOWN or TIMEOUT; refuses an error or a missing verdict."""
    done = re.findall(r"DONE \((\w+), rc=(\d+)\)", text)
    if returncode & SBY_ERROR or not done:
        raise MeasureError(f"the proof did not run to a verdict (sby exit {returncode})")
    status, rc = done[-1][0], int(done[-1][1])
    if rc != returncode or status not in ("PASS", "FAIL", "UNKNOWN", "TIMEOUT"):
        raise MeasureError(f"the proof's verdict {status} (rc={rc}) disagrees with sby's exit {returncode}")
    if (status == "PASS") != (returncode == 0):
        raise MeasureError(f"the proof's verdict {status} disagrees with sby's exit {returncode}")
    return status


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def _run(cmd, cwd, guard, log):
    env = dict(os.environ, TMPDIR="/tmp")  # Yosys's abc stalls with a long TMPDIR
    try:
        res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=guard, env=env, check=False)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{Path(cmd[0]).name} did not finish within its hang guard of {guard} s") from None
    log.write_text(res.stdout + res.stderr)
    return res


def measure(run_dir):
    comments = []
    run_dir = Path(run_dir).resolve()
    if not run_dir.is_dir():
        raise MeasureError(f"run folder {run_dir} does not exist")
    for path in (MAKEFILE, BENCH, SBY, MODEL_SET, *(ROOT / f for f in MODEL_RTL)):
        if not path.is_file():
            raise MeasureError(f"missing {path.relative_to(ROOT)}")
    rtl = seq_rtl(MAKEFILE.read_text())
    for f in rtl:
        if not (ROOT / f).is_file():
            raise MeasureError(f"mk/seq.mk names {f}, which does not exist")
    proof_rtl = sby_rtl(SBY.read_text(), SBY.parent, ROOT)
    if sorted(proof_rtl) != sorted(rtl):
        raise MeasureError(f"the proof reads {proof_rtl}, mk/seq.mk's SEQ_RTL has {rtl}: bring them together")
    iverilog, vvp, sby = _tool("iverilog"), _tool("vvp"), _tool("sby")
    for name in ("yosys", "yosys-smtbmc", "yices-smt2"):
        _tool(name)

    # The bench.
    vvp_file = run_dir / f"{BENCH_TOP}.vvp"
    vvp_file.unlink(missing_ok=True)
    kit_files, kit_defines = kit_sim(ROOT)
    # -I tests: the bench includes tests/seq_tb_common.svh, shared with tests/seq_tb.sv; -I model/tt: the
    # model's parameter sets.
    res = _run([iverilog, "-g2012", "-I", str(ROOT / "tests"), "-I", str(MODEL_SET.parent)] + kit_defines
               + ["-s", BENCH_TOP, "-o", str(vvp_file)] + [str(ROOT / f) for f in rtl + list(MODEL_RTL)] + kit_files
               + [str(BENCH)], ROOT, BENCH_GUARD_S,
               run_dir / "bench_compile.log")
    if res.returncode != 0 or not vvp_file.is_file():
        raise MeasureError(f"the bench did not compile (iverilog exit {res.returncode}): "
                           + " ".join((res.stdout + res.stderr).split())[:400])
    res = _run([vvp, "-n", str(vvp_file)], run_dir, BENCH_GUARD_S, run_dir / "bench.log")
    if res.returncode != 0:
        raise MeasureError(f"the bench exited {res.returncode}")
    bench_failures, band, model_wake = parse_bench(res.stdout)
    checks = re.findall(r"^checks = (\d+)$", res.stdout, re.M)
    comments.append(f"bench: {checks[0] if checks else '?'} checks, {bench_failures} failed, "
                    f"band_while_active {band} (bench.log)")
    comments += [line for line in res.stdout.splitlines() if line.startswith("model: ")]
    comments += [line for line in res.stdout.splitlines() if line.startswith("FAIL: ")][:20]
    comments += [line.strip() for line in res.stdout.splitlines() if "changed" in line and "while active" in line
                 and line.startswith("  ")][:5]

    # The proof, in its own folder under the run folder; sby reads [files] from the .sby's folder.
    proof_dir = run_dir / "formal"
    res = _run([sby, "-f", "-d", str(proof_dir), SBY.name], SBY.parent, PROOF_GUARD_S, run_dir / "proof.log")
    status = parse_sby(res.stdout + res.stderr, res.returncode)
    comments.append(f"proof tests/formal/seq.sby: {status} (proof.log)")
    comments += [line.split("summary:", 1)[1].strip() for line in res.stdout.splitlines()
                 if "summary:" in line and ("failed assertion" in line or "returned" in line)]

    failures = bench_failures + (0 if status == "PASS" else 1)
    return {"failures": failures, "band_while_active": band, "model_wake_ns": model_wake}, comments


def main(argv=None):
    p = argparse.ArgumentParser(description="The sequencer's bench and proof (the seq sign-off bench)")
    p.add_argument("run_dir", metavar="RUN_DIR", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    args = p.parse_args(argv)
    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")

    def run():
        if not run_dir:
            raise MeasureError("no run folder: give RUN_DIR or set SIGNOFF_DIR")
        return measure(run_dir)

    common.run(run)


if __name__ == "__main__":
    main()
