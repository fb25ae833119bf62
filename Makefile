# kowtune: make targets
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIG := signoff/kowtune.toml
# the drawn stages' GDS (make layout) and the chain's netlists of them (make chain-netlist)
GDS := build/gds/kt_core.gds
CHAIN := build/extracted/kt_core.chain.spice
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
# full-scale iq (IQ_MAX), uA: the neg-gm clamp is designed for it; the benches' .param iqmax
IQ_MAX_UA := 20
TUNE1 ?= -1
TUNE2 ?= -1
IQ1 ?= -1
IQ2 ?= -1
CORNER ?= all
# the modes: normal (lp = hl = 0), lp (low power), hl (high linearity); make model takes all
# three by default, make typ and make corners one (normal by default)
MODES := normal lp hl
MODE ?= all
ONE_MODE := $(if $(filter all,$(MODE)),normal,$(MODE))

.PHONY: typ tune corners iip3 test check-inputs test-inputs

# -- input checks: bad input stops before anything runs
check-inputs:
	@for v in "TUNE1=$(TUNE1)" "TUNE2=$(TUNE2)"; do \
	  n=$${v%%=*}; x=$${v#*=}; \
	  if [ "$$x" != "-1" ] && ! [[ "$$x" =~ ^[0-7]$$ ]]; then \
	    echo "error: $$n=$$x: a tuning code is an integer from 0 to 7" >&2; exit 2; fi; \
	done
	@for v in "IQ1=$(IQ1)" "IQ2=$(IQ2)"; do \
	  n=$${v%%=*}; x=$${v#*=}; \
	  if [ "$$x" != "-1" ]; then \
	    if ! [[ "$$x" =~ ^[0-9]+([.][0-9]+)?$$ ]]; then \
	      echo "error: $$n=$$x: iq is a current in uA from 0 to IQ_MAX = $(IQ_MAX_UA) uA" >&2; exit 2; fi; \
	    if awk -v a="$$x" -v m="$(IQ_MAX_UA)" 'BEGIN{exit !(a>m)}'; then \
	      echo "error: $$n=$$x uA is above IQ_MAX = $(IQ_MAX_UA) uA" >&2; exit 2; fi; \
	  fi; \
	done
	@if [ "$(CORNER)" != "all" ] && ! [[ " $(CORNERS) " == *" $(CORNER) "* ]]; then \
	  echo "error: CORNER=$(CORNER): unknown corner; the corners are: $(CORNERS)" >&2; exit 2; fi
	@if [ "$(MODE)" != "all" ] && ! [[ " $(MODES) " == *" $(MODE) "* ]]; then \
	  echo "error: MODE=$(MODE): unknown mode; the modes are: $(MODES) (or all)" >&2; exit 2; fi

# -- typical corner, kt_core extracted C only (its netlist first, so that its definition stands), straight through ngspice (the override codes and iq go in as .params)
typ: check-inputs $(CHAIN)
	@command -v ngspice >/dev/null || { echo "error: ngspice not found" >&2; exit 2; }
	@mkdir -p build/typ
	@iq1=$$( [ "$(IQ1)" = "-1" ] && echo -1 || echo "$(IQ1)e-6" ); \
	 iq2=$$( [ "$(IQ2)" = "-1" ] && echo -1 || echo "$(IQ2)e-6" ); \
	 lp=$$( [ "$(ONE_MODE)" = lp ] && echo 1 || echo 0 ); hl=$$( [ "$(ONE_MODE)" = hl ] && echo 1 || echo 0 ); \
	 sed -e 's#^\.include \.\./cells/kowtune.spice#.include $(CURDIR)/build/extracted/kt_core.chain.spice\n.include $(CURDIR)/cells/kowtune.spice#' \
	     -e "s#^\.param tune1_fix=-1 tune2_fix=-1 iq1_fix=-1 iq2_fix=-1#.param tune1_fix=$(TUNE1) tune2_fix=$(TUNE2) iq1_fix=$$iq1 iq2_fix=$$iq2#" \
	     -e "s#^\.param lp_mode=0 hl_mode=0#.param lp_mode=$$lp hl_mode=$$hl#" \
	     benches/fixture.inc > build/typ/fixture.inc; \
	 grep -q "tune1_fix=$(TUNE1) tune2_fix=$(TUNE2) iq1_fix=$$iq1 iq2_fix=$$iq2" build/typ/fixture.inc || { echo "error: the fixture's override line was not found" >&2; exit 2; }; \
	 grep -q "^\.param lp_mode=$$lp hl_mode=$$hl$$" build/typ/fixture.inc || { echo "error: the fixture's mode line was not found" >&2; exit 2; }; \
	 for b in $$( [ "$(ONE_MODE)" = hl ] && echo ac iip3 || echo ac noise wake ); do \
	  { echo "* make typ: $$b at tt (tt, 1.8 V, 27 C), kt_core extracted C only, mode $(ONE_MODE)"; \
	    echo ".lib $(LIB) tt"; echo ".temp 27"; echo ".param vdd=1.8"; \
	    sed -e '1d' -e '/^\.end$$/d' -e 's#^\.include fixture.inc#.include $(CURDIR)/build/typ/fixture.inc#' benches/$$b.sp; \
	    if [ "$(ONE_MODE)" != normal ] && [ -f benches/$${b}_$(ONE_MODE).sp ]; then grep '^\.param' benches/$${b}_$(ONE_MODE).sp; fi; \
	    echo ".end"; } > build/typ/$$b.sp; \
	  ngspice -b build/typ/$$b.sp > build/typ/$$b.log 2>&1 || { echo "error: $$b failed, see build/typ/$$b.log" >&2; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' build/typ/$$b.log | grep -v '^tn_' | sed "s/^/$$b (kt_core extracted C only, tt, mode $(ONE_MODE)): /"; \
	done

# -- the codes and iq that each corner's trim search chooses (schematic)
tune: check-inputs $(CHAIN)
	@c=$$( [ "$(CORNER)" = "all" ] && echo "$(CORNERS)" || echo "$(CORNER)" ); \
	signoff sim $(CONFIG) ac --corner $$(echo $$c | tr ' ' ',') -j 3 --out build/make/tune > build/make-tune.log 2>&1; \
	sed -nE 's/^ac ([a-z_]+): (tune1=[0-9]+, tune2=[0-9]+, iq1_ua=[0-9.]+, iq2_ua=[0-9.]+, tune_ac_runs=[0-9]+).*/\1 (kt_core extracted C only): \2/p' \
	  build/make-tune.log > build/make-tune.txt; cat build/make-tune.txt; \
	[ $$(wc -l < build/make-tune.txt) -eq $$(echo $$c | wc -w) ] || { echo "error: the search failed at some corner; see build/make-tune.log" >&2; exit 1; }

# -- every corner: gain, passband, noise figure, wake-up time (kt_core extracted C only), then the
#    oscillation row over mismatch (low power: its mismatch row at ff_cold; high linearity: no
#    mismatch row, its oscillation row), in the MODE given
corners: check-inputs $(CHAIN)
	@c=$$( [ "$(CORNER)" = "all" ] && echo "$(CORNERS)" || echo "$(CORNER)" ); \
	case "$(ONE_MODE)" in \
	  normal) bs="ac noise wake"; rows="gain_900:dB passband:dB noise_figure:dB wakeup:ns"; osc=osc; mm=no_oscillation_mismatch;; \
	  lp) bs="ac_lp noise_lp wake_lp"; rows="gain_900_lp:dB passband_lp:dB noise_figure_lp:dB wakeup_lp:ns"; osc=osc_lp; mm=no_oscillation_lp_mismatch; \
	    [[ " $$c " == *" ff_cold "* ]] || mm=no_oscillation_lp;; \
	  hl) bs="ac_hl"; rows="gain_900_hl:dB passband_hl:dB"; osc=osc_hl; mm=no_oscillation_hl;; \
	esac; \
	signoff sim $(CONFIG) $$bs --corner $$(echo $$c | tr ' ' ',') -j 3 --samples 0 \
	  --out build/make/corners-$(ONE_MODE) > build/make-corners-$(ONE_MODE).log 2>&1; \
	f=build/make/corners-$(ONE_MODE)/spec/values.csv; [ -f $$f ] || { echo "error: no figures; see build/make-corners-$(ONE_MODE).log" >&2; exit 1; }; \
	bad=0; for k in $$c; do \
	  line="$$k (kt_core extracted C only, mode $(ONE_MODE)):"; \
	  for r in $$rows; do \
	    v=$$(awk -F, -v r="$${r%%:*}" -v k="$$k" '$$1==r && $$2==k {print $$3}' $$f); \
	    [ -n "$$v" ] || { v=FAILED; bad=1; }; \
	    line="$$line $${r%%:*} $$v $${r#*:},"; \
	  done; echo "$${line%,}"; \
	done; \
	signoff sim $(CONFIG) $$osc --corner $$(echo $$c | tr ' ' ',') -j 3 --out build/make/mismatch-$(ONE_MODE) > build/make-mismatch-$(ONE_MODE).log 2>&1; \
	grep -E "^row $$mm," build/make-mismatch-$(ONE_MODE).log | sed 's/^/oscillation (kt_core extracted C only): /'; \
	grep -qE "^row $$mm, met" build/make-mismatch-$(ONE_MODE).log || bad=1; \
	[ $$bad -eq 0 ] || { echo "error: a figure is missing or the oscillation row is not met; see build/make-*-$(ONE_MODE).log" >&2; exit 1; }

