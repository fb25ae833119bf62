# kowtune: make targets. Figures are labelled schematic (the hand-written cells
# simulated), extracted or model. Only `signoff run` (make test) signs off.
#
#   make typ [TUNE1=n] [TUNE2=n] [IQ1=ua] [IQ2=ua]   whole chain, schematic, tt
#   make tune [CORNER=name]                          the codes chosen at each corner
#   make corners [CORNER=name]                       corners plus the mismatch row
#   make iip3                                        two-tone IIP3 at tt
#   make test                                        signoff run, then signoff/pending

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIG := signoff/kowtune.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
# full-scale iq (IQ_MAX), uA: the neg-gm clamp is designed for it; the benches' .param iqmax
IQ_MAX_UA := 20
TUNE1 ?= -1
TUNE2 ?= -1
IQ1 ?= -1
IQ2 ?= -1
CORNER ?= all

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

# -- typical corner, schematic, straight through ngspice (the override codes and iq go in as .params)
typ: check-inputs
	@command -v ngspice >/dev/null || { echo "error: ngspice not found" >&2; exit 2; }
	@mkdir -p build/typ
	@iq1=$$( [ "$(IQ1)" = "-1" ] && echo -1 || echo "$(IQ1)e-6" ); \
	 iq2=$$( [ "$(IQ2)" = "-1" ] && echo -1 || echo "$(IQ2)e-6" ); \
	 sed -e 's#^\.include \.\./cells/kowtune.spice#.include $(CURDIR)/cells/kowtune.spice#' \
	     -e "s#^\.param tune1_fix=-1 tune2_fix=-1 iq1_fix=-1 iq2_fix=-1#.param tune1_fix=$(TUNE1) tune2_fix=$(TUNE2) iq1_fix=$$iq1 iq2_fix=$$iq2#" \
	     benches/fixture.inc > build/typ/fixture.inc; \
	 grep -q "tune1_fix=$(TUNE1) tune2_fix=$(TUNE2) iq1_fix=$$iq1 iq2_fix=$$iq2" build/typ/fixture.inc || { echo "error: the fixture's override line was not found" >&2; exit 2; }; \
	 for b in ac noise wake; do \
	  { echo "* make typ: $$b at tt (tt, 1.8 V, 27 C), schematic"; \
	    echo ".lib $(LIB) tt"; echo ".temp 27"; echo ".param vdd=1.8"; \
	    sed -e '1d' -e 's#^\.include fixture.inc#.include $(CURDIR)/build/typ/fixture.inc#' benches/$$b.sp; } > build/typ/$$b.sp; \
	  ngspice -b build/typ/$$b.sp > build/typ/$$b.log 2>&1 || { echo "error: $$b failed, see build/typ/$$b.log" >&2; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' build/typ/$$b.log | grep -v '^tn_' | sed "s/^/$$b (schematic, tt): /"; \
	done

# -- the codes and iq that each corner's trim search chooses (schematic)
tune: check-inputs
	@c=$$( [ "$(CORNER)" = "all" ] && echo "$(CORNERS)" || echo "$(CORNER)" ); \
	signoff sim $(CONFIG) ac --corner $$(echo $$c | tr ' ' ',') --schematic --out build/make/tune > build/make-tune.log 2>&1; \
	sed -nE 's/^ac ([a-z_]+): (tune1=[0-9]+, tune2=[0-9]+, iq1_ua=[0-9.]+, iq2_ua=[0-9.]+, tune_ac_runs=[0-9]+).*/\1 (schematic): \2/p' \
	  build/make-tune.log > build/make-tune.txt; cat build/make-tune.txt; \
	[ $$(wc -l < build/make-tune.txt) -eq $$(echo $$c | wc -w) ] || { echo "error: the search failed at some corner; see build/make-tune.log" >&2; exit 1; }

# -- every corner: gain, passband, noise figure, wake-up time (schematic), then the mismatch row
corners: check-inputs
	@c=$$( [ "$(CORNER)" = "all" ] && echo "$(CORNERS)" || echo "$(CORNER)" ); \
	signoff sim $(CONFIG) ac noise wake --corner $$(echo $$c | tr ' ' ',') --schematic --samples 0 \
	  --out build/make/corners > build/make-corners.log 2>&1; \
	f=build/make/corners/spec/values.csv; [ -f $$f ] || { echo "error: no figures; see build/make-corners.log" >&2; exit 1; }; \
	bad=0; for k in $$c; do \
	  line="$$k (schematic):"; \
	  for r in gain_900:dB passband:dB noise_figure:dB wakeup:ns; do \
	    v=$$(awk -F, -v r="$${r%%:*}" -v k="$$k" '$$1==r && $$2==k {print $$3}' $$f); \
	    [ -n "$$v" ] || { v=FAILED; bad=1; }; \
	    line="$$line $${r%%:*} $$v $${r#*:},"; \
	  done; echo "$${line%,}"; \
	done; \
	signoff sim $(CONFIG) osc --corner $$(echo $$c | tr ' ' ',') --schematic --out build/make/mismatch > build/make-mismatch.log 2>&1; \
	grep -E '^row no_oscillation' build/make-mismatch.log | sed 's/^/mismatch (schematic): /'; \
	grep -qE '^row no_oscillation_mismatch, met' build/make-mismatch.log || bad=1; \
	[ $$bad -eq 0 ] || { echo "error: a figure is missing or the mismatch row is not met; see build/make-*.log" >&2; exit 1; }

iip3:
	@signoff sim $(CONFIG) iip3 --corner tt --schematic --out build/make/iip3 2>&1 | head -2

# -- the bad inputs above must each stop make with an error before anything runs
test-inputs:
	@for a in "TUNE1=8" "TUNE2=-3" "TUNE1=x" "IQ1=21" "IQ2=abc" "CORNER=nokit"; do \
	  if $(MAKE) -s check-inputs $$a >/dev/null 2>&1; then echo "test-inputs: $$a was accepted" >&2; exit 1; fi; \
	done; \
	$(MAKE) -s check-inputs TUNE1=3 TUNE2=5 IQ1=12.5 CORNER=ss_hot || { echo "test-inputs: good input refused" >&2; exit 1; }; \
	echo "test-inputs: 6 bad inputs refused, 1 good input accepted"

test: test-inputs
	@mkdir -p build; set -o pipefail; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; rc=$$?; \
	echo; echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	v=$$(tail -n 1 build/signoff-run.log); \
	case "$$v" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make test: verdict is not PASS or OPEN: $$v" >&2; exit 1;; esac
