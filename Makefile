# Kusari-Ring: build, tests and benches.
#   make build            C++ tools, the Verilated logic for ngspice's d_cosim, the loop model
#   make test             the project's own tests (tools, logic, model, the benches' own measurements)
#   make logic-timing     the logic synthesised and timed at the slowest and fastest hd libraries
#   make lock-tt          the typical-corner lock (settling run, ten transistor cycles) and its verdict
#   make signoff          signoff run on every configuration in signoff/ (what CI runs)
#   make crossings        each block's shortest bench at the crossings (outside CI)
#   make sim-BENCH-CORNER one bench at one corner while designing (e.g. make sim-dco-tt)
SHELL := /bin/bash
CONFIG := signoff/kusari.toml
BENCHES := loop model logic dco div settle tdc saff reset dco_tdc startup
CORNERS := tt ss ff
corner_tt := tt_27C_1v80
corner_ss := ss_125C_1v71
corner_ff := ff_n40C_1v89

.PHONY: build test lock-tt signoff crossings clean tools cosim model logic-timing

build: tools cosim model

tools:
	$(MAKE) -C tools

cosim:
	bash scripts/build_cosim.sh build/cosim

model:
	$(MAKE) -C model

logic-timing:
	$(MAKE) -C rtl logic-timing

test: build
	$(MAKE) -C tools test
	$(MAKE) -C rtl test
	$(MAKE) -C model test
	/usr/bin/python3 benches/model/test_fit.py
	/usr/bin/python3 benches/loop/test_loop.py
	/usr/bin/python3 benches/settle/test_settle.py
	/usr/bin/python3 benches/dco_tdc/test_dco_tdc.py
	/usr/bin/python3 benches/startup/test_measure.py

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
	signoff run $(CONFIG)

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

clean:
	rm -rf build tools/build