iip3: $(CHAIN)
	@signoff sim $(CONFIG) iip3 --corner tt --out build/make/iip3 2>&1 | head -2

# -- the bad inputs above must each stop make with an error before anything runs
test-inputs:
	@for a in "TUNE1=8" "TUNE2=-3" "TUNE1=x" "IQ1=21" "IQ2=abc" "CORNER=nokit" "MODE=fast"; do \
	  if $(MAKE) -s check-inputs $$a >/dev/null 2>&1; then echo "test-inputs: $$a was accepted" >&2; exit 1; fi; \
	done; \
	$(MAKE) -s check-inputs TUNE1=3 TUNE2=5 IQ1=12.5 CORNER=ss_hot MODE=lp || { echo "test-inputs: good input refused" >&2; exit 1; }; \
	echo "test-inputs: 7 bad inputs refused, 1 good input accepted"

# -- the isolation script's own tests: a netlist with a known answer, unequal sides in both
#    orders, a missing or garbled file
.PHONY: test-isolation
test-isolation:
	@bash tests/isolation/run.sh

# -- every configuration side by side: each drawn block's own (DRC, LVS, R+C, its row),
#    the core's (DRC, LVS, R+C, its loop) and the chain's, each with a share of the cores
#    (SIGNOFF_JOBS: config:jobs), so that a long R+C operating point holds only its own
#    share; then the verdicts, each config's log in build/signoff-run-NAME.log, and
#    signoff/pending
SIGNOFF_JOBS := kowtune:5 kt_stage1:2 kt_stage2:1 kt_bias:1 kt_buffer:1 kt_atten:1 kt_core:1
test: test-inputs test-isolation layout chain-netlist
	@mkdir -p build; pids=(); names=(); \
	for cj in $(SIGNOFF_JOBS); do n=$${cj%%:*}; j=$${cj#*:}; c=signoff/$$n.toml; \
	  [ -f $$c ] || { echo "make test: $$c missing" >&2; exit 1; }; \
	  signoff run $$c -j $$j > build/signoff-run-$$n.log 2>&1 & pids+=($$!); names+=($$n); \
	done; \
	for p in "$${pids[@]}"; do wait $$p; done; bad=0; \
	for n in "$${names[@]}"; do \
	  echo; echo "== signoff run signoff/$$n.toml (build/signoff-run-$$n.log) =="; cat build/signoff-run-$$n.log; \
	  v=$$(tail -n 1 build/signoff-run-$$n.log); \
	  case "$$v" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make test: signoff/$$n.toml: verdict is not PASS or OPEN: $$v" >&2; bad=1;; esac; \
	done; \
	echo; echo "== verdicts =="; for n in "$${names[@]}"; do echo "$$n: $$(tail -n 1 build/signoff-run-$$n.log)"; done; \
	echo; echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	exit $$bad

# -- crossings (outside CI): the six crossing corners of signoff/crossings.toml (ff at 1.62 V
#    and 85 C; ss at 1.98 V and -40 C; ff with res/cap high; ss with res/cap low), one run
#    of each short bench. Prints the figures a corner a line and signoff's verdict on
#    each row; fails when a figure or a row's verdict is missing or unreadable (a missed row is
#    printed, not failed: these rows are the project's own look past the locked corners).
#    -j 3: at most three simulations at once. By default kt_core runs
#    extracted (C only, fingers merged; make layout chain-netlist first), the other
#    blocks from their schematics;
#    CROSS_VIEW=schematic runs every block from its schematic.
XCORNERS := x_ff_lowv_hot x_ss_highv_cold x_ff_rchigh_cold x_ff_rchigh_hot x_ss_rclow_hot x_ss_rclow_cold
XROWS := gain_900 passband noise_figure wakeup no_oscillation power_on current_off gain_900_stretch flatness_stretch
CROSS_VIEW ?= extracted

.PHONY: crossings
crossings: $(if $(filter extracted,$(CROSS_VIEW)),$(CHAIN))
	@command -v signoff >/dev/null || { echo "error: signoff not found" >&2; exit 2; }
	@case "$(CROSS_VIEW)" in schematic) ;; \
	  extracted) [ -s build/extracted/kt_core.chain.spice ] || { echo "error: the chain's netlists are missing: make layout chain-netlist first" >&2; exit 2; } ;; \
	  *) echo "error: CROSS_VIEW=$(CROSS_VIEW): schematic or extracted" >&2; exit 2 ;; esac
	@mkdir -p build/make; \
	if [ "$(CROSS_VIEW)" = schematic ]; then flag=" --schematic"; label="schematic"; else flag=""; label="kt_core extracted C only"; fi; \
	cmd="signoff sim signoff/crossings.toml ac noise wake osc power --corner $$(echo $(XCORNERS) | tr ' ' ',')$$flag --samples 0 -j 3 --out build/make/crossings"; \
	echo "$$cmd"; \
	$$cmd > build/make-crossings.log 2>&1; rc=$$?; \
	{ echo "# generated by make crossings (Makefile), $$(date -u '+%Y-%m-%d %H:%M UTC'), $$label; log build/make-crossings.log (signoff exit $$rc)"; \
	  awk -v corners="$(XCORNERS)" -v rows="$(XROWS)" -v label="$$label" ' \
	  BEGIN { nc = split(corners, C, " "); nr = split(rows, R, " "); \
	    ncol = split("ac.gain_db ac.passband_drop_db ac.q1 ac.q2 ac.tune1/ac.tune2 ac.iq1_ua/ac.iq2_ua noise.nf_db wake.t_wake_ns osc.vout_peak_mv power.p_on_mw/power.i_off_ua", K, " "); \
	    ncol = split("gain_db passband_drop_db q1 q2 tune1/tune2 iq1/iq2_ua nf_db t_wake_ns vout_peak_mv p_on_mw/i_off_ua", H, " ") } \
	  /^(ac|noise|wake|osc|power) [a-z0-9_]+: / { \
	    b = $$1; k = $$2; sub(/:$$/, "", k); s = $$0; sub(/^[^:]*: /, "", s); \
	    n = split(s, P, ", "); \
	    for (i = 1; i <= n; i++) { j = index(P[i], "="); nm = substr(P[i], 1, j - 1); v = substr(P[i], j + 1); \
	      if (j > 1 && v ~ /^[-+]?[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$$/) V[b "." k "." nm] = v } } \
	  /^row [a-z0-9_]+, / { r = $$2; sub(/,$$/, "", r); L[r] = $$0 } \
	  END { bad = 0; line = "| corner |"; sep = "|---|"; \
	    for (c = 1; c <= ncol; c++) { line = line " " H[c] " |"; sep = sep "---|" } \
	    print line; print sep; \
	    for (i = 1; i <= nc; i++) { line = "| " C[i] " (" label ") |"; \
	      for (c = 1; c <= ncol; c++) { m = split(K[c], F, "/"); cell = ""; \
	        for (f = 1; f <= m; f++) { split(F[f], BN, "."); key = BN[1] "." C[i] "." BN[2]; \
	          if (key in V) x = V[key]; else { x = "MISSING"; bad = 1 } \
	          cell = cell (f > 1 ? " / " : "") x } \
	        line = line " " cell " |" } \
	      print line } \
	    print ""; \
	    for (i = 1; i <= nr; i++) { \
	      if (!(R[i] in L)) { print "row " R[i] ": MISSING (no verdict in the log)"; bad = 1 } \
	      else { print L[R[i]]; if (L[R[i]] !~ /^row [a-z0-9_]+, (met|missed) on the [a-z ]+: /) bad = 1 } } \
	    exit bad }' build/make-crossings.log; } > build/make-crossings.txt; bad=$$?; \
	cat build/make-crossings.txt; \
	[ $$bad -eq 0 ] || { echo "error: a figure or a row's verdict is missing; see build/make-crossings.log" >&2; exit 1; }

