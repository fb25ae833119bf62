# kowtune datasheet generator
"""Writes doc/datasheet.md from the last sign-off run.

    python3 doc/make_datasheet.py [RUN] [--ook-sweep DIR] [--rc FILE] [--layout-log FILE] [--out FILE]

RUN is the folder that `signoff run signoff/kowtune.toml` (make test) writes,
build/signoff/kowtune by default; the drawn blocks' own runs (make test runs
them beside it) are RUN/../kt_stage1, kt_stage2, kt_bias, kt_buffer, kt_atten
and kt_core; --ook-sweep the folder of make ook (build/make/ook, optional);
--rc the table of make rc (build/make-rc.txt, required); --layout-log the
printed output of make layout of the same tree (a CI log holds it; optional:
without it the core's isolation and symmetry figures are left to make layout).
The plots (doc/datasheet_plots.py) must have been made from the same run, the
layout pictures by make layout-png. Run from the project's root. Anything
missing (a file, a figure, a row at a corner, a plot, a picture) stops it with
exit code 1, naming what is missing, and nothing is written; only the level
sweep of make ook and the layout log may be absent, and the datasheet then says
so.
"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import struct
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kowtune.toml"
RUN_CMD = "signoff run signoff/kowtune.toml"
PINS = ["vdd", "vss", "en", "inp", "inn", "outp", "outn", "iref", "iq1", "iq2",
        "t1_0", "t1_1", "t1_2", "t2_0", "t2_1", "t2_2", "lp", "hl"]
NUMBER = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}
PLOTS = ["ds_gain.png", "ds_wake.png", "ds_nf_current.png"]
# the coil window's bottom, series loss in ohm (architecture, "Beyond the specification",
# "Coil window"); its top is the loss that benches/osc_coil.sp sets
COIL_WINDOW_BOTTOM_OHM = 12.5
FIG = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")
# the view of each bench's figures
VIEW = {"ac": "extracted", "noise": "extracted", "wake": "extracted", "power": "extracted",
        "osc": "extracted", "osc_coil": "extracted", "iip3": "extracted", "model": "model", "ook": "model",
        "ctrl": "RTL (Icarus)", "flow": "routed (OpenROAD)"}
# the modes' benches: the same decks with a mode pin high (architecture, "Modes")
MODES = {"lp": "low power", "hl": "high linearity"}
VIEW.update({f"{b}_{m}": VIEW[b] for m, bs in (("lp", ["ac", "noise", "wake", "osc", "power", "model", "ook"]),
                                               ("hl", ["ac", "iip3", "osc", "power", "model"])) for b in bs})
VIEW["osc_lp_mm"] = "extracted"
MODEL_FIGS = ["tune1", "tune2", "iq1_ua", "iq2_ua", "chain_gain_db", "model_gain_db",
              "pole1_mhz", "q1", "pole2_mhz", "q2", "gin_ms", "cin_ff", "kin", "gm1_ms",
              "c1_ff", "g1_us", "k12", "gm2_ms", "c2_ff", "g2_us", "ab", "vocm_v", "tau_ns",
              "son", "chain_t_half_ns", "model_t_half_ns", "chain_t_wake_ns",
              "model_t_wake_ns", "chain_env_300ns", "model_env_300ns", "chain_nf_db",
              "chain_i_on_ma", "chain_e_window_nj", "chain_window_ns", "v_iref_v", "v_iq1_v", "v_iq2_v",
              "zin_r_kohm", "zin_c_ff", "gain_from_vin_db", "gain_matched_db",
              "band_error_db", "gain_error_db"]
OOK_FIGS = ["model_gain_db", "tau_ns", "noise_in_nv_rthz", "noise_out_mv_rms",
            "noise_out_meas_mv_rms", "det_noise_nv_rthz", "det_noise_mv_rms", "det_offset_mv",
            "slicer_mv", "tx_phase_ns", "tx_tolerance_ns", "level_dbm", "env_one_mv_min",
            "env_zero_mv_max", "en_window_ns", "strobe_ns", "bit_period_ns", "wake_rises",
            "wake_at_end", "bit_errors"]
AC_FIGS = ["tune1", "tune2", "iq1_ua", "iq2_ua", "gain_db", "pole1_mhz", "q1", "pole2_mhz",
           "q2", "f3lo_mhz", "f3hi_mhz", "tune_ac_runs"]


class Missing(Exception):
    pass


def rel(p):
    """A path as the datasheet names it: relative to the project's root when inside it."""
    a = os.path.abspath(p)
    return os.path.relpath(a, ROOT) if a.startswith(ROOT + os.sep) else a


