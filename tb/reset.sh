#!/usr/bin/env bash
# Reset test of the logic
set -u
die() { echo "reset test: FAILED: $*" >&2; exit 1; }

# folders, taken from where you call it
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL_DIR=$(cd "${1:-$ROOT/rtl}" 2>/dev/null && pwd) || die "no folder ${1:-}"
DIR=${2:-$(mktemp -d /tmp/thurlo-reset.XXXXXX)}
mkdir -p "$DIR" && DIR=$(cd "$DIR" && pwd)
cd "$ROOT"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done
RTL=$(echo "$RTL_DIR"/*.sv)
[ -f "${RTL%% *}" ] || die "no $RTL_DIR/*.sv"

# build
echo "reset test: iverilog -g2012 on $RTL_DIR with tb/reset_tb.sv and tb/standin.sv"
iverilog -g2012 -o "$DIR/reset.vvp" -s reset_tb tb/reset_tb.sv tb/standin.sv $RTL >"$DIR/reset_build.log" 2>&1 \
  || { grep -v 'sorry:' "$DIR/reset_build.log" >&2; die "iverilog failed (see $DIR/reset_build.log)"; }

# run both scenes: bytes with two resets, then the stand-in slice whose trim cannot succeed
get() { sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$DIR/$2.log"; }
edges=0
for scene in bytes slice; do
  echo "reset test: scene $scene"
  flag=""
  [ "$scene" = slice ] && flag="+slice"
  vvp -n "$DIR/reset.vvp" $flag >"$DIR/$scene.log" 2>&1 || die "vvp exited non-zero in scene $scene (see $DIR/$scene.log)"
  grep '^unknown ' "$DIR/$scene.log" | sed "s/^/$scene: /"
  n=$(get reset_sampled_edges "$scene")
  w=$(get reset_wck_edges_released "$scene")
  u=$(get reset_unknown_outputs "$scene")
  st=$(get reset_state_at_end "$scene")
  fc=$(get reset_fault_code_at_end "$scene")
  [ -n "$n" ] && [ -n "$w" ] && [ -n "$u" ] && [ -n "$st" ] && [ -n "$fc" ] \
    || die "scene $scene ended without its figures (see $DIR/$scene.log)"

  # A word clock that never runs after release would sample nothing in its domain.
  [ "$w" -gt 1000 ] || die "scene $scene: only $w word-clock edges after release (see $DIR/$scene.log)"
  edges=$((edges + n))
done

# The slice scene covers the failed calibration only if it ends in FAULT with code 5 (TRIM).
st=$(get reset_state_at_end slice)
fc=$(get reset_fault_code_at_end slice)
[ "$st" -eq 10 ] && [ "$fc" -eq 5 ] || die "scene slice ended in state $st, fault code $fc, not in FAULT with code 5"

# outputs unknown in either scene, each counted once
unknown=$(cat "$DIR/bytes.log" "$DIR/slice.log" | sed -n 's/^unknown \([a-z_]*\) at .*/\1/p' | sort -u | wc -l)
echo "reset_sampled_edges = $edges"
echo "reset_unknown_outputs = $unknown"
