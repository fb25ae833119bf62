# kt isolation: coupling and symmetry of nets in an extraction
"""Reads a C-only extraction (Magic's, signoff extract) and prints, from its wiring
capacitors (lines "Cname net1 net2 value"):
  - the coupling capacitance from each aggressor net to each victim net;
  - each pair of nets' wiring capacitance (every capacitor on the net summed) and how far
    the larger side is above the smaller, in % of the smaller.
A net's pieces (net__N, from a resistance extraction) count as the net.
Exit 0 when every coupling and pair is within its limit, 1 when one is over, 2 when the
file is missing or unreadable, a capacitor line does not parse, or a named net has no
capacitance in it (a renamed net is never read as zero)."""
import argparse
import sys


def fail(msg):
    print(f"isolation: error: {msg}", file=sys.stderr)
    sys.exit(2)


def read_caps(path):
    # sum each net's capacitance and each pair of nets' coupling, in fF
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    total, mutual, ncap = {}, {}, 0
    for no, ln in enumerate(lines, 1):
        if not ln[:1] in ("C", "c"):
            continue
        tok = ln.split()
        if len(tok) != 4:
            fail(f"{path}:{no}: a capacitor line must be 'C net1 net2 value': {ln!r}")
        try:
            v = float(tok[3]) * 1e15
        except ValueError:
            fail(f"{path}:{no}: unparsed value {tok[3]!r}")
        if v < 0:
            fail(f"{path}:{no}: negative capacitance {tok[3]}")
        a, b = (t.split("__")[0] for t in tok[1:3])
        ncap += 1
        if a == b:
            total[a] = total.get(a, 0.0) + v
            continue
        total[a] = total.get(a, 0.0) + v
        total[b] = total.get(b, 0.0) + v
        k = frozenset((a, b))
        mutual[k] = mutual.get(k, 0.0) + v
    if ncap == 0:
        fail(f"{path}: no capacitor lines (not a C extraction?)")
    return total, mutual


def main(argv=None):
    ap = argparse.ArgumentParser(description="coupling and symmetry of nets in an extraction")
    ap.add_argument("netlist")
    ap.add_argument("--aggressors", default="", help="comma-separated nets")
    ap.add_argument("--victims", default="", help="comma-separated nets")
    ap.add_argument("--pairs", default="", help="comma-separated pairs a/b")
    ap.add_argument("--max-ff", type=float, default=0.5, help="coupling limit, fF")
    ap.add_argument("--max-pct", type=float, default=3.0, help="pair difference limit, %%")
    a = ap.parse_args(argv)
    aggs = [n for n in a.aggressors.split(",") if n]
    vics = [n for n in a.victims.split(",") if n]
    pairs = [p.split("/") for p in a.pairs.split(",") if p]
    if any(len(p) != 2 or not all(p) for p in pairs):
        fail(f"a pair is written a/b: {a.pairs!r}")
    if not (aggs and vics) and not pairs:
        fail("nothing to measure: give --aggressors and --victims, or --pairs")
    total, mutual = read_caps(a.netlist)
    for n in aggs + vics + [x for p in pairs for x in p]:
        if n not in total:
            fail(f"net {n} has no capacitance in {a.netlist}")
    over = 0
    # print the coupling from each aggressor to each victim
    for g in aggs:
        for v in vics:
            c = mutual.get(frozenset((g, v)), 0.0)
            bad = c > a.max_ff
            over += bad
            print(f"isolation: coupling {g:>10} -> {v:<10} {c:8.3f} fF (limit {a.max_ff:.2f}){'  OVER' if bad else ''}")
    # print each pair's wiring capacitance and its difference
    for p, q in pairs:
        cp, cq = total[p], total[q]
        lo = min(cp, cq)
        if lo <= 0:
            fail(f"pair {p}/{q}: no capacitance on one side")
        d = 100.0 * abs(cp - cq) / lo
        bad = d > a.max_pct
        over += bad
        print(f"symmetry: {p + '/' + q:>22} {cp:9.2f} / {cq:9.2f} fF  {d:5.2f} % (limit {a.max_pct:.1f}){'  OVER' if bad else ''}")
    print(f"isolation: {len(aggs) * len(vics)} couplings, {len(pairs)} pairs, {over} over the limits ({a.netlist})")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