# -- the drawn stages: one script, layout/kt_stage.tcl, with the stage as its parameter
#   make layout       Magic with the kit's device generators -> build/gds/kt_stageN.gds for each
#                     drawn stage; prints each budgeted path's resistance and stops on any path
#                     over its budget or any strap or via array over the kit's current density
#   make pex          DRC and LVS (signoff's report), extraction (R+C), and the wiring
#                     capacitance of the tank nodes (tp, tn) and the gate nodes (gp, gn), summed
#                     over each net's pieces in the extracted netlist
#   make layout-png   doc/kt_core_layout.png and the stages' pictures from the GDS (layout/kt_png.py)
STAGES_DRAWN := 1 2
# the drawn leaf blocks: the stages by layout/kt_stage.tcl, every other block by
# layout/BLOCK.tcl; then kt_core (layout/kt_core.tcl), which places and wires them
DRAWN := kt_stage1 kt_stage2 kt_buffer kt_atten kt_bias
S1CONFIG := signoff/kt_stage1.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout draw extract core-netlist antenna isolation chain-netlist pex layout-png

# make layout: every block and the core drawn, their antennas checked, the core extracted
# C only and its isolation and symmetry checked; make core-netlist: drawn and extracted
# only, the chain's netlist written (the planted faults' build)
layout: draw
	@$(MAKE) -s antenna
	@$(MAKE) -s extract
	@$(MAKE) -s isolation
