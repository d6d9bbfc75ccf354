# Kusari-Ring: build, tests and benches.
#   make build            C++ tools, the Verilated logic for ngspice's d_cosim, the loop model, the GDS of ring_active
#   make -j8 test         the project's own tests (tools, logic, model, the benches' own measurements)
#   make logic-timing     the logic synthesised and timed at the slowest and fastest hd libraries
#   make lock-tt          the typical-corner lock (settling run, ten transistor cycles) and its verdict
#   make signoff          signoff run on every configuration in signoff/ (what CI runs)
#   make crossings        each block's shortest bench at the crossings (outside CI)
#   make sim-BENCH-CORNER one bench at one corner while designing (e.g. make sim-dco-tt)
#   make ring-noise-CORNER, sampler-noise-CORNER   the model bench's noise pieces alone at one corner
#   make isf-full         the full impulse-sensitivity run at every corner (outside CI)
#   make flow             the logic through the kit's stock OpenROAD flow alone (the flow bench)
#   make flow-route       the routed logic alone, built once for the same inputs (flow/route.sh)
SHELL := /bin/bash
CONFIG := signoff/kusari.toml
BENCHES := loop model logic dco div settle tdc saff reset dco_tdc startup taps
CORNERS := tt ss ff
corner_tt := tt_27C_1v80
corner_ss := ss_125C_1v71
corner_ff := ff_n40C_1v89

.PHONY: build test lock-tt signoff crossings clean tools cosim model logic-timing

build: tools cosim model layout netlist

tools:
	$(MAKE) -C tools

cosim:
	bash scripts/build_cosim.sh build/cosim

model:
	$(MAKE) -C model

logic-timing:
	$(MAKE) -C rtl logic-timing

PYTHON_EXE ?= /opt/eda/bin/python
.PHONY: layout
layout: build/layout/ring_active.gds

build/layout/ring_active.gds: layout/ring_active.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ring_active.py $@

# The simulated netlist: Magic's extraction, matched to the schematic by signoff extract, with
# the parallel MOS and MIM devices of each bank bit merged as LVS merges them, the poly resistors
# written out one by one (ngspice ignores m on the xhigh_po resistor), every wiring capacitor kept.
RING_SCHEMATIC := circuits/ring_active.sp circuits/ring_section.sp circuits/ring_section_track.sp circuits/bank_cell.sp
.PHONY: netlist
netlist: build/netlist/ring_active.spice

build/netlist/ring_active.spice: build/layout/ring_active.gds $(RING_SCHEMATIC) layout/magic.toml layout/merge_parallel.py
	mkdir -p build/netlist
	signoff extract layout/magic.toml ring_active --to build/magic
	python3 layout/merge_parallel.py build/magic/ring_active.spice $@

# The logic's suites (the longest, parallel within under make -j) run beside the others. Every
# suite runs even after a failure, its log is printed in order at the end, and the target fails
# if any suite failed or left no status.
test: build
	@rm -rf build/test && mkdir -p build/test
	+@run() { \
	    name=$$1; shift; start=$$SECONDS; \
	    "$$@" > build/test/$$name.log 2>&1; echo "$$? $$((SECONDS - start))" > build/test/$$name.status; \
	}; \
	run rtl $(MAKE) --no-print-directory -C rtl test & \
	run tools $(MAKE) --no-print-directory -C tools test; \
	run model $(MAKE) --no-print-directory -C model test; \
	run fit /usr/bin/python3 benches/model/test_fit.py; \
	run loop /usr/bin/python3 benches/loop/test_loop.py; \
	run settle /usr/bin/python3 benches/settle/test_settle.py; \
	run dco_tdc /usr/bin/python3 benches/dco_tdc/test_dco_tdc.py; \
	run dco_track /usr/bin/python3 benches/test_dco_track.py; \
	run startup /usr/bin/python3 benches/startup/test_measure.py; \
	run taps /usr/bin/python3 benches/taps/test_taps.py; \
	run merge /usr/bin/python3 layout/test_merge_parallel.py; \
	run sampler /usr/bin/python3 benches/noise/test_sampler_noise.py; \
	run ring_noise /usr/bin/python3 benches/noise/test_ring_noise.py; \
	run flow /usr/bin/python3 flow/test_figures.py; \
	wait; \
	suites="tools rtl model fit loop settle dco_tdc dco_track startup taps merge sampler ring_noise flow"; failed=""; \
	for s in $$suites; do echo "== $$s"; cat build/test/$$s.log; done; \
	echo "== results"; \
	for s in $$suites; do \
	    status=missing; seconds=-; read -r status seconds 2>/dev/null < build/test/$$s.status; \
	    if [ "$$status" = 0 ]; then result=passed; else result=FAILED; failed="$$failed $$s"; fi; \
	    printf '%-9s %-7s %5s s\n' "$$s" "$$result" "$$seconds"; \
	done; \
	if [ -n "$$failed" ]; then echo "test: failed:$$failed"; exit 1; fi; \
	echo "test: every suite passed"