def read_text(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise Missing(f"{what}: cannot read {rel(path)} ({e.strerror})")


def read_figures(path, names, what):
    """Figures `name = number` of a bench log; the last occurrence counts."""
    figs = {}
    for line in read_text(path, what).splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    lost = [n for n in names if n not in figs]
    if lost:
        raise Missing(f"{what}: {rel(path)} has no figure {', '.join(lost)}")
    return figs


def bench_log(run, bench, corner, names, command=True):
    f = "command.log" if command else "run.log"
    return read_figures(os.path.join(run, "spec", bench, corner, f), names, f"{bench} bench at {corner}")


def fmt(v, digits=3):
    """digits significant figures, trailing zeros kept; whole numbers as integers."""
    if v is None:
        return ""
    if isinstance(v, int) or (float(v).is_integer() and abs(v) < 1e6):
        return str(int(v))
    a = abs(v)
    if a < 1e-2:
        return f"{v:.{digits - 2}e}"
    d = max(0, digits - 1 - math.floor(math.log10(a)))
    return f"{v:.{d}f}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        out.append("| " + " | ".join(str(x) for x in r) + " |")
    return "\n".join(out)


def load_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise Missing(f"cannot read {rel(path)} ({e.strerror})")


def limits_and_rows():
    """The corners and [[spec]] rows: the limits file (included) first, then the project's own."""
    conf = load_toml(os.path.join(ROOT, CONFIG))
    inc = conf.get("include")
    if not inc:
        raise Missing(f"{CONFIG} includes no limits file")
    lim_path = os.path.join(ROOT, inc)
    lim = load_toml(lim_path)
    corners = lim.get("corner", [])
    if not corners:
        raise Missing(f"{inc} has no [[corner]]")
    # each corner's purpose: the comment on its name line
    why = dict(re.findall(r'^name = "(\w+)"[ \t]*#[ \t]*(.*)$', read_text(lim_path, "limits"), re.M))
    for c in corners:
        c["why"] = why.get(c["name"], "")
    rows = []
    for r in lim.get("spec", []):
        r["own"] = False
        rows.append(r)
    for r in conf.get("spec", []):
        r["own"] = True
        rows.append(r)
    return conf, inc, corners, rows


def read_values(path, what):
    vals = {}
    try:
        with open(path, newline="") as f:
            rd = csv.DictReader(f)
            need = {"row", "where", "value", "unit", "netlist"}
            if not need <= set(rd.fieldnames or []):
                raise Missing(f"{what}: {rel(path)} lacks the columns {', '.join(sorted(need))}")
            for r in rd:
                vals[(r["row"], r["where"])] = (float(r["value"]), r["unit"], r["netlist"])
    except OSError as e:
        raise Missing(f"{what}: cannot read {rel(path)} ({e.strerror})")
    return vals


def read_report(path, what):
    try:
        with open(path) as f:
            rep = json.load(f)
    except OSError as e:
        raise Missing(f"{what}: cannot read {rel(path)} ({e.strerror})")
    except ValueError:
        raise Missing(f"{what}: {rel(path)} is not JSON")
    for k in ("verdict", "checks"):
        if k not in rep:
            raise Missing(f"{what}: {rel(path)} has no {k}")
    rep["_time"] = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return rep


def run_date(rep):
    return rep["_time"].strftime("%Y-%m-%d %H:%M UTC")


def git_state(rep):
    """The tree's commit, whether it is clean, and how many of the run's inputs differ from it."""
    def git(*a):
        p = subprocess.run(["git", "-C", ROOT, *a], capture_output=True, text=True)
        if p.returncode != 0:
            raise Missing(f"git {' '.join(a)} failed: {p.stderr.strip()}")
        return p.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    # this generator's, the plot script's and make layout-png's outputs do not count as changes of the tree
    own = re.compile(r"^doc/(datasheet\.md|ds_[a-z_]+\.png|[a-z0-9_]+_layout\.png)$")
    dirty = [l for l in git("status", "--porcelain", "--untracked-files=no").splitlines()
             if l.strip() and not own.match(l.split(None, 1)[-1])]
    inputs = rep.get("inputs", {})
    differ = []
    for p, h in sorted(inputs.items()):
        q = os.path.join(ROOT, os.path.normpath(p))
        try:
            with open(q, "rb") as f:
                if hashlib.sha256(f.read()).hexdigest() != h:
                    differ.append(os.path.normpath(p))
        except OSError:
            differ.append(os.path.normpath(p))
    return head, dirty, len(inputs), sorted(set(differ))


def png_description(path):
    """The Description text chunk of a PNG (datasheet_plots.py writes the run there)."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise Missing(f"plot {rel(path)}: cannot read it ({e.strerror}); run doc/datasheet_plots.py")
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise Missing(f"plot {rel(path)} is not a PNG")
    i = 8
    while i + 8 <= len(data):
        n, kind = struct.unpack(">I4s", data[i:i + 8])
        body = data[i + 8:i + 8 + n]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key == b"Description":
                return text.decode("latin-1")
        i += 12 + n
    raise Missing(f"plot {rel(path)} names no run (no Description); run doc/datasheet_plots.py")


def run_tag(run, rep):
    """What a plot records of its run, so that the datasheet can tell it is the same run."""
    return f"{rel(run)} (report.json of {rep['_time'].strftime('%Y-%m-%dT%H:%M:%SZ')})"


# the drawn blocks, each signed off R+C in its own configuration (signoff/BLOCK.toml), and
# the core that places and wires them (signoff/kt_core.toml: DRC, LVS, R+C and its own row)
BLOCKS = ["kt_stage1", "kt_stage2", "kt_bias", "kt_buffer", "kt_atten"]
CORE = "kt_core"
RUNS = BLOCKS + [CORE]
# the pictures that make layout-png writes (layout/kt_png.py)
PICTURES = [CORE, "kt_stage1", "kt_stage2"]


def chain_view(run):
    """The chain as the run simulated it: kt_core extracted, no block from its schematic."""
    nd = os.path.join(run, "netlists")
    try:
        files = sorted(os.listdir(nd))
    except OSError:
        raise Missing(f"the run's netlists folder {rel(nd)} is missing")
    sch = [f[:-len(".schematic.spice")] for f in files if f.endswith(".schematic.spice")]
    if sch:
        raise Missing(f"{rel(nd)} holds {', '.join(sch)} from the schematic: the run did not simulate "
                      f"the chain as the drawn core alone")
    if f"{CORE}.spice" not in files:
        raise Missing(f"{rel(nd)} holds no extracted {CORE}.spice: the run did not simulate {CORE} extracted")
    return files


RC_HEAD = ["corner", "codes, iq1/iq2 (uA)", "gain_900 C only (dB)", "gain_900 R+C (dB)", "R+C - C",
           "NF C only (dB)", "NF R+C (dB)", "R+C - C"]


def rc_table(path, corners):
    """make rc's table (build/make-rc.txt): its first line names the run, then the markdown table.

    Returns the first line, the table's lines and, for each corner, the gain and noise figure
    differences R+C less C only."""
    t = read_text(path, "make rc's table")
    lines = t.splitlines()
    if not lines or not lines[0].startswith("# make rc"):
        raise Missing(f"{rel(path)} has no '# make rc' first line naming its run")
    rows = [l for l in lines[1:] if l.startswith("|")]
    if len(rows) < 3 or any("MISSING" in l for l in rows):
        raise Missing(f"{rel(path)}: the table is missing or has a missing figure")
    cells = lambda l: [x.strip() for x in l.strip().strip("|").split("|")]
    if cells(rows[0]) != RC_HEAD:
        raise Missing(f"{rel(path)}: the table's columns are not {' | '.join(RC_HEAD)}")
    diff = {}
    for l in rows[2:]:
        x = cells(l)
        try:
            diff[x[0]] = (float(x[4]), float(x[7]))
        except (IndexError, ValueError):
            raise Missing(f"{rel(path)}: unparsed row {l!r}")
    lost = [c for c in corners if c not in diff]
    if lost:
        raise Missing(f"{rel(path)}: no row at {', '.join(lost)}")
    return lines[0][2:], rows, diff


def header_comment(path, lead, what):
    """The leading comment block of a source file, its comment marks stripped."""
    out = []
    for line in read_text(path, what).splitlines():
        if line.startswith(lead):
            out.append(line[len(lead):])
        elif out:
            break
    return out


def kt_ctrl_header():
    lines = header_comment(os.path.join(ROOT, "rtl/kt_ctrl.sv"), "//", "kt_ctrl")
    paras, cur = [], []
    for l in lines:
        if l.strip():
            cur.append(l)
        elif cur:
            paras.append(cur)
            cur = []
    if cur:
        paras.append(cur)
    regs, tail, found = [], [], False
    for p in paras:
        if p[0].strip().startswith("Register map"):
            found = True
            for l in p[1:]:
                m = re.match(r"^\s{2,4}(0x[0-9A-Fa-f]+(?:\.\.0x[0-9A-Fa-f]+)?)\s+([A-Z]+)\s+(.*)$", l)
                if m:
                    regs.append([m.group(1), m.group(2), m.group(3).strip()])
                elif re.match(r"^\s{5,}\S", l) and regs:
                    regs[-1][2] += " " + l.strip()
                else:
                    tail.append(l.strip())
    if not found or not regs:
        raise Missing("rtl/kt_ctrl.sv: its header comment has no register map")
    text = {}
    for key in ("One clock domain", "3-wire serial write", "Duty cycle", "Detector"):
        hit = [p for p in paras if p[0].strip().startswith(key)]
        if not hit:
            raise Missing(f"rtl/kt_ctrl.sv: its header comment has no paragraph '{key}'")
        text[key] = " ".join(l.strip() for l in hit[0])
    return regs, " ".join(tail), text


def tune_steps():
    """The trim search's targets and steps, read from its code (benches/tune.ctl)."""
    t = read_text(os.path.join(ROOT, "benches/tune.ctl"), "trim search")
    facts = {}
    # the designed poles and the step a code: the code correction of each stage
    for k in (1, 2):
        m = re.findall(r"floor\(\$tn_c%d \+ \(\$tn_f%d - ([0-9.]+e[0-9]+)\)/\(([0-9.]+)\*\1\) \+ 0\.5\)" % (k, k), t)
        if len(m) != 1:
            raise Missing(f"benches/tune.ctl: no single code correction of stage {k} (floor($tn_c{k} + ($tn_f{k} - F)/(STEP*F) + 0.5))")
        facts[f"pole{k}"] = float(m[0][0]) / 1e6
        facts[f"step{k}"] = float(m[0][1]) * 100
    if facts["step1"] != facts["step2"]:
        raise Missing("benches/tune.ctl: the two stages' code steps differ")
    # the designed Q: the bisection's targets, the same in steps 3 and 5
    for k in (1, 2):
        q = set(re.findall(r"if \$tn_q%d < ([0-9.]+)" % k, t))
        if len(q) != 1:
            raise Missing(f"benches/tune.ctl: no single Q target of tank {k} (if $tn_q{k} < Q)")
        facts[f"q{k}"] = q.pop()
    # the steps: code corrections (step 2), bisection steps (steps 3 and 5), the code pairs (step 4)
    def part(a, b):
        i, j = t.find(f"* -- step {a}:"), t.find(f"* -- step {b}:")
        if i < 0 or j < i:
            raise Missing(f"benches/tune.ctl: no steps {a} and {b} (\"* -- step N:\" lines)")
        return t[i:j]
    def repeat(txt, what):
        m = re.findall(r"^\s*repeat ([0-9]+)\s*$", txt, re.M)
        if len(m) != 1:
            raise Missing(f"benches/tune.ctl: no single repeat in {what}")
        return int(m[0])
    facts["corrections"] = repeat(part(2, 3), "step 2")
    facts["bisect"] = repeat(part(3, 4), "step 3")
    tail = t[t.find("* -- step 5:"):]
    if repeat(tail, "step 5") != facts["bisect"]:
        raise Missing("benches/tune.ctl: steps 3 and 5 bisect a different number of times")
    d1 = re.findall(r"^\s*foreach tn_d1 (.*)$", part(4, 5), re.M)
    d2 = re.findall(r"^\s*foreach tn_d2 (.*)$", part(4, 5), re.M)
    if len(d1) != 1 or len(d2) != 1:
        raise Missing("benches/tune.ctl: step 4 has no foreach over tn_d1 and tn_d2")
    facts["pairs"] = len(d1[0].split()) * len(d2[0].split())
    return facts


def fixture():
    t = read_text(os.path.join(ROOT, "benches/fixture.inc"), "bench fixture")
    m = re.search(r"^\.param\s+iqmax\s*=\s*([0-9.]+)u\b", t, re.M)
    if not m:
        raise Missing("benches/fixture.inc has no `.param iqmax=...u`")
    iqmax = float(m.group(1))
    m = re.search(r"^VIREF\s+\S+\s+0\s+([0-9.]+)u\b", t, re.M)
    if not m:
        raise Missing("benches/fixture.inc has no VIREF source in uA")
    iref = float(m.group(1))
    m = re.search(r"^BIREF\s+vrs\s+iref\s+i\s*=.*tanh\(\(v\(vrs\) - v\(iref\)\)/([0-9.]+)\)", t, re.M)
    if not m:
        raise Missing("benches/fixture.inc has no BIREF knee (tanh((v(vrs) - v(iref))/knee))")
    knee = float(m.group(1)) * 1e3
    m = re.search(r"^RSP\s+\S+\s+inp\s+([0-9.]+)\b", t, re.M)
    if not m:
        raise Missing("benches/fixture.inc has no RSP source resistor")
    rs = 2 * float(m.group(1))
    m1 = re.search(r"^RLP\s+outp\s+0\s+([0-9.]+)k\b", t, re.M)
    m2 = re.search(r"^CLP\s+outp\s+0\s+([0-9.]+)f\b", t, re.M)
    if not (m1 and m2):
        raise Missing("benches/fixture.inc has no RLP/CLP load")
    return {"iqmax": iqmax, "iref": iref, "knee_mv": knee, "rs": rs,
            "rl_k": float(m1.group(1)), "cl_f": float(m2.group(1))}


def coil():
    t = read_text(os.path.join(ROOT, "cells/kt_coil.spice"), "coil model")
    body = re.search(r"^\.subckt kt_coil .*?^\.ends", t, re.M | re.S)
    if not body:
        raise Missing("cells/kt_coil.spice has no .subckt kt_coil")
    b = body.group(0)
    # the series loss is the parameter rs: its default (the specification's Q 8) stands in R's place
    mp = re.search(r"^\.subckt kt_coil\s.*\brs=([0-9.]+)\s*$", b, re.M)
    if mp:
        b = re.sub(r"^(R\S*\s+\S+\s+\S+\s+)\{\s*rs\s*\}", lambda m: m.group(1) + mp.group(1), b, flags=re.M)
    ml = re.search(r"^L\S*\s+\S+\s+\S+\s+([0-9.]+)n\s*$", b, re.M)
    mr = re.search(r"^R\S*\s+\S+\s+\S+\s+([0-9.]+)(\s.*)?$", b, re.M)
    mc = re.search(r"^C\S*\s+\S+\s+\S+\s+([0-9.]+)p\s*$", b, re.M)
    if not (ml and mr and mc):
        raise Missing("cells/kt_coil.spice: L (nH), R and C (pF) not found")
    l, r, c = float(ml.group(1)), float(mr.group(1)), float(mc.group(1))
    tc = bool(mr.group(2) and re.search(r"\btc", mr.group(2)))
    q = 2 * math.pi * 900e6 * l * 1e-9 / r
    srf = 1 / (2 * math.pi * math.sqrt(l * 1e-9 * c * 1e-12)) / 1e9
    return l, r, c, q, srf, tc


def top_ports():
    t = read_text(os.path.join(ROOT, "cells/kowtune.spice"), "top cell")
    m = re.search(r"^\.subckt\s+kowtune\s+(.*)$", t, re.M)
    if not m:
        raise Missing("cells/kowtune.spice has no .subckt kowtune line")
    return [p for p in m.group(1).split() if "=" not in p]


def coil_window():
    """The coil window's top: the series loss the coil-window bench (benches/osc_coil.sp) sets."""
    t = read_text(os.path.join(ROOT, "benches/osc_coil.sp"), "coil-window bench")
    m = re.findall(r"^\.param\s+coil_rs=([0-9.]+)\s*$", t, re.M)
    if len(m) != 1:
        raise Missing("benches/osc_coil.sp: no single .param coil_rs line")
    return float(m[0])


def block_diagram():
    t = read_text(os.path.join(ROOT, "README.md"), "README")
    m = re.search(r"^```\n(.*?)^```", t, re.M | re.S)
    if not m or "kt_bias" not in m.group(1):
        raise Missing("README.md has no block diagram (a ``` block with kt_bias)")
    return m.group(1).rstrip("\n")


def pending_rows():
    t = read_text(os.path.join(ROOT, "signoff/pending"), "pending list")
    rows = []
    for line in t.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, why = line.strip().partition(" ")
            rows.append((key, why.strip()))
    return rows


def limit_text(r):
    if "min" in r and "max" in r:
        s = f"{fmt(r['min'])} to {fmt(r['max'])} {r['unit']}"
    elif "min" in r:
        s = f"≥ {fmt(r['min'])} {r['unit']}"
    elif "max" in r:
        s = f"≤ {fmt(r['max'])} {r['unit']}"
    else:
        raise Missing(f"row {r['name']} has neither min nor max")
    s = s.rstrip()
    return ("project's own bound: " + s) if r.get("own") else s


def worst(r, xs):
    return min(xs) if "min" in r else max(xs)


def main():
    ap = argparse.ArgumentParser(description="kowtune datasheet from a sign-off run")
    ap.add_argument("run", nargs="?", default="build/signoff/kowtune")
    ap.add_argument("--ook-sweep", default="build/make/ook", help="make ook's folder (optional)")
    ap.add_argument("--rc", default="build/make-rc.txt", help="make rc's table")
    ap.add_argument("--layout-log", default=None,
                    help="make layout's printed output of the same tree, e.g. the CI log (optional)")
    ap.add_argument("--out", default="doc/datasheet.md")
    a = ap.parse_args()
    os.chdir(ROOT)
    run = a.run.rstrip("/")
    sts = {c: os.path.join(os.path.dirname(os.path.abspath(run)), c) for c in RUNS}
    try:
        md = build(run, sts, a.ook_sweep, a.rc, a.layout_log)
    except Missing as e:
        print(f"make_datasheet: missing: {e}; no datasheet written", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(md)
    print(f"make_datasheet: wrote {a.out} from {rel(run)}")
    return 0


def build(run, sts, sweep_dir, rc_path, layout_log):
    conf, lim_file, corners, rows = limits_and_rows()
    cn = [c["name"] for c in corners]
    cv = {c["name"]: c for c in corners}
    rep = read_report(os.path.join(run, "report.json"), "the sign-off run")
    vals = read_values(os.path.join(run, "spec", "values.csv"), "the sign-off run")
    if not os.path.isfile(os.path.join(run, "spec", "table.md")):
        raise Missing(f"the sign-off run: {rel(run)}/spec/table.md is missing")
    st = {}   # each drawn block's and the core's own run: report, values, configuration, verdict
    for c in RUNS:
        d = sts[c]
        r_ = read_report(os.path.join(d, "report.json"), f"the {c} run")
        cf = load_toml(os.path.join(ROOT, f"signoff/{c}.toml"))
        # the block's corners must be the chain's five, so that its rows stand beside the chain's
        bc = [x.get("name") for x in cf.get("corner", [])]
        if bc != cn:
            raise Missing(f"signoff/{c}.toml's corners ({', '.join(map(str, bc))}) are not {lim_file}'s ({', '.join(cn)})")
        par = cf.get("library", {}).get("parasitics")
        if not par:
            raise Missing(f"signoff/{c}.toml names no parasitics in [library]")
        st[c] = {"dir": d, "rep": r_, "vals": read_values(os.path.join(d, "spec", "values.csv"), f"the {c} run"),
                 "conf": cf, "parasitics": par, "inputs_differ": git_state(r_)[3],
                 "verdict": "SIGNOFF " + str(r_["verdict"]).upper()}
    rc_run, rc_rows, rc_diff = rc_table(os.path.join(ROOT, rc_path) if not os.path.isabs(rc_path) else rc_path, cn)
    head, dirty, n_in, differ = git_state(rep)
    net_files = chain_view(run)
    verdict = "SIGNOFF " + str(rep["verdict"]).upper()
    date = run_date(rep)
    tag = run_tag(run, rep)

    # ---- bench figures
    model = {c: bench_log(run, "model", c, MODEL_FIGS) for c in cn}
    acf = {c: bench_log(run, "ac", c, AC_FIGS, command=False) for c in cn}
    ook = bench_log(run, "ook", "tt", OOK_FIGS)
    model_lp = {c: bench_log(run, "model_lp", c, MODEL_FIGS) for c in cn}
    model_hl = bench_log(run, "model_hl", "tt", MODEL_FIGS)
    ook_lp = bench_log(run, "ook_lp", "tt", OOK_FIGS)
    ctrl = bench_log(run, "ctrl", "tt", ["failures", "unknown_outputs"])
    flow_log = os.path.join(run, "spec", "flow", "tt", "command.log")
    flow = read_figures(flow_log, ["setup_slack_ns", "hold_slack_ns", "route_violations"], "flow bench")
    ft = read_text(flow_log, "flow bench")
    m_sh = re.findall(r"^flow: worst setup at (\w+), worst hold at (\w+)\s*$", ft, re.M)
    m_sz = re.findall(r"^flow: ([0-9]+) cells \(([0-9]+) flops\), ([0-9.]+) um2 of cells, die ([0-9.]+) um2\s*$", ft, re.M)
    if not m_sh or not m_sz:
        raise Missing(f"flow bench: {rel(flow_log)} lacks the lines 'flow: worst setup at ...' and 'flow: N cells ...'")
    fits = {}
    for c in cn:
        p = os.path.join(run, "spec", "model", c, "fit.txt")
        card = [l for l in read_text(p, f"model bench at {c}").splitlines() if l.startswith(".model")]
        if not card:
            raise Missing(f"model bench at {c}: {rel(p)} has no .model card")
        fits[c] = card[0]
    fix = fixture()
    l_nh, r_coil, c_pf, q_coil, srf, coil_tc = coil()
    ports = top_ports()
    if ports != PINS:
        raise Missing(f"the pin table lists {' '.join(PINS)} but cells/kowtune.spice's .subckt kowtune has {' '.join(ports)}")
    regs, reg_tail, ctrl_text = kt_ctrl_header()
    tune = tune_steps()
    pend = pending_rows()
    diagram = block_diagram()

    # ---- every locked row at each of its corners, from values.csv
    res = []  # (row, {corner: value}, worst, corners)
    for r in rows:
        rc = r.get("corners", cn)
        for c in rc:
            if c not in cn:
                raise Missing(f"row {r['name']} names corner {c}, which {lim_file} does not list")
        got = {}
        for c in rc:
            if r.get("samples"):
                xs = [vals.get((r["name"], f"{c} sample {k}")) for k in range(1, r["samples"] + 1)]
                lost = [k + 1 for k, x in enumerate(xs) if x is None]
                if lost:
                    raise Missing(f"values.csv: row {r['name']} at {c} sample {lost[0]}")
                got[c] = worst(r, [x[0] for x in xs])
            else:
                x = vals.get((r["name"], c))
                if x is None:
                    raise Missing(f"values.csv: row {r['name']} at {c}")
                got[c] = x[0]
        bench = r["figure"].split(".")[0]
        if bench not in VIEW:
            raise Missing(f"row {r['name']}: no view is known for bench {bench}")
        res.append((r, got, rc, VIEW[bench]))
    status = {i["name"]: i for i in rep["checks"].get("spec", {}).get("items", [])}
    stretch_note = {}
    for n in rep["checks"].get("spec", {}).get("notes", []):
        m = re.match(r"^stretch row (\w+), (met|missed)\b", n)
        if m:
            stretch_note[m.group(1)] = (m.group(2), n)
    st_rows = []   # (block, row, {corner: value}, status): each drawn block's and the core's own rows
    for sc in RUNS:
        rows_s = st[sc]["conf"].get("spec", [])
        if not rows_s:
            raise Missing(f"signoff/{sc}.toml has no [[spec]] row")
        stat = {i["name"]: i for i in st[sc]["rep"]["checks"].get("spec", {}).get("items", [])}
        for r in rows_s:
            got = {}
            for c in r.get("corners", cn):
                x = st[sc]["vals"].get((r["name"], c))
                if x is None:
                    raise Missing(f"the {sc} run's values.csv: row {r['name']} at {c}")
                got[c] = x[0]
            if r["name"] not in stat:
                raise Missing(f"the {sc} run's report.json has no item for row {r['name']}")
            st_rows.append((sc, r, got, stat[r["name"]]["status"]))
    # what signoff's own table writes in its netlist column on the extracted rows
    ext_rows = {r["name"] for r, got, rc, view in res if view == "extracted"}
    ext_net = sorted({v[2] for (n, wh), v in vals.items() if n in ext_rows})
    if "schematic" in ext_net:
        raise Missing("values.csv writes \"schematic\" on an extracted row: a block ran from its schematic")
    vv = lambda name, c: vals[(name, c)][0]

    def row_status(r):
        if r.get("stretch"):
            if r["name"] not in stretch_note:
                raise Missing(f"report.json has no note on stretch row {r['name']}")
            return stretch_note[r["name"]][0]
        if r["name"] not in status:
            raise Missing(f"report.json has no item for row {r['name']}")
        return status[r["name"]]["status"]

    o = []
    w = o.append
    w(f"<!-- generated by doc/make_datasheet.py from {rel(run)} ({RUN_CMD}, {verdict}, {date}, "
      f"commit {head}{' with local changes' if dirty else ''}); do not edit -->")
    w("# kowtune: 900 MHz duty-cycled RF gain block, SKY130\n")
    w("## The run\n")
    cks = ", ".join(f"{k} {v.get('status')}" for k, v in rep["checks"].items())
    names = [l.split(None, 1)[-1] for l in dirty]
    tree = f"commit {head}, " + (
        (f"{len(dirty)} tracked file{'s' if len(dirty) > 1 else ''} changed "
         f"({', '.join(names[:4])}{', ...' if len(names) > 4 else ''})") if dirty else "clean")
    match = (f"all {n_in} input files that report.json lists match this tree" if not differ else
             f"{len(differ)} of the {n_in} input files that report.json lists differ from this tree "
             f"({', '.join(differ[:6])}{', ...' if len(differ) > 6 else ''}): the run was not of this tree")
    w(table(["item", "value"], [
        ["command", f"`{RUN_CMD}` (make test)"],
        ["run folder", f"{rel(run)}; report.json written {date}; signoff {rep.get('version', '?')}"],
        ["verdict", f"**{verdict}** (only SIGNOFF PASS is signed off)"],
        ["checks", cks],
        ["tree", f"{tree}; {match}"],
        *[[f"{sc} alone" if sc != CORE else f"{sc} (the blocks placed and wired)", f"`signoff run signoff/{sc}.toml` (make test), {rel(st[sc]['dir'])}, {st[sc]['verdict']}, "
           f"{run_date(st[sc]['rep'])}, parasitics \"{st[sc]['parasitics']}\"; "
           + (f"all {len(st[sc]['rep'].get('inputs', {}))} of its input files match this tree" if not st[sc]["inputs_differ"] else
              f"{len(st[sc]['inputs_differ'])} of its input files differ from this tree "
              f"({', '.join(st[sc]['inputs_differ'][:4])}{', ...' if len(st[sc]['inputs_differ']) > 4 else ''})")]
          for sc in RUNS],
    ]))
    w("")
    w(f"Views. **extracted**: {CORE}, kowtune less its four coils, every block of the chain drawn "
      f"and placed and wired, extracted afresh (parasitics \"{conf_parasitics(conf)}\") and simulated "
      f"with each transistor's parallel fingers as one device (make chain-netlist; signoff matches "
      f"that netlist with the schematic); no block runs from its schematic: the run's netlists folder "
      f"holds {', '.join(net_files)} and no schematic netlist, and signoff's own table writes "
      + ", ".join(f"\"{x}\"" + (" (the netlist that the configuration names)" if x == "configured" else "")
                  for x in ext_net) + " on these rows. Each drawn block is signed off extracted R+C in its own "
      f"configuration (The drawn blocks on their own, below). **model**: the Verilog-A model fitted at the corner. "
      "**RTL (Icarus)**: kt_ctrl's RTL in Icarus. **routed (OpenROAD)**: kt_ctrl after the kit's "
      "stock OpenROAD flow. Every figure is taken after its own corner's trim search. Every "
      f"figure below comes from this run unless its section names another; each table names "
      f"its bench, corners and view.\n")

    w("## What it is\n")
    w("kowtune is a duty-cycled 900 MHz RF gain block on SKY130 for the wake-up receiver of a "
      "wireless sensor chip. Its job is 30 dB of gain across a maximally flat passband of 860 to "
      "940 MHz. It reaches full gain within 300 ns of enable and draws almost nothing when off. "
      "It is a fully differential chain of two stagger-tuned cascode stages whose tanks are "
      "Q-enhanced by cross-coupled negative-gm cells, with a cascode current-mirror bias "
      "generator with enable and a differential source-follower buffer driving the detector "
      "load (the specification: its opening paragraph and its list of blocks). The coils are lumped models with a Q "
      "of 8, outside the drawn core. Two mode pins go past the specification (architecture, \"Modes\"): low "
      "power (lp) and high linearity (hl, with kt_atten, an NMOS shunt at the input pins); see Modes.\n")
    w("## Block diagram\n")
    w("```\n" + diagram + "\n```\n")

    # ---- pins
    vr = lambda k: (min(model[c][k] for c in cn), max(model[c][k] for c in cn))
    ion = vr("chain_i_on_ma")
    vcm = vr("vocm_v")
    ioff = vv("current_off", "ff_hot") if ("current_off", "ff_hot") in vals else None
    if ioff is None:
        raise Missing("values.csv: row current_off at ff_hot")
    vdd_lo = min(c["vdd"] for c in corners)
    vdd_hi = max(c["vdd"] for c in corners)
    iqm = fix["iqmax"]
    rng = lambda k: f"{fmt(vr(k)[0])} to {fmt(vr(k)[1])} V"
    pin_rows = {
        "vdd": ["supply", f"{fmt(vdd_lo)} to {fmt(vdd_hi)} V; on {fmt(ion[0])} to {fmt(ion[1])} mA "
                "(with the references' supply); off " + fmt(ioff) + " uA at ff_hot (row current_off)", ""],
        "vss": ["ground", "0 V", ""],
        "en": ["in", "CMOS level at vdd; high: on", ""],
        "inp": ["RF in", f"differential, {fmt(fix['rs'])} ohm source; AC-coupled inside (stage 1's coupling capacitors)", ""],
        "inn": ["RF in", "as inp", ""],
        "outp": ["RF out", f"differential, source followers; common mode {fmt(vcm[0])} to {fmt(vcm[1])} V (model bench); "
                 f"load {fmt(fix['cl_f'])} fF || {fmt(fix['rl_k'])} kohm a side", ""],
        "outn": ["RF out", "as outp", ""],
        "iref": ["current in", f"{fmt(fix['iref'])} uA into the pin", rng("v_iref_v")],
        "iq1": ["current in", f"0 to IQ_MAX = {fmt(iqm)} uA into the pin (stage 1 neg-gm); the tail is limited whatever the pin carries", rng("v_iq1_v")],
        "iq2": ["current in", f"0 to IQ_MAX = {fmt(iqm)} uA into the pin (stage 2 neg-gm); the tail is limited whatever the pin carries", rng("v_iq2_v")],
    }
    for s in (1, 2):
        for b in range(3):
            pin_rows[f"t{s}_{b}"] = ["in", f"CMOS level at vdd; bit {b} of the stage-{s} tank code (t{s}_0 the LSB)", ""]
    pin_rows["lp"] = ["in", "CMOS level at vdd; high: low power (the stage tails and the buffer's sinks at "
                      "about half; kt_ctrl's CTRL bit 2)", ""]
    pin_rows["hl"] = ["in", "CMOS level at vdd; high: high linearity (kt_atten's shunt across inp-inn, "
                      "the neg-gm cells off; kt_ctrl's CTRL bit 3)", ""]
    if sorted(pin_rows) != sorted(PINS):
        raise Missing("the pin table's rows differ from its pin list")
    w("## Pins\n")
    w("Ports of the top cell kowtune, in the order of its `.subckt` line.\n")
    w(table(["pin", "direction", "level or range", "pin voltage, on (5 corners)"],
            [[f"`{p}`", *pin_rows[p]] for p in ports]))
    w("")
    w(f"Compliance of iref, iq1 and iq2: the outside reference must deliver its current into "
      f"the pin voltage below (model bench, extracted, mean over 0.8-1.0 us after enable). With en "
      f"low the pins float up to the reference's own supply and draw nothing. That supply "
      f"must not exceed vdd, because only 1.8 V devices sit behind the pins. iq above "
      f"IQ_MAX: the row neggm_limit runs 10 x IQ_MAX into both pins at codes 0.\n")
    w(table(["corner", "v(iref) V", "v(iq1) V", "v(iq2) V", "iq1 uA", "iq2 uA"],
            [[c, fmt(model[c]["v_iref_v"]), fmt(model[c]["v_iq1_v"]), fmt(model[c]["v_iq2_v"]),
              fmt(model[c]["iq1_ua"]), fmt(model[c]["iq2_ua"])] for c in cn]))
    w("")

    # ---- operating conditions
    w("## Operating conditions\n")
    w(f"Supply {fmt(vdd_lo)} to {fmt(vdd_hi)} V, temperature -40 to 85 C; "
      f"{fmt(fix['rs'])} ohm differential source; load {fmt(fix['cl_f'])} fF || {fmt(fix['rl_k'])} kohm a side "
      f"(the specification). The sign-off corners ({lim_file.split('/')[-1]}, the specification's limits):\n")
    w(table(["corner", "process", "vdd V", "temp C", "res", "cap", "for"],
            [[c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]), c.get("res", "typ"),
              c.get("cap", "typ"), c["why"] or "typical"] for c in corners]))
    w("")

    # ---- tuning
    w("## Tuning\n")
    nr = [int(acf[c]["tune_ac_runs"]) for c in cn]
    nums = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}
    w(f"The tank codes (0 to 7 each) and iq1, iq2 are chosen per corner on the whole chain by the "
      f"trim search that every tuned bench runs for itself (benches/tune.ctl; "
      + (f"{min(nr)} to {max(nr)} AC runs at the {NUMBER.get(len(cn), len(cn))} corners" if min(nr) != max(nr) else
         f"{nr[0]} AC runs at each of the {NUMBER.get(len(cn), len(cn))} corners") +
      f", ac bench, tune_ac_runs): one run at codes 3/3 and half-scale iq "
      f"gives each stage's pole and Q from its tank-to-gate ratio; {nums.get(tune['corrections'], tune['corrections'])} "
      f"corrections move the codes toward the designed poles ({fmt(tune['pole1'])} and {fmt(tune['pole2'])} "
      f"MHz, {fmt(tune['step1'], 2)} % of f a code); {nums.get(tune['bisect'], tune['bisect'])} bisection "
      f"steps set iq1 and iq2 toward the designed Q ({tune['q1']} and {tune['q2']}), never above IQ_MAX; "
      f"the {nums.get(tune['pairs'], tune['pairs'])} code pairs at and around the result are scored by "
      f"their worst margin on gain and passband, and iq is bisected again at the best pair. The user "
      f"sets the codes through kt_ctrl's CODES register (below) and the iq currents through the pins. "
      f"Chosen at each corner (ac bench: run.log; model bench: command.log; extracted; each bench "
      f"searches by itself):\n")
    w(table(["corner", "tune1/tune2 (ac)", "iq1/iq2 uA (ac)", "tune1/tune2 (model)", "iq1/iq2 uA (model)",
             "pole 1 MHz, Q1", "pole 2 MHz, Q2", "-3 dB band MHz"],
            [[c, f"{fmt(acf[c]['tune1'])}/{fmt(acf[c]['tune2'])}",
              f"{fmt(acf[c]['iq1_ua'])}/{fmt(acf[c]['iq2_ua'])}",
              f"{fmt(model[c]['tune1'])}/{fmt(model[c]['tune2'])}",
              f"{fmt(model[c]['iq1_ua'])}/{fmt(model[c]['iq2_ua'])}",
              f"{fmt(acf[c]['pole1_mhz'])}, {fmt(acf[c]['q1'])}",
              f"{fmt(acf[c]['pole2_mhz'])}, {fmt(acf[c]['q2'])}",
              f"{fmt(acf[c]['f3lo_mhz'])}-{fmt(acf[c]['f3hi_mhz'])}"] for c in cn]))
    w("")

    # ---- results
    w("## Results by corner\n")
    w(f"From `{RUN_CMD}` ({rel(run)}, {date}, commit {head}): each locked row's value at each "
      f"corner as values.csv gives it; rows over mismatch show the worst of their samples; "
      f"\"signoff\" is the row's status in report.json. The logic rows bear no corner "
      f"(locked at tt).\n")
    hdr = ["row", "limit", "view", *cn, "signoff"]
    trs = []
    for r, got, rc, view in res:
        if r.get("stretch"):
            continue
        name = r["name"] + (f" (worst of {r['samples']} samples)" if r.get("samples") else "")
        trs.append([name, limit_text(r), view, *[fmt(got[c]) if c in got else "" for c in cn], row_status(r)])
    for r, got, rc, view in res:
        if r.get("stretch"):
            trs.append([f"stretch: {r['name']}", limit_text(r), view,
                        *[fmt(got[c]) if c in got else "" for c in cn], row_status(r)])
    w(table(hdr, trs))
    w("")
    w(table(["row", "what it measures (the row's about)"], [[r["name"], r.get("about", "")] for r, *_ in res]))
    w("")
    w("### The drawn blocks on their own\n")
    w(f"Each drawn block in its own configuration, extracted afresh with its own parasitics, with its "
      f"own deck and its own row(s), the project's own bounds from the chain's budget; and {CORE}, "
      f"the blocks placed and wired, with the one row its wiring could fail that no block's own row "
      f"reads (make test runs every configuration beside the chain's; each run's folder, verdict and "
      f"date in The run, above; \"signoff\" is the row's status in that run's report.json).\n")
    view_of = {"rc": "extracted R+C", "c": "extracted C only"}
    brs = []
    for sc, r, got, stt in st_rows:
        par = st[sc]["parasitics"]
        if par not in view_of:
            raise Missing(f"signoff/{sc}.toml: parasitics \"{par}\" is neither \"rc\" nor \"c\"")
        brs.append([sc, r["name"], limit_text(dict(r, own=True)), view_of[par] + (" (with its coils)" if sc == CORE else ""),
                    *[fmt(got[c]) if c in got else "" for c in cn], stt])
    w(table(["block", "row", "limit", "view", *cn, "signoff"], brs))
    w("")
    w(table(["row", "what it measures (the row's about)"],
            [[r["name"], r.get("about", "") + f" (`signoff run signoff/{sc}.toml`, {run_date(st[sc]['rep'])})"]
             for sc, r, *_ in st_rows]))
    w("")
    w("### Extracted R+C beside C only\n")
    # the architecture's goal for the wiring: R+C within 0.5 dB of gain and 0.3 dB of noise figure of C only
    dg = [rc_diff[c][0] for c in cn]
    dn = [rc_diff[c][1] for c in cn]
    over = max(abs(x) for x in dg) > 0.5 or max(abs(x) for x in dn) > 0.3
    pend_keys = {k for k, _ in pend}
    if over and "project:rc_vs_c_only" not in pend_keys:
        raise Missing("make rc's R+C is past the architecture's 0.5 dB / 0.3 dB, and signoff/pending has no row project:rc_vs_c_only")
    w(f"The chain's ac and noise benches C only, as the sign-off run takes them (each its own trim "
      f"search), and with the whole core ({CORE}, every drawn block and its wiring) extracted R+C, "
      f"held at the codes and iq that the C-only trim chose at that corner ({rc_run}; outside CI: an "
      f"R+C operating point takes minutes and the search solves about 25; a search on the R+C chain "
      f"would raise iq where the wiring took Q away, so these R+C figures bound the wiring's cost from "
      f"above). Each drawn block is signed off R+C on its own (The drawn blocks on their own, above). "
      f"R+C less C only: {min(dg):+.2f} to {max(dg):+.2f} dB of gain and {min(dn):+.2f} to "
      f"{max(dn):+.2f} dB of noise figure over the {NUMBER.get(len(cn), len(cn))} corners, "
      + ("past the architecture's goal of 0.5 dB of gain and 0.3 dB of noise figure: where the loss "
         "lies, and the attempts, are on signoff/pending (row project:rc_vs_c_only).\n"
         if over else
         "within the architecture's goal of 0.5 dB of gain and 0.3 dB of noise figure.\n"))
    w("\n".join(rc_rows))
    w("")
    w(f"![gain against frequency](ds_gain.png)\n\n*Gain against frequency, 700-1100 MHz: the "
      f"transistor chain (extracted) at the five corners, model bench's chain_gain.txt, and the "
      f"model fitted at tt (model_ac.txt) dashed; `{RUN_CMD}`, {rel(run)}, commit {head}.*\n")
    w(f"![noise figure and supply current by corner](ds_nf_current.png)\n\n*Noise figure at 900 MHz "
      f"(row noise_figure, noise bench) and enabled supply current (model bench, chain_i_on_ma, vdd and "
      f"the references' supply) at each corner, extracted; `{RUN_CMD}`, {rel(run)}, commit {head}.*\n")

    # ---- input impedance and gain
    w("## Input impedance and gain at 900 MHz\n")
    w("Input impedance, differential, as a parallel R and C (model bench, extracted: I_in / V_in "
      "at 900 MHz in the tuned chain). Gain from the source voltage (row gain_900, the "
      "specification's gain: load voltage over the source's open-circuit voltage); from the "
      "voltage at the input pins; and from the source voltage through a lossless conjugate match "
      f"to the {fmt(fix['rs'])} ohm source (|v_in / v_src| = 1 / sqrt(4 x 100 ohm x G_in)).\n")
    w(table(["corner", "R_in kohm", "C_in fF", "gain from source dB", "gain from input pins dB",
             "gain, matched source dB"],
            [[c, fmt(model[c]["zin_r_kohm"]), fmt(model[c]["zin_c_ff"]), fmt(vv("gain_900", c)),
              fmt(model[c]["gain_from_vin_db"]), fmt(model[c]["gain_matched_db"])] for c in cn]))
    w("")

    # ---- energy
    win, per = ook["en_window_ns"], ook["bit_period_ns"]
    wins = {model[c]["chain_window_ns"] for c in cn} | {model_lp[c]["chain_window_ns"] for c in cn} | \
        {model_hl["chain_window_ns"], ook_lp["en_window_ns"]}
    if wins != {win}:
        raise Missing(f"the energy windows of the model benches {sorted(wins)} ns differ from the record's en window, {fmt(win)} ns")
    if ook_lp["bit_period_ns"] != per:
        raise Missing("the two records' bit periods differ")
    toff = per - win
    epb = {}   # (mode, corner) -> (on nJ, off bound pJ, per bit nJ, mean power mW)
    for mode, figs in (("normal", model), ("lp", model_lp), ("hl", {"tt": model_hl})):
        for c, f in figs.items():
            eoff = ioff * 1e-6 * cv[c]["vdd"] * toff * 1e-9 * 1e9
            tot = f["chain_e_window_nj"] + eoff
            epb[(mode, c)] = (f["chain_e_window_nj"], eoff * 1e3, tot, tot / per * 1e3)
    w("## Energy per duty-cycled bit\n")
    w(f"One bit as the records program kt_ctrl: WINDOW 7 and STROBE 6 at 20 MHz, en high {fmt(win)} ns of "
      f"a {fmt(per)} ns bit and the strobe at {fmt(ook['strobe_ns'])} ns (kt_ctrl's reset values, 400 ns "
      f"and 350 ns, leave 50 ns more on). The window is what the strobe needs: the slowest corner's "
      f"wake-up to within 1 dB is {fmt(max(vv('wakeup', c) for c in cn))} ns (row wakeup), "
      f"{fmt(max(vv('wakeup_lp', c) for c in cn))} ns in low power (row wakeup_lp), so the strobe at "
      f"{fmt(ook['strobe_ns'])} ns comes after it with about three of the record's 20 ns detector time "
      f"constants to spare, and en falls at the end of the strobe's cycle. On part: chain_e_window_nj "
      f"(the model bench in each mode, its chain run, extracted), the energy from vdd and the "
      f"references' supply in the first {fmt(win)} ns after the enable edge, turn-on included. Off "
      f"part: bounded by the row current_off ({fmt(ioff)} uA at ff_hot, 1.98 V, 85 C, normal mode) times "
      f"the corner's vdd times {fmt(toff)} ns.\n")
    erows = []
    for mode in ("normal", "lp", "hl"):
        cs_ = [c for c in cn if (mode, c) in epb]
        cw = max(cs_, key=lambda c: epb[(mode, c)][0])
        for c in dict.fromkeys(["tt", cw]):
            e = epb[(mode, c)]
            erows.append([MODES.get(mode, mode), c + (" (largest)" if c == cw and len(cs_) > 1 else ""),
                          fmt(e[0]), f"{e[1]:.2g}", fmt(e[2]), fmt(e[3])])
    w(table(["mode", "corner", f"on, {fmt(win)} ns nJ", f"off, {fmt(toff)} ns pJ (bound)", "per bit nJ",
             "mean power mW"], erows))
    w("\nHigh linearity is fitted at tt alone (row model_gain_hl), so its energy is given at tt.")
    w("")

    # ---- modes
    w("## Modes\n")
    # the shunt as drawn, R+C, from kt_atten's own run (atten bench at tt), beside the chain's C-only step
    att = read_figures(os.path.join(st["kt_atten"]["dir"], "spec", "atten", "tt", "run.log"),
                       ["ron_ohm", "step_db"], "the kt_atten run's atten bench at tt")
    w("Two CMOS pins set the mode, each driven by a bit of kt_ctrl's CTRL register (bit 2 lp, bit 3 hl): "
      "**low power** (lp high): kt_bias runs the stage tails and the buffer's sinks at about half, the "
      "neg-gm limiters on a line of their own (nl) that does not move, so the trim search still "
      "reaches the designed Q; **high linearity** (hl high): kt_atten's NMOS shunt across the input pins "
      f"and the neg-gm cells held off; the shunt as drawn, R+C with its wiring, is {fmt(att['ron_ohm'])} ohm "
      f"at tt, a {fmt(att['step_db'])} dB step against the 100 ohm source (kt_atten's own run, row "
      f"atten_step_hl); the chain, C only, gives {fmt(vv('input_step_hl', 'tt'))} dB at tt (row "
      f"input_step_hl), the wiring's resistance not extracted. "
      "Every figure below is taken after its own corner's trim search (in high linearity the search "
      "chooses the codes alone against a 10 dB gain target, iq held at half scale), from "
      f"`{RUN_CMD}` ({rel(run)}, commit {head}); the rows are the project's own (architecture, "
      "\"Modes\"), each at every corner unless it names one. Worst is over the corners the row "
      "holds.\n")
    def mrow(name):
        r = next((x for x in rows if x["name"] == name), None)
        if r is None:
            raise Missing(f"{CONFIG} has no row {name}")
        cs_ = r.get("corners", cn)
        xs = {c: vv(name, c) for c in cs_ if (name, c) in vals}
        if len(xs) != len(cs_):
            raise Missing(f"values.csv: row {name} lacks a corner")
        return r, xs
    def cell(name, how="worst"):
        r, xs = mrow(name)
        wv = worst(r, list(xs.values()))
        wc = next(c for c in xs if xs[c] == wv)
        txt = fmt(xs["tt"]) if "tt" in xs else ""
        if len(xs) > 1:
            txt += f" / {fmt(wv)} ({wc})"
        lim = f"≥ {fmt(r['min'])}" if "min" in r else f"≤ {fmt(r['max'])}"
        return txt + f" (limit {lim})"
    low_n, low_lp = ook_lowest(sweep_dir, "ook", "model, tt"), ook_lowest(sweep_dir + "_lp", "ook_lp", "model, tt, lp mode")
    mt = [
        ["gain at 900 MHz, dB: tt / worst", "extracted; ac, ac_lp, ac_hl", cell("gain_900"), cell("gain_900_lp"), cell("gain_900_hl")],
        ["passband drop 860-940 MHz, dB: tt / worst", "extracted; ac, ac_lp, ac_hl", cell("passband"), cell("passband_lp"), cell("passband_hl")],
        ["noise figure at 900 MHz, dB: tt / worst", "extracted; noise, noise_lp", cell("noise_figure"), cell("noise_figure_lp"), "no row"],
        ["IIP3, dBm, tt", "extracted; iip3, iip3_hl", cell("iip3_stretch") + " (stretch)", "no row", cell("iip3_hl")],
        ["wake-up to within 1 dB, ns: tt / worst", "extracted; wake, wake_lp; hl: the model bench's chain run",
         cell("wakeup"), cell("wakeup_lp"), f"{fmt(model_hl['chain_t_wake_ns'])} (tt, model_hl; no row)"],
        ["oscillation at full-scale neg-gm, mV: worst", "extracted; osc, osc_lp, osc_hl",
         cell("no_oscillation"), cell("no_oscillation_lp"), cell("no_oscillation_hl")],
        ["enabled power at tt, mW", "extracted; power, power_lp, power_hl", cell("power_on"), cell("power_on_lp"), cell("power_on_hl")],
        [f"energy per bit at tt, nJ ({fmt(win)} ns of {fmt(per)} ns)", "extracted; the model bench's chain run",
         fmt(epb[("normal", "tt")][2]), fmt(epb[("lp", "tt")][2]), fmt(epb[("hl", "tt")][2])],
        ["model gain error at 900 MHz, dB: worst", "model; model, model_lp, model_hl",
         cell("model_gain"), cell("model_gain_lp"), cell("model_gain_hl")],
        ["64-bit record, bit errors at tt", "model; ook, ook_lp", f"{fmt(ook['bit_errors'])} at {fmt(ook['level_dbm'])} dBm",
         f"{fmt(ook_lp['bit_errors'])} at {fmt(ook_lp['level_dbm'])} dBm", "no record"],
        ["lowest level with no bit error, dBm (make ook)", "model, tt", low_n, low_lp, "not run"],
    ]
    w(table(["figure", "view; bench", "normal", "low power (lp)", "high linearity (hl)"], mt))
    w("")
    gl = [vv("gain_900", c) - vv("gain_900_lp", c) for c in cn]
    nl_ = [vv("noise_figure_lp", c) - vv("noise_figure", c) for c in cn]
    w(f"Sensitivity given up in low power: {fmt(min(gl))} to {fmt(max(gl))} dB less gain and "
      f"{fmt(min(nl_))} to {fmt(max(nl_))} dB more noise figure over the five corners (rows gain_900 "
      f"against gain_900_lp, noise_figure against noise_figure_lp), for "
      f"{fmt(vv('power_on', 'tt') - vv('power_on_lp', 'tt'))} mW less at tt; with the record's fixed "
      f"detector and threshold the record runs at {fmt(ook_lp['level_dbm'])} dBm in low power against "
      f"{fmt(ook['level_dbm'])} dBm, and the lowest level with no bit error is {low_lp} against {low_n} "
      f"(make ook; model fitted at tt). The low-power noise-figure row is 7 dB, 1 dB over the "
      f"specification's 6 dB (design review LP1).\n")

    # ---- ook record
    slip = [f for f in conf.get("fault", []) if f.get("name") == "stage2_tail_mirror_slip"]
    if len(slip) != 1 or slip[0].get("fails") != "spec:ook_record":
        raise Missing(f"{CONFIG} has no fault stage2_tail_mirror_slip that fails spec:ook_record (the record's text names it)")
    w("## On-off keyed record\n")
    # the gain at which a 1 at the record's level meets the slicer's threshold
    v_src = math.sqrt(8 * fix["rs"] * 1e-3 * 10 ** (ook["level_dbm"] / 10))
    need_db = 20 * math.log10(ook["slicer_mv"] * 1e-3 * math.pi / 2 / v_src)
    w(f"The ook bench (`{RUN_CMD}`, ook at tt): the model fitted at tt, kt_ctrl's RTL in the loop "
      f"(Icarus through d_cosim), 64 bits at {fmt(ook['bit_period_ns'])} ns a bit, en {fmt(ook['en_window_ns'])} ns, "
      f"strobe at {fmt(ook['strobe_ns'])} ns, a 900 MHz tone for each 1 at {fmt(ook['level_dbm'])} dBm "
      f"available from the {fmt(fix['rs'])} ohm source, the chain's noise from .noise added.\n")
    w(f"The envelope detector and the slicer are bench parts, stated, not designed: the detector has an "
      f"input-referred noise of {fmt(ook['det_noise_nv_rthz'])} nV/rtHz, differential "
      f"({fmt(ook['det_noise_mv_rms'])} mV rms over the 1 GHz about the carrier that the bench draws it in), "
      f"and an input offset of {fmt(ook['det_offset_mv'])} mV, both in series with its input, then a "
      f"full-wave rectifier and a 20 ns RC; the slicer's threshold is fixed at {fmt(ook['slicer_mv'])} mV, "
      f"chosen from the detector's offset and the nominal 1 at -70 dBm, not from the chain's noise, "
      f"so a loss of gain fails the record: at {fmt(ook['level_dbm'])} dBm a 1 reaches the threshold "
      f"(rectified mean, 2 / pi of the peak) with about {fmt(need_db)} dB from the source's open-circuit "
      f"voltage to the load, against the model's {fmt(ook['model_gain_db'])} dB; the planted fault "
      f"stage2_tail_mirror_slip (a slip in stage 2's tail mirror that takes more than 10 dB off the gain) "
      f"must fail row ook_record.\n")
    w(f"Transmitter timing tolerance: its bit grid within +-{fmt(ook['tx_tolerance_ns'])} ns of kt_ctrl's "
      f"(each 1's tone nominally from 250 ns before its en window); the record runs at one seeded phase in "
      f"that range, {fmt(ook['tx_phase_ns'])} ns.\n")
    w(table(["figure", "value"], [
        ["bit errors (row ook_record)", fmt(ook["bit_errors"])],
        ["wake rises / at the record's end", f"{fmt(ook['wake_rises'])} / {'yes' if ook['wake_at_end'] == 1 else 'no'}"],
        ["model gain at 900 MHz", f"{fmt(ook['model_gain_db'])} dB"],
        ["input noise (source and chain)", f"{fmt(ook['noise_in_nv_rthz'])} nV/rtHz"],
        ["output noise, from .noise / measured", f"{fmt(ook['noise_out_mv_rms'])} / {fmt(ook['noise_out_meas_mv_rms'])} mV rms"],
        ["detector input noise (bench part)", f"{fmt(ook['det_noise_nv_rthz'])} nV/rtHz, {fmt(ook['det_noise_mv_rms'])} mV rms"],
        ["detector input offset (bench part)", f"{fmt(ook['det_offset_mv'])} mV"],
        ["slicer threshold (fixed)", f"{fmt(ook['slicer_mv'])} mV"],
        ["transmitter phase / tolerance", f"{fmt(ook['tx_phase_ns'])} / +-{fmt(ook['tx_tolerance_ns'])} ns"],
        ["detector at strobe: lowest 1 / highest 0", f"{fmt(ook['env_one_mv_min'])} / {fmt(ook['env_zero_mv_max'])} mV"],
    ]))
    w("")
    w(level_sweep(sweep_dir))

    # ---- the model
    w("## The model\n")
    w(f"model/kt_model.va (OpenVAF), fitted at each corner by the model bench (`{RUN_CMD}`) to the transistor "
      f"chain (extracted) from block runs: gain, pole frequencies and Q, input network, coupling, "
      f"buffer gain and the enable state. gain_error_db: |model - chain| at 900 MHz (row "
      f"model_gain); band_error_db: the worst over 860-940 MHz.\n")
    keys = [("pole1_mhz", "pole 1 MHz"), ("q1", "Q1"), ("pole2_mhz", "pole 2 MHz"), ("q2", "Q2"),
            ("gm1_ms", "gm1 mS"), ("c1_ff", "c1 fF"), ("g1_us", "g1 uS"), ("gm2_ms", "gm2 mS"),
            ("c2_ff", "c2 fF"), ("g2_us", "g2 uS"), ("k12", "k12"), ("ab", "ab"),
            ("gin_ms", "gin mS"), ("cin_ff", "cin fF"), ("kin", "kin"), ("vocm_v", "vocm V"),
            ("tau_ns", "tau ns"), ("son", "son"), ("chain_gain_db", "chain gain dB"),
            ("model_gain_db", "model gain dB"), ("gain_error_db", "gain_error_db"),
            ("band_error_db", "band_error_db")]
    w(table(["fit", *cn], [[n, *[fmt(model[c][k]) for c in cn]] for k, n in keys]))
    w("")
    w("Envelope after the enable edge, 900 MHz tone (chain: extracted; model: fitted at the same corner):\n")
    w(table(["corner", "half, chain/model ns", "within 1 dB, chain/model ns", "at the strobe, 300 ns, chain/model"],
            [[c, f"{fmt(model[c]['chain_t_half_ns'])}/{fmt(model[c]['model_t_half_ns'])}",
              f"{fmt(model[c]['chain_t_wake_ns'])}/{fmt(model[c]['model_t_wake_ns'])}",
              f"{model[c]['chain_env_300ns']:.3f}/{model[c]['model_env_300ns']:.3f}"] for c in cn]))
    w("")
    cs = max(cn, key=lambda c: model[c]["chain_t_wake_ns"])
    w(f"![wake-up envelope](ds_wake.png)\n\n*Envelope relative to its settled value against time "
      f"from the enable edge at tt and {cs} (the slowest corner), the transistor chain (extracted) "
      f"and the model fitted at that corner, with the 1 dB band and the 300 ns limit; model bench "
      f"(chain_wake.txt, model_wake.txt), `{RUN_CMD}`, {rel(run)}, commit {head}.*\n")
    w("The model card fitted at tt (fit.txt):\n")
    w("```\n" + fits["tt"] + "\n```\n")

    # ---- control logic
    w("## Control logic (kt_ctrl)\n")
    w(ctrl_text["One clock domain"] + "\n")
    w(ctrl_text["3-wire serial write"] + "\n")
    w("Register map (reset value), from the header of rtl/kt_ctrl.sv:\n")
    w(table(["address", "register", "contents"], regs))
    if reg_tail:
        w("\n" + reg_tail[0].upper() + reg_tail[1:])
    w("")
    w(ctrl_text["Duty cycle"] + "\n")
    w(ctrl_text["Detector"] + "\n")
    sz = m_sz[-1]
    w(table(["figure", "view", "value"], [
        ["failed checks of the self-checking bench (ctrl_bench)", "RTL (Icarus)", fmt(ctrl["failures"])],
        ["outputs unknown after reset (ctrl_reset)", "RTL (Icarus)", fmt(ctrl["unknown_outputs"])],
        [f"worst setup slack (at {m_sh[-1][0]})", "routed (OpenROAD)", f"{fmt(flow['setup_slack_ns'])} ns"],
        [f"worst hold slack (at {m_sh[-1][1]})", "routed (OpenROAD)", f"{fmt(flow['hold_slack_ns'])} ns"],
        ["routing DRC violations", "routed (OpenROAD)", fmt(flow["route_violations"])],
        ["cells (flops), cell area, die", "routed (OpenROAD)", f"{sz[0]} ({sz[1]}), {sz[2]} um2, {sz[3]} um2"],
    ]))
    w(f"\nctrl and flow benches of `{RUN_CMD}` ({rel(run)}/spec/ctrl, spec/flow), sky130hd.\n")

    # ---- layout
    w("## Layout\n")
    w(f"Every block of the chain but the coils is drawn with Magic and the kit's device generators and "
      f"wired by its own script (boxes of metal and vias; no router): both stages, each with its "
      f"neg-gm cell and tuning bank, by one script, layout/kt_stage.tcl, the stage as its parameter "
      f"and every size read from the stage's cell (common-centroid pair and bank, dummies, guard "
      f"rings); kt_bias, kt_buffer and kt_atten each by its own (layout/kt_bias.tcl, kt_buffer.tcl, "
      f"kt_atten.tcl). Each script sums each budgeted path's resistance from the drawn geometry and "
      f"the kit's sheet values, and checks each strap and via array that carries DC current against "
      f"the kit's current density at ff_hot (kt_atten's carry none); it stops on any miss (make "
      f"layout prints the budgets). layout/kt_core.tcl places the five and wires them into {CORE}, "
      f"kowtune less its four coils.\n")
    w(core_floorplan() + "\n")
    lay = []
    for sc in RUNS:
        ck = st[sc]["rep"]["checks"]
        row = [f"{sc} (`signoff run signoff/{sc}.toml`, {st[sc]['verdict']})"]
        for k in ("drc", "lvs", "pex", "faults"):
            if k not in ck:
                raise Missing(f"the {sc} run's report.json has no {k} check")
            t = "; ".join(i["text"] for i in ck[k].get("items", []))
            if k == "faults":
                # each planted fault by its name and the check that caught it
                fl = []
                for i in ck[k].get("items", []):
                    m = re.match(r"^caught by (\w+)\b", i.get("text", ""))
                    fl.append(f"{i['name']} caught by {m.group(1)}" if i["status"] == "pass" and m else
                              f"{i['name']}: {i['status']}: {i.get('text', '')}")
                t = "; ".join(fl) if fl else ("none planted" if ck[k]["status"] == "n/a" else "")
            if not t:
                raise Missing(f"the {sc} run's report.json: its {k} check names no item")
            row.append(f"{ck[k]['status']}: {t}")
        area = ck["lvs"].get("figures", {}).get(f"{sc}.area_um2", {}).get("value")
        if area is None:
            raise Missing(f"the {sc} run's report.json: its lvs check has no figure {sc}.area_um2")
        row.append(fmt(area, 4))
        lay.append(row)
    w(f"Each block's and the core's own run (make test; DRC in KLayout and Magic, LVS against its cell, "
      f"extraction with its parasitics; a planted layout fault must be caught):\n")
    w(table(["block", "DRC", "LVS", "extraction", "planted faults", "area um2"], lay))
    w("")
    w(layout_figures(layout_log) + "\n")
    w(" ".join(f"![{c} as drawn]({c}_layout.png)" for c in PICTURES) + "\n")
    w(f"*{', '.join(PICTURES)} as drawn (make layout-png: layout/kt_png.py on the GDS that make layout "
      f"writes; the coils are outside the core).*\n")

    # ---- assumptions
    w("## Assumptions\n")
    w(f"- Coils: a lumped model (cells/kt_coil.spice, the model, not drawn): {fmt(l_nh)} nH, "
      f"{fmt(r_coil)} ohm in series, {fmt(c_pf)} pF across; Q = {fmt(q_coil)} at 900 MHz, "
      f"self-resonance {fmt(srf)} GHz. "
      + ("The resistor has a temperature coefficient." if coil_tc else
         "The resistor has no temperature coefficient: Q 8 at every temperature."))
    r_top, r_bot = coil_window(), COIL_WINDOW_BOTTOM_OHM
    q_of = lambda r: 2 * math.pi * 900e6 * l_nh * 1e-9 / r
    cw_row = next((x for x in res if x[0]["name"] == "coil_window"), None)
    if cw_row is None:
        raise Missing("the configuration has no row coil_window")
    cw_got = ", ".join(f"{fmt(v)} mV at {c}" for c, v in cw_row[1].items())
    w(f"- Coil window: the design holds coils of Q {fmt(q_of(r_bot), 2)} to {fmt(q_of(r_top), 2)} at "
      f"900 MHz, a series loss of {fmt(r_bot)} to {fmt(r_top)} ohm (the specification's Q 8 +- 15 % and "
      f"a little more at the top). At the top the tanks are least damped: row coil_window runs the osc "
      f"bench's runs B and C (codes 0; IQ_MAX, then 10 x IQ_MAX into both iq pins) at ff_cold, the "
      f"stability corner, with all four coils at {fmt(r_top)} ohm: {cw_got} (limit 1 mV; "
      f"{row_status(cw_row[0])}). The bottom, {fmt(r_bot)} ohm, is not a row of this run: there full "
      f"scale no longer brings tank 1 to its designed Q at ss_hot, while gain and passband still hold "
      f"(figures and their run in the design notes, coil window).")
    w(f"- References: iref, iq1 and iq2 come from ideal current sources on their own supply with a "
      f"{fmt(fix['knee_mv'])} mV compliance knee below it (benches/fixture.inc); with en low the pins "
      f"float up to that supply.")
    w(f"- Source {fmt(fix['rs'])} ohm differential, noiseless in the benches, its noise at 290 K "
      f"added by formula; load {fmt(fix['cl_f'])} fF || {fmt(fix['rl_k'])} kohm a side.")
    w(f"- The envelope detector and slicer of the ook record are bench parts: input noise "
      f"{fmt(ook['det_noise_nv_rthz'])} nV/rtHz, input offset {fmt(ook['det_offset_mv'])} mV, "
      f"threshold {fmt(ook['slicer_mv'])} mV.")
    mm = [f"{r['name']} ({r['samples']} samples a corner)" for r in rows if r.get("samples")]
    w("- Mismatch: run on " + (", ".join(mm) if mm else "no row") + " only; the other rows are "
      "at the corners without mismatch.\n")

    # ---- not signed off
    w("## Not signed off\n")
    if rep["verdict"] != "PASS":
        w(f"The run's verdict is **{verdict}** (report.json): this datasheet's figures are not "
          f"signed off; only SIGNOFF PASS is.\n")
    else:
        w(f"The run's verdict is **{verdict}** (report.json).\n")
    failed = [i for i in status.values() if i["status"] != "pass"]
    if failed:
        w("Rows that did not pass in this run (report.json):\n")
        for i in failed:
            w(f"- {i['name']}: {i['status']}: {i['text']}" + (f" (pending: {i['pending']})" if i.get("pending") else ""))
        w("")
    w("Every row of signoff/pending:\n")
    if pend:
        for k, why in pend:
            w(f"- `{k}`: \"{why}\"")
    else:
        w("- none")
    w("")
    missed = [(n, t) for n, (s, t) in stretch_note.items() if s == "missed"]
    w("Stretch rows missed:\n")
    if missed:
        for n, t in missed:
            w(f"- {n}: {t.split(': ', 1)[-1]}")
    else:
        w("- none")
    w("")
    w("## Sources\n")
    w(f"Read: {rel(run)}/report.json, spec/values.csv, netlists/, spec/ac/<corner>/run.log, "
      f"spec/model/<corner>/command.log and fit.txt, spec/model_lp/<corner> and spec/model_hl/tt "
      f"command.log, spec/ook/tt, spec/ook_lp/tt, spec/ctrl/tt, spec/flow/tt "
      f"command.log; the report.json and spec/values.csv of the runs of {', '.join(RUNS)} "
      f"({rel(os.path.dirname(os.path.abspath(run)))}/BLOCK) and kt_atten's spec/atten/tt/run.log; {rel(rc_path)} (make rc); "
      + (f"{rel(layout_log)} (make layout's output); " if layout_log else "") +
      f"{CONFIG}, {lim_file}, " + ", ".join(f"signoff/{c}.toml" for c in RUNS) +
      f", signoff/pending; cells/kowtune.spice, cells/kt_coil.spice, benches/fixture.inc, "
      f"benches/tune.ctl, benches/osc_coil.sp, layout/kt_core.tcl, rtl/kt_ctrl.sv, README.md (block diagram); git"
      + (f"; {rel(sweep_dir)}/spec/ook/tt/command.log (make ook). " if os.path.isdir(sweep_dir) else ". ") +
      f"Plots: doc/datasheet_plots.py from the same run; layout pictures: make layout-png "
      f"({', '.join(f'doc/{c}_layout.png' for c in PICTURES)}).")

    for p in PLOTS:
        d = png_description(os.path.join(ROOT, "doc", p))
        if tag not in d:
            raise Missing(f"plot doc/{p} was made from another run ({d}); run doc/datasheet_plots.py {rel(run)}")
    for sc in PICTURES:
        if not os.path.isfile(os.path.join(ROOT, f"doc/{sc}_layout.png")):
            raise Missing(f"doc/{sc}_layout.png (make layout-png)")
    return "\n".join(o) + "\n"