core-netlist: draw
	@$(MAKE) -s extract
	@$(MAKE) -s chain-netlist

draw:
	@command -v magic >/dev/null || { echo "error: magic not found" >&2; exit 2; }
	@[ -f $(MAGICRC) ] || { echo "error: $(MAGICRC) not found (PDK_ROOT)" >&2; exit 2; }
	@mkdir -p build/gds; for c in $(DRAWN) kt_core; do \
	  case $$c in kt_stage*) t=layout/kt_stage.tcl; st=$${c#kt_stage};; *) t=layout/$$c.tcl; st=;; esac; \
	  rm -f build/gds/$$c.gds; \
	  KT_STAGE=$$st magic -dnull -noconsole -rcfile $(MAGICRC) $$t > build/layout-$$c.log 2>&1 < /dev/null \
	    || { grep -h '^layout: ' build/layout-$$c.log | grep -v density >&2; echo "error: $$t ($$c) failed; see build/layout-$$c.log" >&2; exit 1; }; \
	  grep -q "^layout: wrote build/gds/$$c.gds" build/layout-$$c.log && [ -s build/gds/$$c.gds ] \
	    || { echo "error: no GDS written for $$c; see build/layout-$$c.log" >&2; exit 1; }; \
	  grep -h '^layout: budget' build/layout-$$c.log | sed "s/^layout: budget  */layout $$c (drawn geometry, kit sheet values): /"; \
	  echo "layout: wrote build/gds/$$c.gds ($$t, log build/layout-$$c.log)"; \
	done; rm -f *.ext

# -- antennas: Magic's antennacheck (layout/antenna.tcl) on every drawn block; signoff runs
#    no antenna rules. Prints each violation and a count a block; stops on any.
antenna:
	@for c in $(DRAWN) kt_core; do \
	  [ -s build/gds/$$c.gds ] || { echo "error: build/gds/$$c.gds missing: make layout" >&2; exit 1; }; \
	done; pids=(); for c in $(DRAWN) kt_core; do \
	  KT_CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) layout/antenna.tcl > build/antenna-$$c.log 2>&1 < /dev/null & pids+=($$!); \
	done; for p in "$${pids[@]}"; do wait $$p; done; bad=0; for c in $(DRAWN) kt_core; do \
	  grep -q "^antenna: $$c checked" build/antenna-$$c.log \
	    || { echo "error: the antenna check of $$c did not run; see build/antenna-$$c.log" >&2; exit 1; }; \
	  n=$$(grep -c 'Antenna violation detected' build/antenna-$$c.log); \
	  echo "layout: antenna $$c: $$n violations (Magic antennacheck, the kit's rules; log build/antenna-$$c.log)"; \
	  if [ "$$n" -gt 0 ]; then bad=1; grep -B1 -A1 'Antenna violation detected' build/antenna-$$c.log | grep -E '^Cell:|violation|ratio' | paste - - - | sed 's/^/  /'; fi; \
	done; \
	[ $$bad -eq 0 ] || { echo "error: antenna violations in the drawn blocks (above)" >&2; exit 1; }

