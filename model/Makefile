CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD = build
CASES = ../tests/cases/model
RTL = ../rtl/octaphase_ctrl.sv

VERILATOR = verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED = $(BUILD)/verilated
RTL_LIBRARIES = $(VERILATED)/libVoctaphase_ctrl.a $(VERILATED)/libverilated.a
RTL_INCLUDES = -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

COMMON = params ring loop analysis session
HEADERS = params.hpp ring.hpp loop.hpp analysis.hpp session.hpp controller.hpp held_controller.hpp rtl_controller.hpp
COMMON_OBJECTS = $(COMMON:%=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/octaphase_model $(BUILD)/octaphase_logic_bench $(BUILD)/test_model

$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# Verilator's own makefile compiles the design and its runtime into two archives
$(VERILATED)/Voctaphase_ctrl.h $(RTL_LIBRARIES) &: $(RTL) | $(BUILD)
	@test -n "$(VERILATOR_ROOT)" || { echo "verilator not found"; exit 1; }
	$(VERILATOR) --cc --build -O2 -j 1 -Wno-fatal --Mdir $(VERILATED) -CFLAGS "-O2 -std=c++17" $(RTL)

$(BUILD)/rtl_controller.o: rtl_controller.cpp $(HEADERS) $(VERILATED)/Voctaphase_ctrl.h
	$(CXX) $(CXXFLAGS) $(RTL_INCLUDES) -c -o $@ $<

$(BUILD)/octaphase_model: $(BUILD)/octaphase_model.o $(COMMON_OBJECTS) $(BUILD)/rtl_controller.o $(RTL_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/octaphase_logic_bench: $(BUILD)/logic_bench.o $(COMMON_OBJECTS) $(BUILD)/rtl_controller.o $(RTL_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/test_model.o: test_model.cpp standin_controller.hpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD)/test_model: $(BUILD)/test_model.o $(COMMON_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD):
	mkdir -p $@

test: $(BUILD)/octaphase_model $(BUILD)/test_model
	$(BUILD)/test_model $(BUILD)/octaphase_model $(CASES)

clean:
	rm -rf $(BUILD)