# the core's placement as layout/kt_core.tcl places its leaves: instance, cell, mirrored
CORE_PLACE = [("XA", "kt_atten", 1), ("XS1", "kt_stage1", 1), ("XS2", "kt_stage2", 0),
              ("XB", "kt_bias", 0), ("XO", "kt_buffer", 1)]
# what the floorplan comment of layout/kt_core.tcl says, each of which the text below repeats
CORE_PLAN = ["vss band along the bottom edge", "the input pins under kt_atten",
             "kt_atten, stage 1 on it (both mirrored", "kt_bias under stage 2 and the buffer",
             "its lines in a bus above it", "tank 1's lines under stage 2 to its inputs",
             "the gap between the stages: stage 1's columns, the vss strap, tank 1's two lines down,",
             "stage 2's columns, the pin columns", "stage 2, the buffer (mirrored) beside its top",
             "the coil ports and outputs on the top", "the vdd band along it"]


def core_floorplan():
    """The core's floorplan, checked against layout/kt_core.tcl's placement and its floorplan comment."""
    t = read_text(os.path.join(ROOT, "layout/kt_core.tcl"), "the core's layout script")
    got = [(m[0], m[1], int(m[2])) for m in re.findall(r"^place (\w+) (\w+) .* ([01])\s*$", t, re.M)]
    if sorted(got) != sorted(CORE_PLACE):
        raise Missing(f"layout/kt_core.tcl places {got}, not {CORE_PLACE}: the floorplan text is of another placement")
    plan = " ".join(l.lstrip("#").strip() for l in t.splitlines() if l.startswith("#"))
    lost = [p for p in CORE_PLAN if p not in plan]
    if lost:
        raise Missing(f"layout/kt_core.tcl's floorplan comment no longer says: {'; '.join(lost)}")
    return (f"{CORE}'s floorplan (layout/kt_core.tcl), bottom to top: the vss band along the bottom "
            f"edge (metal4 and metal5), the input pins under kt_atten; kt_atten with stage 1 on it, both "
            f"mirrored on the left, so that stage 1's port edge faces the gap between the stages; in the "
            f"gap, left to right, stage 1's columns, the vss strap, tank 1's two lines down, stage 2's "
            f"columns and the pin columns; on the right, kt_bias under stage 2 and the buffer, its lines "
            f"in a bus above it (metal3 across, metal4 up and down the columns), and tank 1's lines under "
            f"stage 2 to its inputs; stage 2, and the buffer, mirrored, beside its top; the coil ports and "
            f"the outputs on the top edge, the vdd band along it.")