# -- the core's C-only extraction (signoff extract on signoff/kt_core_c.toml, which also
#    matches it with cells/kt_core.spice), and its isolation and symmetry
#    (layout/isolation.py): stops when a coupling from tank 2 or the outputs back to tank 1
#    or the inputs is over 0.5 fF, or a differential pair's wiring differs by over 3 %
ISO_AGG := tp2,tn2,outp,outn
ISO_VIC := tp1,tn1,inp,inn
ISO_PAIRS := tp1/tn1,tp2/tn2,inp/inn,xs1_gp/xs1_gn,xs2_gp/xs2_gn,xs1_a0/xs1_b0,xs1_a1/xs1_b1,xs1_a2/xs1_b2,xs2_a0/xs2_b0,xs2_a1/xs2_b1,xs2_a2/xs2_b2
extract:
	@mkdir -p build/extracted; rm -f build/extracted/kt_core.spice; \
	signoff extract signoff/kt_core_c.toml > build/layout-extract-c.log 2>&1 && [ -s build/extracted/kt_core.spice ] \
	  || { grep -E 'FAIL|fail' build/layout-extract-c.log | head -20 >&2; echo "error: signoff extract signoff/kt_core_c.toml failed; see build/layout-extract-c.log" >&2; exit 1; }
isolation:
	@[ -s build/extracted/kt_core.spice ] || { echo "error: build/extracted/kt_core.spice missing: make layout" >&2; exit 1; }
	@python3 layout/isolation.py build/extracted/kt_core.spice --aggressors $(ISO_AGG) --victims $(ISO_VIC) --pairs $(ISO_PAIRS) \
	  | sed 's/^/layout kt_core (extracted C only): /'; rc=$${PIPESTATUS[0]}; \
	  [ $$rc -eq 0 ] || { echo "error: kt_core's isolation or symmetry is out of bounds (above), or unreadable" >&2; exit 1; }

