# EBERING build

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := ref_buffer bias dco tap_buffer tdc counter
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

LOOP_RUN := build/loop/spec/whole_lock/typ

.PHONY: all deps pdk netlists test test-python test-rtl lint-rtl loop dco tdc signoff clean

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

# Tuning curves over every acquisition code at both tracking ends, at one sign-off corner
# (DCO_CORNER=typ, slow or fast), from the dco deck run by hand with the kit's own start-up
# file; the plot goes to doc/tuning_CORNER.png
.PHONY: dco-sweep
DCO_CORNER ?= typ
CORNER_typ := tt typ 27 1.2
CORNER_slow := ss wcs 125 1.14
CORNER_fast := ff bcs -40 1.26
DCO_SWEEP := build/dco_sweep_$(DCO_CORNER)
KIT_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
dco-sweep: deps netlists
	@test -n "$(CORNER_$(DCO_CORNER))" || { echo "DCO_CORNER=$(DCO_CORNER): expected typ, slow or fast" >&2; exit 1; }
	@mkdir -p $(DCO_SWEEP)
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(DCO_SWEEP)/
	@set -- $(CORNER_$(DCO_CORNER)); mos=$$1; passive=$$2; temp=$$3; vdd=$$4; \
	{ echo "* dco sweep at $(DCO_CORNER), $$vdd V, $$temp C"; \
	  for part in "MOSlv mos_$$mos" "MOShv mos_$$mos" "RES res_$$passive" "CAP cap_$$passive" "HBT hbt_$$passive" "DIO dio_$$mos"; do \
	    set -- $$part; echo ".lib $(KIT_MODELS)/corner$$1.lib $$2"; done; \
	  echo ".temp $$temp"; echo ".param vdd=$$vdd"; \
	  sed '/^\.end$$/d' build/netlist/bias.spice build/netlist/dco.spice build/netlist/tap_buffer.spice; \
	  echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  tail -n +2 benches/dco.sp; } > $(DCO_SWEEP)/run.sp
	@echo "dco sweep at $(DCO_CORNER): 128 windows, several minutes of CPU"
	cd $(DCO_SWEEP) && ngspice -b -D dco_sweep=1 run.sp > run.log 2>&1
	$(PYTHON) benches/dco_post.py --sweep $(DCO_SWEEP)
	cp $(DCO_SWEEP)/tuning.png doc/tuning_$(DCO_CORNER).png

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

signoff: netlists
	signoff run signoff/ebering.toml

clean:
	rm -rf build