ISO = re.compile(r"^layout kt_core \(extracted C only\): isolation: coupling\s+(\S+) -> (\S+)\s+([0-9.]+) fF "
                 r"\(limit ([0-9.]+)\)(\s+OVER)?\s*$")
SYM = re.compile(r"^layout kt_core \(extracted C only\): symmetry:\s+(\S+)/(\S+)\s+([0-9.]+) /\s+([0-9.]+) fF"
                 r"\s+([0-9.]+) % \(limit ([0-9.]+)\)(\s+OVER)?\s*$")
ISO_SUM = re.compile(r"^layout kt_core \(extracted C only\): isolation: ([0-9]+) couplings, ([0-9]+) pairs, "
                     r"([0-9]+) over the limits \((\S+)\)\s*$")
ANT = re.compile(r"^layout: antenna (\w+): ([0-9]+) violations\b")
MERGE = re.compile(r"^merge_fingers: kt_core: ([0-9]+) transistors as extracted, ([0-9]+) after merging")


def layout_figures(path):
    """The core's isolation and symmetry, the antenna counts and the finger merge, from make layout's output."""
    if path is None:
        return (f"make layout (inside make test) also checks {CORE}'s C-only extraction for isolation (the "
                f"coupling from tank 2 and the outputs back to tank 1 and the input pins) and symmetry (each "
                f"differential pair's wiring), and every drawn block and the core for antennas (Magic's "
                f"antennacheck), and stops on any miss; it prints those figures, which are not in the sign-off "
                f"run's folder and were not given here (--layout-log).")
    t = read_text(path, "make layout's output")
    lines = t.splitlines()
    # take the last make layout of the log: from its last isolation summary back
    ends = [i for i, l in enumerate(lines) if ISO_SUM.match(l)]
    if not ends:
        raise Missing(f"{rel(path)} holds no isolation summary of {CORE} (make layout's output)")
    end = ends[-1]
    start = max([i for i, l in enumerate(lines[:end]) if ISO_SUM.match(l)] + [-1]) + 1
    part = lines[start:end + 1]
    iso = [ISO.match(l).groups() for l in part if ISO.match(l)]
    sym = [SYM.match(l).groups() for l in part if SYM.match(l)]
    n_c, n_p, n_over, net = ISO_SUM.match(lines[end]).groups()
    if len(iso) != int(n_c) or len(sym) != int(n_p):
        raise Missing(f"{rel(path)}: {len(iso)} couplings and {len(sym)} pairs read, the summary says {n_c} and {n_p}")
    if any(l.startswith("layout kt_core (extracted C only): ") and not (ISO.match(l) or SYM.match(l) or ISO_SUM.match(l))
           for l in part):
        raise Missing(f"{rel(path)}: an unparsed line of {CORE}'s isolation or symmetry")
    ant = {}
    for l in lines[:end]:
        m = ANT.match(l)
        if m:
            ant[m.group(1)] = int(m.group(2))
    lost = [c for c in RUNS if c not in ant]
    if lost:
        raise Missing(f"{rel(path)}: no antenna count of {', '.join(lost)}")
    mg = [MERGE.match(l).groups() for l in lines[end:] if MERGE.match(l)]
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    c_lim = {x[3] for x in iso}
    p_lim = {x[5] for x in sym}
    big = max(iso, key=lambda x: float(x[2]))
    worst_p = max(sym, key=lambda x: float(x[4]))
    s = (f"make layout's own checks of {CORE} (its output in {rel(path)}, last written {when}; layout/isolation.py on "
         f"the C-only extraction {net}): isolation, {n_c} couplings from {', '.join(dict.fromkeys(x[0] for x in iso))} "
         f"back to {', '.join(dict.fromkeys(x[1] for x in iso))}, the largest {big[2]} fF ({big[0]} -> {big[1]}; "
         f"limit {'/'.join(sorted(c_lim))} fF); symmetry, {n_p} differential pairs' wiring, the worst "
         f"{worst_p[4]} % ({worst_p[0]}/{worst_p[1]}, {worst_p[2]} / {worst_p[3]} fF; limit {'/'.join(sorted(p_lim))} %); "
         f"{n_over} over the limits. Antennas (Magic's antennacheck, the kit's rules; signoff runs none): "
         + ", ".join(f"{c} {ant[c]}" for c in RUNS) + " violations.")
    if mg:
        s += (f" The chain's netlist (make chain-netlist): {mg[-1][0]} transistors as extracted, "
              f"{mg[-1][1]} after merging parallel fingers.")
    return s