# the chain's netlist of the core (signoff/kowtune.toml, extracted = ...): its C-only
# extraction (make layout) with each transistor's parallel fingers merged
chain-netlist:
	@[ -s build/extracted/kt_core.spice ] || { echo "error: build/extracted/kt_core.spice missing: make layout first" >&2; exit 1; }
	@python3 layout/merge_fingers.py build/extracted/kt_core.spice build/extracted/kt_core.chain.spice

pex:
	@[ -s build/gds/kt_stage1.gds ] || { echo "error: build/gds/kt_stage1.gds missing: make layout first" >&2; exit 1; }
	@signoff run $(S1CONFIG) --only drc,lvs > build/layout-checks.log 2>&1; rc=$$?; \
	 grep -E '^(PASS|FAIL) +(drc|lvs) ' build/layout-checks.log | sed 's/^/pex: /'; \
	 grep -E '^ +fail ' build/layout-checks.log | head -20; \
	 n=$$(grep -cE '^PASS +(drc|lvs) ' build/layout-checks.log); \
	 [ "$$n" -eq 2 ] || { echo "error: DRC or LVS did not pass (signoff exit $$rc); see build/layout-checks.log and build/signoff/kt_stage1/report.json" >&2; exit 1; }
	@rm -f build/extracted/kt_stage1.spice
	@signoff extract $(S1CONFIG) > build/layout-extract.log 2>&1 && [ -s build/extracted/kt_stage1.spice ] \
	  || { echo "error: signoff extract failed; see build/layout-extract.log" >&2; exit 1; }
	@awk 'BEGIN { split("tp tn gp gn", N, " ") } \
	  /^C/ { if (NF != 4 || $$4 !~ /^[0-9.eE+-]+$$/) { print "error: unparsed line: " $$0 > "/dev/stderr"; bad = 1; next } \
	    for (i = 2; i <= 3; i++) { a = $$i; sub(/__.*/, "", a); o = (i == 2) ? $$3 : $$2; sub(/__.*/, "", o); \
	      if (a == o) continue; T[a] += $$4; P[a "," o] += $$4 } } \
	  END { for (k = 1; k <= 4; k++) { n = N[k]; \
	      if (!(n in T)) { print "error: no capacitance on " n " in build/extracted/kt_stage1.spice" > "/dev/stderr"; bad = 1; continue } \
	      m = (n == "tp") ? "tn" : (n == "tn") ? "tp" : (n == "gp") ? "gn" : "gp"; \
	      big = ""; bv = 0; for (k2 in P) { split(k2, Q, ","); if (Q[1] == n && Q[2] != "vss" && Q[2] != m && P[k2] > bv) { bv = P[k2]; big = Q[2] } } \
	      printf "pex (extracted R+C, signoff extract; each net'"'"'s pieces summed): %s wiring %.1f fF (to vss %.1f, to %s %.1f, largest other: %s %.1f)\n", \
	        n, T[n]*1e15, P[n ",vss"]*1e15, m, P[n "," m]*1e15, big, bv*1e15 } \
	    exit bad }' build/extracted/kt_stage1.spice

