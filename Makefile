# Kusari-Ring: build, tests and benches.
#   make build            C++ tools and the Verilated logic for ngspice's d_cosim
#   make test             the project's own tests (tools, logic, the benches' own measurements)
#   make lock-tt          the typical-corner lock: settling run and ten transistor cycles
#   make signoff          signoff run on every configuration in signoff/ (what CI runs)
#   make sim-BENCH-CORNER one bench at one corner while designing (e.g. make sim-dco-tt)
SHELL := /bin/bash
CONFIG := signoff/kusari.toml
BENCHES := loop dco div settle tdc saff reset
CORNERS := tt ss ff
corner_tt := tt_27C_1v80
corner_ss := ss_125C_1v71
corner_ff := ff_n40C_1v89

.PHONY: build test lock-tt signoff clean tools cosim

build: tools cosim

tools:
	$(MAKE) -C tools

cosim:
	bash scripts/build_cosim.sh build/cosim

test: build
	$(MAKE) -C tools test
	$(MAKE) -C rtl test
	/usr/bin/python3 benches/loop/test_loop.py
	/usr/bin/python3 benches/settle/test_settle.py

lock-tt: build
	signoff sim $(CONFIG) settle --corner $(corner_tt)
	signoff sim $(CONFIG) loop --corner $(corner_tt)

signoff: build
	signoff run $(CONFIG)

define SIM_RULE
.PHONY: sim-$(1)-$(2)
sim-$(1)-$(2): build
	signoff sim $(CONFIG) $(1) --corner $(corner_$(2))
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call SIM_RULE,$(b),$(c)))))

clean:
	rm -rf build tools/build