def conf_parasitics(conf):
    got = {c.get("name"): c for c in conf.get("cell", [])}
    if CORE not in got:
        raise Missing(f"{CONFIG} gives {CORE} no layout ([[cell]])")
    if not got[CORE].get("parasitics"):
        raise Missing(f"{CONFIG} names no parasitics for {CORE}")
    if sorted(got) != [CORE] or conf.get("library", {}).get("cells") != [CORE]:
        raise Missing(f"{CONFIG} lists cells other than {CORE} ({', '.join(sorted(got))}): the views text is of the core alone")
    return got[CORE]["parasitics"]


def ook_lowest(d, bench, tag):
    """The lowest level with no bit error of make ook's sweep in one mode, as text."""
    log = os.path.join(d, "spec", bench, "tt", "command.log")
    if not os.path.isfile(log):
        return f"not run ({rel(d)} is absent; make ook)"
    t = read_text(log, f"make ook's level sweep ({bench})")
    low = re.findall(r"^lowest_level_dbm = (-?[0-9.]+)\s*$", t, re.M)
    if low:
        return f"{low[-1]} dBm"
    edge = re.findall(r"^ook sweep \(" + re.escape(tag) + r"\): (no bit error down to -?[0-9.]+ dBm|bit errors already at -?[0-9.]+ dBm)", t, re.M)
    if not edge:
        raise Missing(f"make ook's level sweep: {rel(log)} gives no result")
    return edge[-1]