# the GDS as a file: the benches that need it (tune, corners, iip3, model, ook) draw it
# only when it is missing or older than its script or its cells, so that they simulate
# the layout that the last sign-off run judged; make layout (and make test) always draws it afresh
$(GDS) &: $(wildcard layout/*.tcl) $(wildcard cells/*.spice)
	@$(MAKE) -s layout
$(CHAIN) &: $(GDS) layout/merge_fingers.py
	@$(MAKE) -s chain-netlist

layout-png: layout
	@py=$${PYTHON_EXE:-python3}; for c in kt_core kt_stage1 kt_stage2; do \
	  $$py layout/kt_png.py build/gds/$$c.gds doc/$${c}_layout.png || exit 1; done

# -- the chain with R+C (outside CI): benches/rc.sh. The chain's ac and noise benches as
#    signoff/kowtune.toml runs them (C only, fingers merged, each its own trim search), and
#    the same benches with the whole core extracted R+C, held at the codes and iq that
#    the C-only trim chose at that corner (an R+C operating point takes minutes; the search
#    solves about 25). Prints signoff's figure lines of each run and the table
#    build/make-rc.txt (gain and noise figure, C only beside R+C, a corner a line).
#    make rc CORNERS=tt for one corner; RC_JOBS simulations at once for the C-only runs.
RC_JOBS ?= 4
.PHONY: rc
rc: $(CHAIN)
	@command -v signoff >/dev/null || { echo "error: signoff not found" >&2; exit 2; }
	@bash benches/rc.sh "$(CORNERS)" $(RC_JOBS)

# -- the Verilog-A model (model/kt_model.va): the model bench fits it to the chain with both
#    core extracted, in each mode (benches/model.py --mode: benches model, model_lp,
#    model_hl), and prints the fit and both errors, labelled model with the mode and corner.
#    normal and lp at each corner; hl at tt only (its row's corner): a CORNER without tt
#    skips hl, and says so.
.PHONY: model ook ctrl flow datasheet
model: check-inputs $(CHAIN)
	@command -v openvaf >/dev/null || { echo "error: openvaf not found" >&2; exit 2; }
	@c=$$( [ "$(CORNER)" = "all" ] && echo "$(CORNERS)" || echo "$(CORNER)" ); \
	m=$$( [ "$(MODE)" = "all" ] && echo "$(MODES)" || echo "$(MODE)" ); \
	if [ "$$m" = hl ] && ! [[ " $$c " == *" tt "* ]]; then echo "error: MODE=hl is fitted at tt only; CORNER=$(CORNER) leaves nothing to fit" >&2; exit 2; fi; \
	bad=0; mkdir -p build; : > build/make-model.log; \
	for mode in $$m; do \
	  b=$$( [ $$mode = normal ] && echo model || echo model_$$mode ); mc="$$c"; \
	  if [ $$mode = hl ]; then \
	    if [[ " $$c " == *" tt "* ]]; then mc=tt; else echo "model (hl): fitted at tt only; CORNER=$(CORNER) skips it"; continue; fi; \
	  fi; \
	  signoff sim $(CONFIG) $$b --corner $$(echo $$mc | tr ' ' ',') -j 3 --out build/make/$$b >> build/make-model.log 2>&1; \
	  for k in $$mc; do \
	    f=build/make/$$b/spec/$$b/$$k/command.log; \
	    if ! grep -qE '^gain_error_db = ' $$f 2>/dev/null; then echo "model ($$mode mode, $$k): FAILED, see $$f" >&2; bad=1; continue; fi; \
	    for g in "fit:tune1 tune2 iq1_ua iq2_ua pole1_mhz q1 pole2_mhz q2 gm1_ms gm2_ms kin k12 ab gin_ms cin_ff tau_ns son" \
	             "chain and model:chain_gain_db model_gain_db chain_t_half_ns model_t_half_ns chain_t_wake_ns model_t_wake_ns" \
	             "errors:gain_error_db band_error_db"; do \
	      line=""; for v in $${g#*:}; do x=$$(sed -nE "s/^$$v = ([-+0-9.eE]+)$$/\1/p" $$f | tail -1); \
	        [ -n "$$x" ] || { x=MISSING; bad=1; }; line="$$line $$v=$$x"; done; \
	      echo "model ($$mode mode, $$k, fitted to the chain with kt_core extracted C only), $${g%%:*}:$$line"; \
	    done; \
	  done; \
	done; \
	grep -E '^row model_gain' build/make-model.log | sed 's/^/model: /'; \
	[ $$bad -eq 0 ] || { echo "error: the model bench failed or a figure is missing; see build/make-model.log" >&2; exit 1; }

# -- the on-off keyed record on the model fitted at tt, then the level sweep, in normal mode
#    (bench ook, -70 dBm) and low-power mode (bench ook_lp, CTRL 0x05): one after the other,
#    each sweep OOK_JOBS records at a time (3 unless set); both lowest levels, each labelled
#    with its mode and the detector it assumes
ook: $(CHAIN)
	@command -v iverilog >/dev/null && command -v openvaf >/dev/null || { echo "error: iverilog or openvaf not found" >&2; exit 2; }
	@bad=0; mkdir -p build; : > build/make-ook.log; low=""; \
	for b in ook ook_lp; do \
	  mode=$$( [ $$b = ook ] && echo normal || echo lp ); \
	  KT_OOK_SWEEP=1 signoff sim $(CONFIG) $$b --corner tt --out build/make/$$b >> build/make-ook.log 2>&1; \
	  f=build/make/$$b/spec/$$b/tt/command.log; \
	  [ -f $$f ] && grep -qE '^bit_errors = ' $$f || { echo "error: the $$mode-mode record failed; see build/make-ook.log" >&2; bad=1; continue; }; \
	  grep -E '^ook: (record in|detector) ' $$f | sed "s/^ook: /ook (model, tt, $$mode mode): /"; \
	  grep -E '^(bit_errors|wake_rises|wake_at_end|lp_pin|hl_pin|level_dbm|det_noise_nv_rthz|det_noise_mv_rms|det_offset_mv|slicer_mv|tx_phase_ns|tx_tolerance_ns|noise_out_mv_rms|env_one_mv_min|env_zero_mv_max) = ' $$f | sed "s/^/ook (model, tt, $$mode mode): /"; \
	  grep -E '^ook sweep \(model, tt(, [a-z]+ mode)?\): ' $$f | sed -E "s/^ook sweep \([^)]*\): /ook sweep (model, tt, $$mode mode): /"; \
	  l=$$(grep -E '^ook sweep \(model, tt(, [a-z]+ mode)?\): (lowest level|no bit error down|bit errors already)' $$f \
	    | sed -E "s/^ook sweep \([^)]*\): /ook (model, tt, $$mode mode): /"); \
	  [ -n "$$l" ] || { echo "error: the $$mode-mode level sweep gave no result; see $$f" >&2; bad=1; continue; }; \
	  low="$$low$$l"$$'\n'; \
	done; \
	echo; echo "== the lowest levels with no bit error (model fitted at tt) =="; printf '%s' "$$low"; \
	[ $$bad -eq 0 ] || exit 1

ctrl:
	@bash benches/ctrl.sh

flow:
	@bash benches/flow.sh

# -- the datasheet (doc/datasheet.md) and its plots, from the last sign-off run (make test);
#    matplotlib goes into a venv under build/
DS_RUN ?= build/signoff/kowtune
datasheet:
	@mkdir -p build; \
	if ! build/venv-doc/bin/python -c 'import matplotlib' 2>/dev/null; then \
	  { python3 -m venv build/venv-doc && build/venv-doc/bin/pip install matplotlib; } > build/venv-doc.log 2>&1 \
	    || { echo "error: no venv with matplotlib; see build/venv-doc.log" >&2; exit 2; }; \
	fi
	@build/venv-doc/bin/python doc/datasheet_plots.py $(DS_RUN)
	@build/venv-doc/bin/python doc/make_datasheet.py $(DS_RUN)
