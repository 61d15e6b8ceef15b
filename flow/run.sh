#!/usr/bin/env bash
# Bench `flow`: the logic (every rtl/*.sv, top thurlo_logic) through the stock OpenROAD flow
# (ORFS in $FLOW_HOME, platform ihp-sg13g2, settings flow/config.mk, constraints
# flow/thurlo_logic.sdc), from synthesis to the final report, then its figures:
#   setup_slack_ns = X   worst setup slack over the slow and fast corners (ns), each corner timed
#                        in a session of its own on the flow's final database, SDC and extracted
#                        parasitics (flow/corner_sta.tcl)
#   hold_slack_ns = X    worst hold slack, the same way (ns)
#   violations = N       detailed routing DRC + antenna (the route step's metrics) + max slew +
#                        max capacitance + max fanout (the final report's metrics)
#   power_mw = X         the logic's total power, the larger of the final report's two corners,
#                        with the activity of flow/final_activity.tcl
#   area_um2 = X         standard-cell area (fill cells aside)
#   cells = N            standard cells (fill cells aside)
# and, as '# ' lines, each figure by corner or kind, the flow's own two-corner slack, the activity
# that OpenSTA gives the word clock, the wall and CPU seconds and the RTL it ran on. Works in
# $SIGNOFF_DIR when signoff runs it, else in a new temporary folder; never in the source tree, no
# cache. A failed step, a missing report or an unparsed figure exits non-zero with a message and
# prints no figure. ORFS uses at most 2 threads (NUM_CORES).
#   usage: bash flow/run.sh            (from the project's root)
set -u
cd "$(dirname "$0")/.."
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-$(mktemp -d /tmp/thurlo-flow.XXXXXX)}
mkdir -p "$DIR"
echo "flow bench: working in $DIR"

