# Laidra output pad cell: make targets
#   make typ        the whole cell at typical: codes, drive, both zaps, ramp, idle, held, func
#   make zap MODE=PS|ND CODE=2|4|8|12|24 CORNER=tt|ss|ff TEMP=0|27|70
#                   one stress case at one of the five locked corners
#   make drive CODE=2|4|8|12|24   sink and source current for one setting (tt)
#   make layout     the drawn NMOS core (build/gds) and its PNG; make extract: DRC, LVS, extraction
#   make mc         the fixed-seed mismatch run: 30 samples of zap_ps and zap_nd at tt
#   make tables     device tables at every corner (build/tables)
#   make sizes      first-cut sizes from the tables, and the model-bin check of every transistor
#   make cases      both zaps with A = OE = 1 and with A = 0, OE = 1 (DR-5)
#   make test       pytest, then `signoff run` on every configuration in signoff/, then the
#                   pending list
# Every simulation goes through `signoff sim`, one thread an ngspice run, results under build/;
# the drawn core's GDS is made first wherever a run uses it.

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/laidra.toml
J ?= 8
OUT := build
GDS := $(OUT)/gds/laidra_ncore.gds

MODE ?= PS
CODE ?= 2
CORNER ?= tt
TEMP ?= 27

CODES := 2 4 8 12 24
# the five locked corners as process and temperature
CORNER_tt_27 := tt
CORNER_ss_0 := ss_cold
CORNER_ss_70 := ss_hot
CORNER_ff_0 := ff_cold
CORNER_ff_70 := ff_hot
LOCKED := $(CORNER_$(CORNER)_$(TEMP))

# a bad argument stops make with one line naming the allowed values
ifneq ($(filter zap drive,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CODE),$(CODES)),)
    $(error CODE=$(CODE): allowed values are 2, 4, 8, 12, 24)
  endif
endif
ifneq ($(filter zap,$(MAKECMDGOALS)),)
  ifeq ($(filter $(MODE),PS ND),)
    $(error MODE=$(MODE): allowed values are PS, ND)
  endif
  ifeq ($(filter $(CORNER),tt ss ff),)
    $(error CORNER=$(CORNER): allowed values are tt, ss, ff)
  endif
  ifeq ($(filter $(TEMP),0 27 70),)
    $(error TEMP=$(TEMP): allowed values are 0, 27, 70)
  endif
  ifeq ($(LOCKED),)
    $(error CORNER=$(CORNER) TEMP=$(TEMP): allowed pairs are tt 27, ss 0, ss 70, ff 0, ff 70)
  endif
endif

.PHONY: typ zap drive tables sizes cases test clean

typ: $(GDS)
	$(PYTHON) -m laidra.tables --corner tt $(OUT)/tables
	signoff sim $(CONFIG) codes drive zap_ps zap_nd ramp idle held func --corner tt -j $(J) --out $(OUT)/typ

zap: $(GDS)
	signoff sim $(CONFIG) zap_$(shell echo $(MODE) | tr A-Z a-z) --corner $(LOCKED) --at code=$(CODE) --samples 0 -j 1 \
	  --out $(OUT)/zap/$(MODE)_$(CODE)_$(LOCKED)

drive: $(GDS)
	signoff sim $(CONFIG) drive --corner tt --at code=$(CODE) --samples 0 -j 1 --out $(OUT)/drive/$(CODE)

tables:
	$(PYTHON) -m laidra.tables $(OUT)/tables

sizes:
	@test -f $(OUT)/tables/tt.drive.csv || $(PYTHON) -m laidra.tables $(OUT)/tables
	$(PYTHON) -m laidra.sizing $(OUT)/tables

cases: $(GDS)
	@for c in "ain=1 oein=1" "ain=0 oein=1"; do \
	  for b in zap_ps zap_nd; do \
	    at=$$(for x in $$c; do printf -- '--at %s ' $$x; done); d=$(OUT)/cases/$$b-$$(echo $$c | tr ' =' '_-'); \
	    signoff sim $(CONFIG) $$b --corner tt $$at --samples 0 -j 1 --out $$d || exit 1; \
	  done; \
	done

test: $(GDS)
	$(PYTHON) -m pytest -q tests
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "signoff run $$c"; signoff run -j $(J) $$c; \
	done
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf $(OUT)

# make mc: the fixed-seed mismatch run, 30 samples (seeds 1 to 30) of zap_ps and zap_nd at tt, on
# whatever netlists signoff/laidra.toml configures (sim.txt names the blocks run from schematic);
# laidra.mc summarises spec/values.csv into summary.txt
.PHONY: mc
mc: $(GDS)
	mkdir -p $(OUT); set -o pipefail; signoff sim $(CONFIG) zap_ps zap_nd --corner tt --samples 30 -j $(J) --out $(OUT)/mc \
	  | tee $(OUT)/mc.sim.txt
	mv $(OUT)/mc.sim.txt $(OUT)/mc/sim.txt
	$(PYTHON) -m laidra.mc $(OUT)/mc/spec/values.csv --samples 30 ps_ton_mc ps_share_mc nd_ton_mc \
	  > $(OUT)/mc/summary.txt
	@cat $(OUT)/mc/summary.txt

# make layout: the NMOS core drawn by layout/laidra_ncore.py (build/gds, never committed) and its PNG
# make extract: DRC (KLayout deck and Magic), LVS and C-only extraction of it through signoff;
#               `signoff run signoff/laidra_ncore.toml` adds core_ton on the extracted core
.PHONY: layout extract
layout:
	$(PYTHON) layout/laidra_ncore.py $(GDS) doc/laidra_ncore.png

# the GDS alone, for every run that simulates the extracted core
$(GDS): layout/laidra_ncore.py
	$(PYTHON) layout/laidra_ncore.py $@ -

extract:
	signoff run signoff/laidra_ncore.toml --only drc,lvs,pex -j 1
