#!/usr/bin/env bash
# make rc: the chain R+C beside C only
# stop on unset variables; read the corners and the job count; work from the project's root
set -u
corners=${1:?corners}
jobs=${2:-4}
cd "$(dirname "$0")/.."
mkdir -p build/make build/rc
# fail with a message
fail() { echo "error: $*" >&2; exit 1; }

# run ac and noise C only at every corner, each with its own trim search; print their figures
c=$(echo $corners | tr ' ' ',')
signoff sim signoff/kowtune.toml ac noise --corner "$c" -j "$jobs" --samples 0 --out build/make/rc-c \
  > build/make-rc-c.log 2>&1
grep -E '^(ac|noise) [a-z_]+: ' build/make-rc-c.log | sed 's/^/rc (kt_core extracted C only, own trim): /'

# at each corner hold the C-only codes and iq, and run ac and noise on the core extracted R+C
pids=()
for k in $corners; do
  # read the C-only codes and iq at this corner
  line=$(grep -E "^ac $k: " build/make-rc-c.log) || fail "no C-only ac figures at $k; see build/make-rc-c.log"
  get() { echo "$line" | sed -nE "s/.*[ ,]$1=([-+0-9.eE]+).*/\1/p"; }
  t1=$(get tune1); t2=$(get tune2); i1=$(get iq1_ua); i2=$(get iq2_ua)
  [ -n "$t1" ] && [ -n "$t2" ] && [ -n "$i1" ] && [ -n "$i2" ] || fail "codes or iq missing at $k: $line"
  # write a fixture that holds them and the two decks that include it; check both
  d=build/rc/$k; rm -rf "$d"; mkdir -p "$d"
  sed -e "s#^\.include \.\./cells/kowtune.spice#.include $PWD/cells/kowtune.spice#" \
      -e "s#^\.param tune1_fix=-1 tune2_fix=-1 iq1_fix=-1 iq2_fix=-1#.param tune1_fix=$t1 tune2_fix=$t2 iq1_fix=${i1}e-6 iq2_fix=${i2}e-6#" \
      benches/fixture.inc > "$d/fixture.inc"
  grep -q "tune1_fix=$t1 tune2_fix=$t2 iq1_fix=${i1}e-6" "$d/fixture.inc" || fail "the fixture's hold line was not found"
  for b in ac noise; do
    sed -e "s#^\.include fixture\.inc#.include $PWD/$d/fixture.inc#" benches/$b.sp > "$d/$b.sp"
    grep -q "^\.include $PWD/$d/fixture.inc" "$d/$b.sp" || fail "benches/$b.sp: its fixture line was not found"
  done
  # write a configuration with the core R+C and the two decks; check it
  sed -e 's/^parasitics = "c"$/parasitics = "rc"/' -e '/^extracted = /d' \
      -e "s#^deck = \"benches/ac.sp\"#deck = \"$d/ac.sp\"\nminutes = 90#" -e "s#^deck = \"benches/noise.sp\"#deck = \"$d/noise.sp\"\nminutes = 90#" \
      signoff/kowtune.toml > "$d/kowtune-rc.toml"
  printf '\n[spice]\noptions = "rshunt=1e12"\n' >> "$d/kowtune-rc.toml"
  [ "$(grep -c '^parasitics = "rc"$' "$d/kowtune-rc.toml")" -eq 1 ] || fail "$d/kowtune-rc.toml: the core is not R+C"
  [ "$(grep -c "^deck = \"$d/" "$d/kowtune-rc.toml")" -eq 2 ] || fail "$d/kowtune-rc.toml: the two decks were not replaced"
  # run it in the background
  echo "rc: $k held at tune1=$t1 tune2=$t2 iq1_ua=$i1 iq2_ua=$i2"
  signoff sim "$d/kowtune-rc.toml" ac noise --corner "$k" -j 2 --samples 0 --out "build/make/rc/$k" \
    > "$d/run.log" 2>&1 &
  pids+=($!)
done
# wait for every corner
for p in "${pids[@]}"; do wait "$p"; done
# print each corner's R+C figures
for k in $corners; do
  grep -E '^(ac|noise) [a-z_]+: ' build/rc/$k/run.log | sed 's/^/rc (kt_core extracted R+C, the C-only point): /'
done

# write the table build/make-rc.txt: gain and noise figure, C only beside R+C, a corner a line
(
  echo "# make rc (Makefile, benches/rc.sh), $(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git rev-parse --short HEAD 2>/dev/null)$(git diff --quiet HEAD -- 2>/dev/null || echo ' with local changes'); C only: build/make-rc-c.log, each corner's own trim; R+C: build/rc/CORNER/run.log, at the C-only trim's codes and iq"
  echo "| corner | codes, iq1/iq2 (uA) | gain_900 C only (dB) | gain_900 R+C (dB) | R+C - C | NF C only (dB) | NF R+C (dB) | R+C - C |"
  echo "|---|---|---|---|---|---|---|---|"
  bad=0
  for k in $corners; do
    # read the four figures and the point; a missing one makes the row MISSING
    fig() { grep -E "^$1 $k: " "$2" | sed -nE "s/.*[ ,]$3=([-+0-9.eE]+).*/\1/p" | head -1; }
    gc=$(fig ac build/make-rc-c.log gain_db); nc=$(fig noise build/make-rc-c.log nf_db)
    gr=$(fig ac build/rc/$k/run.log gain_db); nr=$(fig noise build/rc/$k/run.log nf_db)
    pt=$(grep -E "^ac $k: " build/make-rc-c.log | sed -nE 's/.*tune1=([0-9]+), tune2=([0-9]+), iq1_ua=([0-9.]+), iq2_ua=([0-9.]+).*/\1\/\2, \3\/\4/p')
    if [ -z "$gc" ] || [ -z "$nc" ] || [ -z "$gr" ] || [ -z "$nr" ]; then
      echo "| $k | MISSING | | | | | | |"; bad=1; continue
    fi
    awk -v k="$k" -v pt="$pt" -v gc="$gc" -v gr="$gr" -v nc="$nc" -v nr="$nr" \
      'BEGIN { printf "| %s | %s | %.2f | %.2f | %+.2f | %.2f | %.2f | %+.2f |\n", k, pt, gc, gr, gr - gc, nc, nr, nr - nc }'
  done
  exit $bad
) > build/make-rc.txt
# print the table; fail if a figure is missing
st=$?
cat build/make-rc.txt
[ $st -eq 0 ] || fail "a figure is missing; see build/make-rc-c.log and build/rc/CORNER/run.log"
