#!/usr/bin/env bash
# The sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at
# $FLOW_HOME, platform sky130hd, flow/config.mk and flow/seq.sdc), in the run folder RUN_DIR.
#
#   flow/run.sh RUN_DIR
#
# Runs synthesis to the routed and finished design, the kit's DRC deck on its GDS (make drc), and
# then flow/report.tcl on the finished design (slow and fast timing, typical power), and prints:
#   setup_slack_ns = X     worst setup slack of the slow and fast corners, routed design
#   hold_slack_ns = Y      worst hold slack, likewise
#   drc_violations = N     the router's violations plus the DRC deck's on the GDS
#   pd_current_ua = Z      vddd current in power-down (en low, band and tune steady): leakage and the clock
#                          gate's clock power, tt 25 C 1.80 V
# Exits non-zero when a step fails or a report line can't be parsed (no figure is then printed).
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/run.sh RUN_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
RUN=$(cd "$1" && pwd)
case "$RUN/" in
    "$FLOW_HOME"/*) echo "flow: the run folder must not lie in FLOW_HOME" >&2; exit 2 ;;
esac
# Yosys's abc hangs with a long TMPDIR (the notes on this machine).
export TMPDIR=/tmp

FLOW_ARGS=(-C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$RUN" FLOW_ROOT="$ROOT")
LOG="$RUN/flow.log"
: > "$LOG"
step() {
    local what=$1
    shift
    echo "flow: $what" >&2
    if ! "$@" >> "$LOG" 2>&1; then
        echo "flow: $what failed; the end of $LOG:" >&2
        tail -n 30 "$LOG" >&2
        exit 1
    fi
}

step "synthesis to the finished layout" make "${FLOW_ARGS[@]}" finish
step "the kit's DRC deck on the GDS" make "${FLOW_ARGS[@]}" drc

REP="$RUN/reports/sky130hd/seq/base"
RES="$RUN/results/sky130hd/seq/base"
LIB_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# One Liberty corner a session (flow/report.tcl): slow and fast timing, typical power.
report() {
    local name=$1 lib=$2 mode=$3
    step "report $name ($mode)" env RESULTS_DIR="$RES" LIB="$LIB_DIR/sky130_fd_sc_hd__$lib.lib" \
        REPORT_MODE="$mode" openroad -no_init -exit "$ROOT/flow/report.tcl"
}
for spec in "slow ss_100C_1v60 timing" "fast ff_n40C_1v95 timing" "typ tt_025C_1v80 power"; do
    set -- $spec
    before=$(wc -l < "$LOG")
    report "$1" "$2" "$3"
    tail -n +"$((before + 1))" "$LOG" > "$RUN/report_$1.log"
done

# ---- Figures from the reports; each must be found exactly once.
python3 - "$REP" "$RUN" <<'PY'
import re
import sys
from pathlib import Path

rep, run = Path(sys.argv[1]), Path(sys.argv[2])


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def one(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


slack = {}
for corner in ("slow", "fast"):
    text = read(run / f"report_{corner}.log")
    for kind, flag in (("setup", "max"), ("hold", "min")):
        slack[(corner, kind)] = float(one(rf"^worst slack {flag} (-?[0-9.]+)$", text, f"{corner} timing"))

# The router's violations: 5_route_drc.rpt lists each with a "violation type" line (empty: none).
route = read(rep / "5_route_drc.rpt")
n_route = len(re.findall(r"violation type", route))
# The kit's DRC deck on the GDS: make drc writes 6_drc_count.rpt, one count, from 6_drc.lyrdb.
count = read(rep / "6_drc_count.rpt").strip()
if not re.fullmatch(r"\d+", count):
    fail(f"6_drc_count.rpt does not hold one count: {count!r}")
if "<categories>" not in read(rep / "6_drc.lyrdb"):
    fail("6_drc.lyrdb holds no rule categories: the DRC deck did not run")
n_deck = int(count)

text = read(run / "report_typ.log")
num = r"([-+0-9.eE]+)"
idle = [float(x) for x in one(rf"^power idle_clocked {num} {num} {num} {num}$", text, "power")]
down = [float(x) for x in one(rf"^power down {num} {num} {num} {num}$", text, "power")]
vddd = 1.80
if not down[3] > 0:
    fail(f"power-down total {down[3]} W is not positive")

print("flow: slack (ns) " + ", ".join(f"{c} {k} {v:.3f}" for (c, k), v in sorted(slack.items())))
print(f"flow: router violations {n_route}, DRC deck violations {n_deck}")
print(f"flow: vddd power at tt 25 C 1.80 V: power-down {down[3] * 1e6:.4g} uW (leakage {down[2] * 1e6:.4g} uW), "
      f"idle with every flop clocked {idle[3] * 1e6:.4g} uW ({idle[3] / vddd * 1e6:.4g} uA)")
print(f"setup_slack_ns = {min(slack[(c, 'setup')] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack[(c, 'hold')] for c in ('slow', 'fast')):.4f}")
print(f"drc_violations = {n_route + n_deck}")
print(f"pd_current_ua = {down[3] / vddd * 1e6:.5g}")
PY
