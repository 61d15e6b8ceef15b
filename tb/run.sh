#!/usr/bin/env bash
# Bench `logic`: lints the logic (rtl/), synthesises it with Yosys (read_slang) and looks for
# latches, builds the Verilator bench (tb/tb_thurlo.sv on the stand-in tb/standin.sv) afresh and
# runs its named cases, then builds the replay harness (tb/replay.sv, the design review L11) and
# runs it on tests/cases/replay_prbs7*.txt against the figures in their headers, and once with the
# margin scan over the replayed words. Prints PASS/FAIL a case, then the figures
#   lint_warnings = N   Verilator --lint-only -Wall warnings on rtl/ (case rtl_lint_clean)
#   latches = N         latch cells in the synthesised netlist, or combinational loops (case
#                       synth_no_latch)
#   failures = N        failed cases, those two included
#   cases = N           cases run
# Works in $SIGNOFF_DIR when signoff runs it, else in a new temporary folder; never in the source
# tree, no cache. A build that fails, a crash, or a simulation that ends without its figures
# exits non-zero with a message and prints no figures.
#   usage: bash tb/run.sh            (from the project's root)
set -u
cd "$(dirname "$0")/.."
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-$(mktemp -d /tmp/thurlo-logic.XXXXXX)}
mkdir -p "$DIR"
echo "logic bench: working in $DIR"

die() { echo "logic bench: FAILED: $*" >&2; exit 1; }

for tool in verilator yosys python3; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done