die() { echo "flow bench: FAILED: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold ORFS"
for tool in yosys openroad python3; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done
ls rtl/*.sv >/dev/null 2>&1 || die "no rtl/*.sv"

WORK="$DIR/orfs"
rm -rf "$WORK"
export THURLO_ROOT="$ROOT"
rtl_sum=$(cat rtl/*.sv | sha1sum | cut -c1-12)
start=$(date -u +%FT%TZ)
SECONDS=0

# ---- the flow: synthesis to the final report -------------------------------------------------
TIMEFORMAT='%R %U %S'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 \
    finish >"$DIR/flow.log" 2>&1; } 2>"$DIR/time.txt"
rc=$?
[ "$rc" -eq 0 ] || { tail -30 "$DIR/flow.log" >&2; die "the flow exited $rc (see $DIR/flow.log)"; }
read -r wall user sys <"$DIR/time.txt" || die "no time for the flow"

# ---- each corner's final timing in a session of its own (flow/corner_sta.tcl) ------------------
RESULTS="$WORK/results/ihp-sg13g2/thurlo_logic/base"
LIBS="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for f in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$RESULTS/$f" ] || die "the flow left no $f"
done
for corner in slow fast; do
  case $corner in
    slow) lib="$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  { time CORNER=$corner LIB="$lib" RESULTS="$RESULTS" openroad -no_init -no_splash -threads 2 -exit \
      flow/corner_sta.tcl >"$DIR/sta_$corner.log" 2>&1; } 2>"$DIR/time_sta_$corner.txt" \
    || die "the timing session at $corner failed (see $DIR/sta_$corner.log)"
  grep -q "^corner_setup_ns = -\?[0-9]" "$DIR/sta_$corner.log" && grep -q "^corner_hold_ns = -\?[0-9]" "$DIR/sta_$corner.log" \
    || die "the timing session at $corner printed no slack (see $DIR/sta_$corner.log)"
done

# ---- figures from the flow's metrics and the corner sessions --------------------------------
sta_cpu=0
for corner in slow fast; do
  read -r _ u sy <"$DIR/time_sta_$corner.txt" || die "no time for the timing session at $corner"
  sta_cpu=$(python3 -c "print($sta_cpu + $u + $sy)")
done
python3 - "$WORK/logs/ihp-sg13g2/thurlo_logic/base" "$WORK/reports/ihp-sg13g2/thurlo_logic/base" "$DIR" \
  "$wall" "$user" "$sys" "$sta_cpu" "$rtl_sum" "$start" "$SECONDS" >"$DIR/figures.txt" <<'EOF' \
  || die "the flow's figures could not be read"
import json, math, os, re, sys

logs, reports, work, wall, user, sys_s, sta_cpu, rtl_sum, start, total = sys.argv[1:]

def text(path):
    if not os.path.isfile(path):
        sys.exit(f"missing {path}")
    with open(path) as f:
        return f.read()

def number(v, what):
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        sys.exit(f"{what} = {v!r} is not a number")
    return v

def metric(d, key, name):
    if key not in d:
        sys.exit(f"{name} has no {key}")
    return number(d[key], f"{name}: {key}")

def one(pattern, body, what):
    found = re.findall(pattern, body, re.M)
    if len(found) != 1:
        sys.exit(f"{what}: found {len(found)} times")
    return number(float(found[0]), what)

final = json.loads(text(os.path.join(logs, "6_report.json")))
route = json.loads(text(os.path.join(logs, "5_2_route.json")))
finish_rpt = text(os.path.join(reports, "6_finish.rpt"))
corners = ("slow", "fast")
num = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"

# slack: each corner in its own session (flow/corner_sta.tcl)
setup, hold = {}, {}
for c in corners:
    body = text(os.path.join(work, f"sta_{c}.log"))
    setup[c] = one(rf"^corner_setup_ns = {num}$", body, f"sta_{c}.log: corner_setup_ns")
    hold[c] = one(rf"^corner_hold_ns = {num}$", body, f"sta_{c}.log: corner_hold_ns")
body = text(os.path.join(work, "sta_fast.log"))
wck_activity = one(rf"^wck_activity = {num}$", body, "sta_fast.log: wck_activity")
flow_setup = metric(final, "finish__timing__setup__ws", "6_report.json")
flow_hold = metric(final, "finish__timing__hold__ws", "6_report.json")

# power: the final report's report_power section, one table a corner
section = finish_rpt.split("finish report_power\n")
if len(section) != 2:
    sys.exit("6_finish.rpt: no single report_power section")
power = {}
for c in corners:
    block = re.search(rf"^Corner: {c}\n((?:(?!^Corner:).)*?)^Total +\S+ +\S+ +\S+ +(\S+)", section[1], re.M | re.S)
    if not block:
        sys.exit(f"6_finish.rpt: no power table at {c}")
    power[c] = number(float(block.group(2)), f"6_finish.rpt: total power at {c}")

kinds = {
    "routing DRC": metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
    "antenna": metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
    "max slew": metric(final, "finish__timing__drv__max_slew", "6_report.json"),
    "max capacitance": metric(final, "finish__timing__drv__max_cap", "6_report.json"),
    "max fanout": metric(final, "finish__timing__drv__max_fanout", "6_report.json"),
}
area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
fill = metric(final, "finish__design__instance__count__class:fill_cell", "6_report.json")
flops = metric(final, "finish__design__instance__count__class:sequential_cell", "6_report.json")

cpu = float(user) + float(sys_s) + float(sta_cpu)
print(f"# rtl/*.sv sha1 {rtl_sum}, flow started {start}")
for c in corners:
    print(f"# {c}: setup slack {setup[c]:.4f} ns, hold slack {hold[c]:.4f} ns (its own session); "
          f"power {power[c] * 1e3:.2f} mW (the final report)")
print(f"# power: OpenSTA gives the word clock's root wck_root/X {wck_activity:.4g} transitions a second "
      f"(2 x 105.3 MHz if it carries the clock); with 0 the word domain's clock tree and registers are left out")
print(f"# the flow's two-corner session (corners mixed on wck): setup {flow_setup:.4f} ns, hold {flow_hold:.4f} ns")
print("# violations: " + ", ".join(f"{k} {int(v)}" for k, v in kinds.items()))
print(f"# cells: {int(cells)} standard cells ({int(flops)} flip-flops), fill cells aside ({int(fill)})")
print(f"# wall {float(total):.0f} s (ORFS {float(wall):.0f} s, then the two corner sessions), CPU {cpu:.0f} s")
print(f"setup_slack_ns = {min(setup.values()):.4f}")
print(f"hold_slack_ns = {min(hold.values()):.4f}")
print(f"violations = {int(sum(kinds.values()))}")
print(f"power_mw = {max(power.values()) * 1e3:.2f}")
print(f"area_um2 = {area:.1f}")
print(f"cells = {int(cells)}")
EOF
cat "$DIR/figures.txt"
