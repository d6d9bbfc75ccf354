# ----------------------------------------------------------------------------
# Makefile   Loop model around the Verilated logic, and its tests
# ----------------------------------------------------------------------------

# ---- paths and sources -----------------------------------------------------

# Build products go to BUILD, outside the committed tree. RTL_DIR can name another copy of
# the logic (a patched one, for the planted fault).
ROOT      := $(abspath $(CURDIR)/..)
BUILD     ?= $(ROOT)/build/model
RTL_DIR   ?= $(ROOT)/rtl
CASES     := $(ROOT)/tests/cases/model

# the logic's source list, in order, from the logic's own Makefile
LOGIC     := $(shell MAKEFLAGS= $(MAKE) -s --no-print-directory -C $(RTL_DIR) \
                 --eval='kr-print-logic: ; @echo $$(LOGIC)' kr-print-logic)
LOGIC_SV  := $(addprefix $(RTL_DIR)/,$(addsuffix .sv,$(LOGIC)))

CORE      := fit_file dco measure noise
LOOP      := loop figures cases
TESTS     := test_fit test_measure test_loop test_noise

# ---- tools -----------------------------------------------------------------

CXX       ?= g++
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra
VERILATOR := verilator
VL_ROOT   := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VL_FLAGS  := --cc --build -j 2 -O3 --top-module kusari_logic -Wno-fatal -CFLAGS -O2
VL_DIR    := $(BUILD)/logic
VL_LIBS   := $(VL_DIR)/Vkusari_logic__ALL.a $(VL_DIR)/libverilated.a
VL_INC    := -isystem $(VL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd

CORE_OBJ  := $(addprefix $(BUILD)/,$(addsuffix .o,$(CORE)))
LOOP_OBJ  := $(addprefix $(BUILD)/,$(addsuffix .o,$(LOOP)))

# ---- targets ---------------------------------------------------------------

.PHONY: all test clean

all: $(BUILD)/kr_model

$(BUILD):
	mkdir -p $@

$(VL_LIBS) &: $(LOGIC_SV) $(RTL_DIR)/Makefile | $(BUILD)
	@test -n "$(LOGIC)" || { echo "no LOGIC list in $(RTL_DIR)/Makefile"; exit 1; }
	@echo "verilating $(LOGIC) into $(VL_DIR)"
	@$(VERILATOR) $(VL_FLAGS) -Mdir $(VL_DIR) $(LOGIC_SV) > $(BUILD)/verilate.log 2>&1 \
	    || { cat $(BUILD)/verilate.log; exit 1; }

$(CORE_OBJ): $(BUILD)/%.o: src/%.cpp $(wildcard src/*.hpp) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(LOOP_OBJ): $(BUILD)/%.o: src/%.cpp $(wildcard src/*.hpp) $(VL_LIBS)
	$(CXX) $(CXXFLAGS) $(VL_INC) -c -o $@ $<

$(BUILD)/kr_model: src/kr_model.cpp $(CORE_OBJ) $(LOOP_OBJ) $(VL_LIBS)
	$(CXX) $(CXXFLAGS) $(VL_INC) -o $@ $< $(CORE_OBJ) $(LOOP_OBJ) $(VL_LIBS) -pthread

$(BUILD)/test_fit $(BUILD)/test_measure: $(BUILD)/%: tests/%.cpp $(CORE_OBJ)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $< $(CORE_OBJ)

$(BUILD)/test_loop $(BUILD)/test_noise: $(BUILD)/%: tests/%.cpp $(CORE_OBJ) $(LOOP_OBJ) $(VL_LIBS)
	$(CXX) $(CXXFLAGS) -Isrc $(VL_INC) -o $@ $< $(CORE_OBJ) $(LOOP_OBJ) $(VL_LIBS) -pthread

# Every test runs even after a failure, and the target fails at the end if any failed.
test: $(addprefix $(BUILD)/,$(TESTS)) $(BUILD)/kr_model
	@failed=""; \
	for t in $(TESTS); do \
	    echo "== $$t"; \
	    $(BUILD)/$$t $(CASES) $(BUILD)/kr_model || failed="$$failed $$t"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "all model tests passed"

clean:
	rm -rf $(BUILD)