RTL=$(echo rtl/*.sv)
[ -n "$RTL" ] || die "no rtl/*.sv"

# ---- lint ----
verilator --lint-only -Wall --top-module thurlo_logic $RTL >"$DIR/lint.log" 2>&1
lint_rc=$?
lint_warnings=$(grep -c '^%Warning' "$DIR/lint.log")
lint_errors=$(grep -c '^%Error' "$DIR/lint.log")
if [ "$lint_errors" -gt 0 ] && [ "$lint_warnings" -eq 0 ]; then
  cat "$DIR/lint.log" >&2
  die "verilator lint: errors in rtl/ (see $DIR/lint.log)"
fi
[ "$lint_rc" -eq 0 ] || [ "$lint_warnings" -gt 0 ] || die "verilator lint exited $lint_rc"

# ---- synthesis and latches ----
yosys -q -l "$DIR/synth.log" -p "read_slang $RTL --top thurlo_logic; synth -top thurlo_logic; \
  tee -o $DIR/stat.txt stat" >/dev/null 2>"$DIR/synth.err" \
  || { cat "$DIR/synth.err" >&2; die "yosys synthesis failed (see $DIR/synth.log)"; }
[ -s "$DIR/stat.txt" ] || die "yosys wrote no statistics"
grep -q 'cells' "$DIR/stat.txt" || die "yosys statistics have no cell count"
# latch cells in the netlist; an incomplete always_comb reaches read_slang as a combinational
# loop instead of a latch, so such loops count too
latches=$(grep -Eci '\$_?(ad|s)?dlatch' "$DIR/stat.txt")
inferred=$(grep -ci 'latch inferred' "$DIR/synth.log")
loops=$(grep -ci 'found logic loop' "$DIR/synth.log")
latches=$((latches + inferred + loops))

# ---- the source sequence from model/prbs.py, for the bench's cross-check ----
python3 - "$DIR" <<'EOF' || die "model/prbs.py could not write the PRBS files"
import sys
sys.path.insert(0, "model")
from prbs import prbs
for order in (7, 31):
    with open(f"{sys.argv[1]}/prbs{order}.txt", "w") as f:
        f.write("\n".join(str(b) for b in prbs(4096, order, 0x7F)) + "\n")
EOF

# ---- build the bench ----
verilator --binary --timing --sched-zero-delay -j 2 --top-module tb_thurlo -Mdir "$DIR/obj" -o tb_thurlo \
  tb/tb_thurlo.sv tb/standin.sv $RTL >"$DIR/build.log" 2>&1 \
  || { tail -40 "$DIR/build.log" >&2; die "verilator build of the bench failed (see $DIR/build.log)"; }
[ -x "$DIR/obj/tb_thurlo" ] || die "the bench binary is missing"

# ---- run ----
"$DIR/obj/tb_thurlo" +verilator+rand+reset+0 +prbsdir="$DIR" >"$DIR/sim.log" 2>&1
sim_rc=$?
cat "$DIR/sim.log" | grep -v '^- ' | grep -Ev '^(failures|cases) = '
[ "$sim_rc" -eq 0 ] || die "the bench exited $sim_rc (see $DIR/sim.log)"
sim_fail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$DIR/sim.log")
sim_cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$DIR/sim.log")
[ -n "$sim_fail" ] && [ -n "$sim_cases" ] || die "the bench ended without its figures (see $DIR/sim.log)"

fail=$sim_fail
cases=$((sim_cases + 2))

# ---- the L11 replay harness (tb/replay.sv) on the inputs of tb/replay_words.py ----
verilator --binary --timing --sched-zero-delay -j 2 --top-module replay -Mdir "$DIR/robj" -o replay \
  tb/replay.sv $RTL >"$DIR/replay_build.log" 2>&1 \
  || { tail -40 "$DIR/replay_build.log" >&2; die "verilator build of tb/replay.sv failed (see $DIR/replay_build.log)"; }
for name in replay_prbs7 replay_prbs7_err3; do
  input="tests/cases/$name.txt"
  [ -f "$input" ] || die "$input is missing (tb/replay_words.py writes it)"
  "$DIR/robj/replay" +words="$input" >"$DIR/$name.log" 2>&1 || die "the replay of $input exited non-zero (see $DIR/$name.log)"
  bad=""
  while read -r _ _ key _ value; do
    got=$(sed -n "s/^$key = \([0-9][0-9]*\)$/\1/p" "$DIR/$name.log")
    [ "$got" = "$value" ] || bad="$bad $key=${got:-none}(expected $value)"
  done < <(grep '^# expect ' "$input")
  cases=$((cases + 1))
  if [ -z "$bad" ]; then
    echo "PASS $name  $(grep '^replay_' "$DIR/$name.log" | tr '\n' ' ' | sed 's/ = /:/g')"
  else
    echo "FAIL $name $bad"
    fail=$((fail + 1))
  fi
done
# the margin scan over replayed words (tb/replay.sv, +scan_first_word): 15 points (shifts 0..4 x
# j -1..1, step 15, os0 0) of S 1 + D 2 words at the point's codes and 2 at the centre codes, 5
# words a point, from word 24 of the _err3 file: its wrong bits 901 and 1333 sit in words 56 and
# 83, a counted word of point 6 and the check word of point 11, and bit 700 in word 43, the check
# word of point 3: point 6 counts 1 error, the others 0; a check word's 1 error is no slip, so
# none is lost or flagged. The logic asks for a point's codes a word before its count takes the
# point's first word (rtl/margin_scan.sv): point 0's (os -15, shift 0) from word 23, point 14's
# (os 15, shift 4) up to word 95, the centre codes (os 0, shift 8) from word 96; the host in
# tb/replay.sv takes every point without a wait
cases=$((cases + 1))
"$DIR/robj/replay" +words=tests/cases/replay_prbs7_err3.txt +scan_first_word=24 +scan_s=1 +scan_d=2 \
  +scan_j=-1,1 +scan_step=15 +scan_sh=0,4 >"$DIR/replay_scan.log" 2>&1 \
  || die "the replay with the margin scan exited non-zero (see $DIR/replay_scan.log)"
expect="replay_errors = 3"$'\n'
for p in $(seq 0 14); do
  j=$((p % 3 - 1)); e=0
  [ "$p" -eq 6 ] && e=1
  expect="${expect}scan_point idx=$p shift=$((p / 3)) j=$j os=$((15 * j)) errors=$e flagged=0 lost=0"$'\n'
done
expect="${expect}scan_codes word=22 os=0 shift=8"$'\n'"scan_codes word=23 os=-15 shift=0"$'\n'
expect="${expect}scan_codes word=95 os=15 shift=4"$'\n'"scan_codes word=96 os=0 shift=8"$'\n'
expect="${expect}scan_points = 15"$'\n'"scan_lost = 0"$'\n'"scan_aborted = 0"$'\n'
got=$(grep -E '^(scan_point |scan_codes word=(22|23|95|96) |scan_points = |scan_lost = |scan_aborted = |replay_errors = )' "$DIR/replay_scan.log")
if [ "$got"$'\n' = "$expect" ] && [ "$(grep -c '^scan_codes ' "$DIR/replay_scan.log")" -eq 100 ]; then
  echo "PASS replay_scan_err3  15 points of 5 words: 1 error at point 6, 0 elsewhere, none lost; the points' codes on words 23 to 95; 100 scan_codes lines"
else
  echo "FAIL replay_scan_err3  the scan's points or codes differ from the expected (see $DIR/replay_scan.log)"
  fail=$((fail + 1))
fi
# a missing input must end the replay with an error, and print no figure
cases=$((cases + 1))
if "$DIR/robj/replay" +words="$DIR/no_such_file.txt" >"$DIR/replay_missing.log" 2>&1; then
  echo "FAIL replay_missing_file_fails  the replay exited 0 on a missing file"
  fail=$((fail + 1))
elif grep -q '^replay_' "$DIR/replay_missing.log"; then
  echo "FAIL replay_missing_file_fails  the replay printed figures on a missing file"
  fail=$((fail + 1))
else
  echo "PASS replay_missing_file_fails  exit non-zero, no figure"
fi
# the inputs in tests/cases are those that tb/replay_words.py writes now
cases=$((cases + 1))
mkdir -p "$DIR/regen/tb" "$DIR/regen/model" "$DIR/regen/tests/cases"
cp tb/replay_words.py "$DIR/regen/tb/" && cp model/prbs.py "$DIR/regen/model/" \
  && python3 "$DIR/regen/tb/replay_words.py" || die "tb/replay_words.py failed"
if cmp -s "$DIR/regen/tests/cases/replay_prbs7.txt" tests/cases/replay_prbs7.txt \
   && cmp -s "$DIR/regen/tests/cases/replay_prbs7_err3.txt" tests/cases/replay_prbs7_err3.txt; then
  echo "PASS replay_inputs_current  tests/cases/replay_prbs7*.txt equal tb/replay_words.py's output"
else
  echo "FAIL replay_inputs_current  tests/cases/replay_prbs7*.txt differ from tb/replay_words.py's output"
  fail=$((fail + 1))
fi

if [ "$lint_warnings" -eq 0 ]; then
  echo "PASS rtl_lint_clean  verilator --lint-only -Wall: no warnings"
else
  echo "FAIL rtl_lint_clean  verilator --lint-only -Wall: $lint_warnings warnings (see $DIR/lint.log)"
  grep '^%Warning' "$DIR/lint.log" | head -20
  fail=$((fail + 1))
fi
if [ "$latches" -eq 0 ]; then
  echo "PASS synth_no_latch  yosys read_slang + synth: no latch cells, no latch inferred, no logic loop"
else
  echo "FAIL synth_no_latch  yosys: $latches latch cells, inferred latches or logic loops (see $DIR/stat.txt, $DIR/synth.log)"
  fail=$((fail + 1))
fi
echo "lint_warnings = $lint_warnings"
echo "latches = $latches"
echo "failures = $fail"
echo "cases = $cases"
