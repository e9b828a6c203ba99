# EBERING build

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := ref_buffer bias dco tap_buffer tdc counter
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

LOOP_RUN := build/loop/spec/whole_lock/typ

.PHONY: all deps pdk netlists test test-python test-rtl lint-rtl loop dco tdc logic model-params signoff clean

all: netlists

netlists: $(NETLISTS)

# Stop early, with the reason, when the kit is not where the flow expects it
pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds $(PDK)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "$(PDK_ROOT)/$(PDK) does not exist: PDK_ROOT must name the folder that holds $(PDK)" >&2; exit 1; }

# Netlist one leaf with its private children; xschem writes the top as a comment, so uncomment it
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | pdk
	@mkdir -p build/netlist build/xschem "$(HOME)/.xschem"
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
		--tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $*.sch
	@if grep -q 'IS MISSING' build/xschem/$*.spice; then grep 'IS MISSING' build/xschem/$*.spice; exit 1; fi
	@sed -e '/^\*\*\.subckt /{s/^\*\*//;s/,/ /g}' -e '/^\*+ /{s/^\*//;s/,/ /g}' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.spice > $@

# Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy control matplotlib pytest

test: deps netlists test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

lint-rtl:
	verilator --lint-only -Wall --top-module ebering_ctrl rtl/*.sv

# Whole lock on transistors at the typical corner, then its plot (benches/whole_lock.toml).
# signoff keeps the bench's output in its log until the end, so the log is followed here.
# PLOT=doc/lock_transient.png replaces the committed plot.
PLOT ?= build/lock_transient.png
loop: deps netlists
	@rm -rf build/loop
	@signoff sim benches/whole_lock.toml whole_lock --corner typ --out build/loop > build/loop_signoff.log 2>&1 & pid=$$!; \
	while [ ! -f $(LOOP_RUN)/command.log ] && kill -0 $$pid 2>/dev/null; do sleep 2; done; \
	tail --pid=$$pid -n +1 -f $(LOOP_RUN)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; echo "signoff:"; tail -n 5 build/loop_signoff.log; \
	grep -qx 'locked = 1' $(LOOP_RUN)/command.log || { echo "make loop: no lock" >&2; exit 1; }; exit $$status
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) $(PLOT)

dco: netlists
	signoff sim signoff/ebering.toml dco --corner typ

# TDC on the real ring at the typical corner, without the mismatch samples
tdc: deps netlists
	signoff sim signoff/ebering.toml tdc --corner typ --samples 0

# Bench decks by hand, at one corner of the limits file
# The kit's .spiceinit reads $PDK, which may name another kit on this machine, so the
# copy beside each deck has the kit's path filled in.
.PHONY: deck
BENCH ?= dco
CORNER ?= typ
# Take TEMP from the command line only, because some shells export it as a folder
TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP))
LIMITS := signoff/ebering.limits.toml
KIT_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
STDCELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
DECK_BENCHES := dco startup
SCRIPT_BENCHES := tdc loop
CELLS_dco := bias dco tap_buffer
CELLS_startup := bias dco tap_buffer
CELLS_tdc := ref_buffer bias dco tap_buffer tdc
CELLS_loop := $(LEAVES)
DECK_DIR := build/deck/$(BENCH)_$(CORNER)$(TEMP:%=_%)

# Print a corner as process, resistor, capacitor and HBT corners, temperature and supply
READ_CORNER := $(PYTHON) -c 'import sys, tomllib; \
	corners = {c["name"]: c for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]}; \
	c = corners.get(sys.argv[2]) or sys.exit("CORNER=" + sys.argv[2] + ": expected " + " or ".join(corners)); \
	print(c["process"], *(c.get(k, "typ") for k in ("res", "cap", "hbt")), c["temp"], c["vdd"])' $(LIMITS)

# Write header.sp, netlist.sp and .spiceinit into folder $(1) for bench $(2) at corner $(3),
# and for a deck bench also run.sp; temperature $(4) replaces the corner's when given
define write-deck
	@test -n "$(CELLS_$(2))" || { echo "BENCH=$(2): expected one of $(DECK_BENCHES) $(SCRIPT_BENCHES)" >&2; exit 1; }
	@fields=$$($(READ_CORNER) $(3)) || exit 1; set -- $$fields; \
	mos=$$1; res=$$2; cap=$$3; hbt=$$4; temp=$(if $(4),$(4),$$5); vdd=$$6; \
	mkdir -p $(1); \
	{ echo "* $(3) corner: $$mos, $$vdd V, $$temp C, resistors $$res, capacitors $$cap"; \
	  echo ".lib $(KIT_MODELS)/cornerMOSlv.lib mos_$$mos"; \
	  echo ".lib $(KIT_MODELS)/cornerMOShv.lib mos_$$mos"; \
	  echo ".lib $(KIT_MODELS)/cornerHBT.lib hbt_$$hbt"; \
	  echo ".lib $(KIT_MODELS)/cornerRES.lib res_$$res"; \
	  echo ".lib $(KIT_MODELS)/cornerCAP.lib cap_$$cap"; \
	  echo ".lib $(KIT_MODELS)/cornerDIO.lib dio_$$mos"; \
	  echo ".temp $$temp"; \
	  echo ".param vdd=$$vdd"; } > $(1)/header.sp; \
	echo "$(1): $(3) corner, $$mos, $$vdd V, $$temp C"
	@sed '/^\.end$$/d' $(CELLS_$(2):%=build/netlist/%.spice) > $(1)/netlist.sp
	@sed 's|\$$PDK_ROOT/\$$PDK|$(PDK_ROOT)/$(PDK)|g' $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit > $(1)/.spiceinit
	@if [ -f benches/$(2).sp ]; then \
	  { head -n 1 benches/$(2).sp; cat $(1)/header.sp $(1)/netlist.sp; \
	    echo ".include $(STDCELL_SPICE)"; tail -n +2 benches/$(2).sp; } > $(1)/run.sp; \
	fi
endef

# A deck bench is written for ngspice -b; a script bench is written and run, with the
# variables that signoff would give it
deck: netlists $(if $(filter $(SCRIPT_BENCHES),$(BENCH)),deps)
	$(call write-deck,$(DECK_DIR),$(BENCH),$(CORNER),$(TEMP))
	@if [ -f $(DECK_DIR)/run.sp ]; then \
	  echo "run it with: cd $(DECK_DIR) && ngspice -b run.sp"; \
	else \
	  set -- $$($(READ_CORNER) $(CORNER)); \
	  echo "$(BENCH) bench at $(CORNER) in $(DECK_DIR)"; \
	  SIGNOFF_HEADER=$(CURDIR)/$(DECK_DIR)/header.sp SIGNOFF_NETLIST=$(CURDIR)/$(DECK_DIR)/netlist.sp \
	  SIGNOFF_DIR=$(CURDIR)/$(DECK_DIR) SIGNOFF_CORNER=$(CORNER) SIGNOFF_PROCESS=$$1 \
	  SIGNOFF_TEMP=$(if $(TEMP),$(TEMP),$$5) SIGNOFF_VDD=$$6 $(PYTHON) benches/$(BENCH).py; \
	fi

# The logic around the real-number models at the typical table, and the reset test
logic: deps
	signoff sim signoff/ebering.toml logic --corner typ

# The typical corner's model parameters, from the tuning sweeps at -40, 27 and 125 C
# (make dco-sweep DCO_TEMP=...) and the log of a tdc bench run (make tdc, its command.log
# copied to build/tdc_typ, since the next run empties its folder). The kick and settling
# figures are the dco bench's worst at typical in the clean-clone CI run (README).
MODEL_TDC_LOG ?= build/tdc_typ/command.log
model-params: deps
	$(PYTHON) benches/model_params.py tests/cases/model_typ.txt \
		--sweep build/dco_sweep_typ_-40 build/dco_sweep_typ_27 build/dco_sweep_typ_125 \
		--tdc-log $(MODEL_TDC_LOG) --glitch-track-mui 1.97 --glitch-acq-mui 20.3 --settle-ns 11.6 \
		--source "dco bench kicks and settling at typical, worst of -40 and 125 C, from the README"

# Tuning curves over every acquisition code at both tracking ends, at one sign-off corner
# (DCO_CORNER=typ, slow or fast), from the dco deck written as above; the plot goes to
# doc/tuning_CORNER.png. DCO_TEMP replaces the corner's temperature, and such a run keeps
# its plot in its own folder.
.PHONY: dco-sweep
DCO_CORNER ?= typ
DCO_TEMP ?=
DCO_SWEEP := build/dco_sweep_$(DCO_CORNER)$(DCO_TEMP:%=_%)
dco-sweep: deps netlists
	$(call write-deck,$(DCO_SWEEP),dco,$(DCO_CORNER),$(DCO_TEMP))
	@echo "dco sweep at $(DCO_CORNER)$(DCO_TEMP:%=, % C): 128 windows, several minutes of CPU"
	cd $(DCO_SWEEP) && ngspice -b -D dco_sweep=1 run.sp > run.log 2>&1
	$(PYTHON) benches/dco_post.py --sweep $(DCO_SWEEP)
	$(if $(DCO_TEMP),,cp $(DCO_SWEEP)/tuning.png doc/tuning_$(DCO_CORNER).png)

# Crossing corners outside CI, each bench at its worst temperature (doc/crossings.rst)
# Mismatch samples belong to the typical corner, so --samples 0 leaves them out. Every
# run goes ahead when another fails, and the target fails at the end if any did.
.PHONY: crossings
CROSSINGS := signoff sim benches/crossings.toml
CROSSING_OPTIONS := -j 2 --samples 0
CROSSING_RUNS := "slow_cold -40 dco startup loop" "fast_hot_low 125 dco startup loop" \
	"slow_bcs 125 dco" "slow_bcs -40 startup loop" "fast_wcs -40 dco startup" "fast_wcs 125 loop"
crossings: deps netlists
	@failed=""; \
	for run in $(CROSSING_RUNS); do \
	  set -- $$run; corner=$$1; temp=$$2; shift 2; \
	  echo "crossing $$corner at $$temp C: $$*"; \
	  $(CROSSINGS) $$* $(CROSSING_OPTIONS) --corner $$corner --at temp=$$temp \
	    --out build/crossings/$${corner}_$$temp || failed="$$failed $${corner}_$$temp"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a failed run:$$failed"; exit 1; fi

# Synthesis onto sg13g2_stdcell and static timing at the slow Liberty corner
# (1.08 V, 125 C), with the figures in build/sta/figures.txt and the worst paths beside them
.PHONY: sta
STA_DIR := build/sta
STA_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
sta: | pdk
	@rm -rf $(STA_DIR) && mkdir -p $(STA_DIR)
	@echo "synthesis of ebering_ctrl on sg13g2_stdcell"
	@STA_LIBERTY=$(STA_LIBERTY) STA_OUT=$(STA_DIR) yosys -q -l $(STA_DIR)/synth.log -c synth/ebering_ctrl_synth.tcl
	@echo "timing at the slow corner"
	@STA_LIBERTY=$(STA_LIBERTY) STA_OUT=$(STA_DIR) sta -no_init -no_splash -exit synth/ebering_ctrl_sta.tcl \
		> $(STA_DIR)/figures.txt || { cat $(STA_DIR)/figures.txt; exit 1; }
	@cat $(STA_DIR)/figures.txt

signoff: netlists
	signoff run signoff/ebering.toml

clean:
	rm -rf build
