# ------------------------------------------------------------------------------
# Makefile   Measurement tools and their tests
# ------------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic -Wshadow -Wconversion
BUILD    := build
CASES    := $(CURDIR)/../tests/cases/tools

LIB_SRC  := src/kr_wave.cpp
LIB_HDR  := src/kr_wave.hpp
LIB_OBJ  := $(BUILD)/kr_wave.o

.PHONY: all test clean

all: $(BUILD)/kr_period $(BUILD)/kr_tie $(BUILD)/kr_spur $(BUILD)/kr_spacing

$(BUILD):
	mkdir -p $(BUILD)

$(LIB_OBJ): $(LIB_SRC) $(LIB_HDR) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/%.o: src/%.cpp $(LIB_HDR) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/test_tools.o: tests/test_tools.cpp $(LIB_HDR) | $(BUILD)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(BUILD)/kr_period: $(BUILD)/kr_period.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/kr_tie: $(BUILD)/kr_tie.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/kr_spur: $(BUILD)/kr_spur.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/kr_spacing: $(BUILD)/kr_spacing.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_tools: $(BUILD)/test_tools.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all $(BUILD)/test_tools
	$(BUILD)/test_tools $(CURDIR)/$(BUILD) $(CASES) $(CURDIR)/$(BUILD)/test-data

clean:
	rm -rf $(BUILD)