# The two benches also print rows that other benches complete (the model's agreement), so
# signoff sim exits non-zero; the verdict is taken from its own lines for the two lock rows.
LOCK_OUT ?= build/lock-tt
lock-tt: build
	@rm -f $(LOCK_OUT).log
	signoff sim $(CONFIG) settle loop --corner $(corner_tt) -j 2 --out $(LOCK_OUT) 2>&1 | tee $(LOCK_OUT).log
	@if [ "$$(grep -cE '^row (lock_tt|settle_tt), met( |:)' $(LOCK_OUT).log)" = 2 ]; then \
	  echo "lock-tt: LOCK SHOWN at $(corner_tt) (signoff: rows lock_tt and settle_tt met)"; \
	else \
	  echo "lock-tt: LOCK NOT SHOWN at $(corner_tt) (signoff: rows lock_tt and settle_tt not both met; see $(LOCK_OUT).log)"; \
	  exit 1; \
	fi

signoff: build
	for config in signoff/kusari.toml signoff/ring_active.toml; do signoff run $$config || exit 1; done

# crossings of process, supply and temperature: each block's shortest bench, run once outside
# CI; the figures and failures are recorded in notes/crossings.md
CROSSINGS := ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rclow,ff_n40C_1v89_rchigh
CROSSING_BENCHES := dco saff tdc div
CROSSING_JOBS ?= $(shell nproc)
crossings: build
	set -o pipefail; signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings 2>&1 | tee build/crossings.log

define SIM_RULE
.PHONY: sim-$(1)-$(2)
sim-$(1)-$(2): build
	signoff sim $(CONFIG) $(1) --corner $(corner_$(2))
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call SIM_RULE,$(b),$(c)))))

# ---- noise pieces of the model bench ----------------------------------------------------
# The model bench runs them beside its fit; these targets run one alone at one corner.
NOISE_CONFIG := benches/noise.toml
define NOISE_RULE
.PHONY: ring-noise-$(1) sampler-noise-$(1)
ring-noise-$(1): build
	signoff sim $(NOISE_CONFIG) ring_noise --corner $(corner_$(1)) --out build/noise/ring-$(1)
sampler-noise-$(1): build
	signoff sim $(NOISE_CONFIG) sampler_noise --corner $(corner_$(1)) --out build/noise/sampler-$(1)
endef
$(foreach c,$(CORNERS),$(eval $(call NOISE_RULE,$(c))))

# The full form of the ring's impulse sensitivity (outside CI), one corner at a time because each
# corner runs three ngspice processes; its figures are recorded in
# notes/noise.md beside the short form's.
.PHONY: isf-full
isf-full: build
	mkdir -p build/noise; set -o pipefail; signoff sim $(NOISE_CONFIG) isf_full --corner $(corner_tt),$(corner_ss),$(corner_ff) -j 1 --out build/noise/isf-full 2>&1 | tee build/noise/isf-full.log

.PHONY: flow flow-route
flow:
	signoff sim $(CONFIG) flow --out build/flow-only

# NUM_CORES sets the route's threads (default: every core).
flow-route:
	bash flow/route.sh build/flow/route

clean:
	rm -rf build tools/build
