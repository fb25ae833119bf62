#!/usr/bin/env bash
# kt_ctrl bench runner
# stop on unset variables and failed pipes
set -u -o pipefail

# find the project's root and the run folder
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl}

# fail with a message and no figures
die() {
  echo "ctrl: $*; no figures" >&2
  exit 1
}

# check the tools; clear the run folder's old files
command -v iverilog >/dev/null 2>&1 || die "iverilog not found"
command -v vvp >/dev/null 2>&1 || die "vvp not found"
mkdir -p "$out" || die "cannot create $out"
rm -f "$out/kt_ctrl_tb.vvp" "$out/compile.log" "$out/sim.log"  # nothing stale is read

# compile the RTL and its testbench; stop on an error, print any warnings
if ! iverilog -g2012 -Wall -s kt_ctrl_tb -o "$out/kt_ctrl_tb.vvp" \
    "$root/rtl/kt_ctrl.sv" "$root/tb/kt_ctrl_tb.sv" >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  die "compile failed"
fi
[ -s "$out/compile.log" ] && cat "$out/compile.log" >&2  # warnings, if any

# run from $out so that nothing the run writes lands in the repository
(cd "$out" && vvp -n kt_ctrl_tb.vvp) >"$out/sim.log" 2>&1
rc=$?
grep '^FAIL: ' "$out/sim.log" >&2
[ "$rc" -eq 0 ] || { tail -n 5 "$out/sim.log" >&2; die "vvp exited with $rc"; }

# read each figure: exactly once, as the whole line
fig() {
  local lines
  lines=$(grep -E "^$1 = " "$out/sim.log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "'$1' not printed exactly once"
  printf '%s\n' "$lines" | grep -Eq "^$1 = [0-9]+$" || die "'$1' line unparsed: $lines"
  printf '%s\n' "${lines#"$1 = "}"
}
failures=$(fig failures) || exit 1
unknown=$(fig unknown_outputs) || exit 1

# print the figures
echo "failures = $failures"
echo "unknown_outputs = $unknown"
