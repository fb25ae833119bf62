# kt isolation tests: known answers, both orders, bad input
set -u
cd "$(dirname "$0")"
iso="python3 ../../layout/isolation.py"
n=0; bad=0
# check one case: expected exit code, then a string the output must hold
case_() {
  local want=$1 text=$2; shift 2
  local out rc
  out=$($iso "$@" 2>&1); rc=$?
  n=$((n+1))
  # compare with runs of spaces squeezed, so that column widths do not matter
  if [ "$rc" -ne "$want" ] || ! tr -s ' ' <<<"$out" | grep -qF -- "$(tr -s ' ' <<<"$text")"; then
    echo "isolation test: FAIL: $* (exit $rc, want $want and '$text'):"; echo "$out" | sed 's/^/    /'; bad=$((bad+1))
  fi
}
# read the known answer: 0.3 fF summed over tp1's pieces, 0.1 fF to inp, 100 fF a side
case_ 0 "tp2 -> tp1 0.300 fF" known.spice --aggressors tp2 --victims tp1,inp --pairs tp1/tn1
case_ 0 "tp2 -> inp 0.100 fF" known.spice --aggressors tp2 --victims tp1,inp
case_ 0 "100.00 / 100.00 fF 0.00 %" known.spice --pairs tp1/tn1
# fail a coupling over a tighter limit
case_ 1 "OVER" known.spice --aggressors tp2 --victims tp1 --max-ff 0.25
# fail unequal sides in both orders, with the same difference
case_ 1 "4.00 % (limit 3.0)  OVER" unequal.spice --pairs gp/gn
case_ 1 "4.00 % (limit 3.0)  OVER" unequal.spice --pairs gn/gp
case_ 0 "4.00 % (limit 5.0)" unequal.spice --pairs gn/gp --max-pct 5
# fail a missing file, a garbled line, a net that is not there, an empty request
case_ 2 "cannot read" missing.spice --pairs tp1/tn1
case_ 2 "a capacitor line must be" garbled.spice --pairs tp1/tn1
case_ 2 "net tp9 has no capacitance" known.spice --pairs tp9/tn1
case_ 2 "nothing to measure" known.spice
case_ 2 "a pair is written a/b" known.spice --pairs tp1
echo "isolation tests: $n cases, $bad failed"
[ "$bad" -eq 0 ]