def level_sweep(d):
    log = os.path.join(d, "spec", "ook", "tt", "command.log")
    if not os.path.isdir(d):
        return (f"Level sweep: not run ({rel(d)} is absent; `make ook` runs it).\n")
    t = read_text(log, "make ook's level sweep")
    steps = re.findall(r"^ook sweep \(model, tt\): (-?[0-9.]+) dBm: ([0-9]+) bit errors, wake (.*)$", t, re.M)
    low = re.findall(r"^lowest_level_dbm = (-?[0-9.]+)\s*$", t, re.M)
    edge = re.findall(r"^ook sweep \(model, tt\): (no bit error down to .*?|bit errors already at .*?)"
                      r"(?:, detector \(bench part\).*)?$", t, re.M)
    if not (low or edge):
        raise Missing(f"make ook's level sweep: {rel(log)} gives no result (lowest_level_dbm or its end line)")
    when = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    s = [f"Level sweep (`make ook`: the record again at lower levels, model fitted at tt; {rel(log)}, {when}):\n"]
    f = read_figures(log, ["level_dbm", "bit_errors", "wake_at_end", "det_noise_nv_rthz",
                           "det_noise_mv_rms", "det_offset_mv", "slicer_mv"], "make ook's level sweep")
    first = [fmt(f["level_dbm"]) + " (the record)", fmt(f["bit_errors"]),
             "at the end" if f["wake_at_end"] == 1 else "not at the end"]
    s.append(table(["level dBm", "bit errors", "wake"], [first] + [[a, b, c] for a, b, c in steps]))
    det = (f"the detector of the bench (input noise {fmt(f['det_noise_nv_rthz'])} nV/rtHz, "
           f"{fmt(f['det_noise_mv_rms'])} mV rms; input offset {fmt(f['det_offset_mv'])} mV) and the slicer "
           f"at {fmt(f['slicer_mv'])} mV")
    s.append("\n" + (f"Lowest level with no bit error: {low[-1]} dBm, for {det}." if low
                     else f"{edge[-1][0].upper() + edge[-1][1:]} (for {det})."))
    return "\n".join(s) + "\n"


if __name__ == "__main__":
    sys.exit(main())
