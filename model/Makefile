MAKEFLAGS += --no-print-directory

ROOT := $(abspath ..)
BUILD := $(ROOT)/build/model
BIN := $(ROOT)/build/bin

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

# the model builds against the project RTL once it exists, otherwise against the test stub
RTL_TOP := $(ROOT)/rtl/adpll_ctrl.sv
STUB := $(ROOT)/model/tests/adpll_ctrl_stub.sv
ifneq ($(wildcard $(RTL_TOP)),)
LOGIC := $(RTL_TOP)
LOGIC_DEPS := $(wildcard $(ROOT)/rtl/*.sv $(ROOT)/rtl/*.svh)
else
LOGIC := $(STUB)
LOGIC_DEPS := $(STUB)
endif

VFLAGS := --cc --build -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module adpll_ctrl \
          -CFLAGS "-std=c++17 -O2" -y $(ROOT)/rtl

MEASURE_OBJS := $(BUILD)/obj/measure.o
PARTS_OBJS := $(BUILD)/obj/loop_parts.o $(BUILD)/obj/noise_transfer.o $(BUILD)/obj/params.o $(MEASURE_OBJS)

.PHONY: all test clean logic-bench

all: $(BIN)/measure $(BIN)/adpll_model $(BIN)/adpll_model_locked

$(BUILD)/obj/%.o: %.cpp $(wildcard *.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tests/%.o: tests/%.cpp $(wildcard *.hpp tests/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BIN)/measure: $(BUILD)/obj/measure_main.o $(MEASURE_OBJS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# verilated logic: one library for the build's logic and one for the stub
$(BUILD)/logic/stamp: $(LOGIC_DEPS)
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	$(VERILATOR) $(VFLAGS) --Mdir $(dir $@) $(LOGIC) > $(dir $@)verilator.log
	@touch $@

# the logic again with PRESET_LOCKED, so a run can start in lock like the transistor run
$(BUILD)/locked/stamp: $(LOGIC_DEPS)
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	$(VERILATOR) $(VFLAGS) -GPRESET_LOCKED=1 --Mdir $(dir $@) $(LOGIC) > $(dir $@)verilator.log
	@touch $@

$(BUILD)/stub/stamp: $(STUB)
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	$(VERILATOR) $(VFLAGS) --Mdir $(dir $@) $(STUB) > $(dir $@)verilator.log
	@touch $@

VL_INCLUDES = -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

$(BUILD)/logic/loop.o: loop.cpp loop.hpp loop_parts.hpp $(BUILD)/logic/stamp
	$(CXX) $(CXXFLAGS) -I$(BUILD)/logic $(VL_INCLUDES) -c $< -o $@

$(BUILD)/locked/loop.o: loop.cpp loop.hpp loop_parts.hpp $(BUILD)/locked/stamp
	$(CXX) $(CXXFLAGS) -I$(BUILD)/locked $(VL_INCLUDES) -c $< -o $@

$(BUILD)/stub/loop.o: loop.cpp loop.hpp loop_parts.hpp $(BUILD)/stub/stamp
	$(CXX) $(CXXFLAGS) -I$(BUILD)/stub $(VL_INCLUDES) -c $< -o $@

$(BIN)/adpll_model: $(BUILD)/obj/adpll_model.o $(BUILD)/logic/loop.o $(PARTS_OBJS) $(BUILD)/logic/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(BUILD)/logic/Vadpll_ctrl__ALL.a $(BUILD)/logic/libverilated.a -pthread -o $@
ifeq ($(LOGIC),$(STUB))
	@echo "warning: $(RTL_TOP) not found, adpll_model is built around the test stub"
endif

$(BIN)/adpll_model_locked: $(BUILD)/obj/adpll_model.o $(BUILD)/locked/loop.o $(PARTS_OBJS) $(BUILD)/locked/stamp
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(BUILD)/locked/Vadpll_ctrl__ALL.a $(BUILD)/locked/libverilated.a -pthread -o $@

$(BUILD)/stub/adpll_model: $(BUILD)/obj/adpll_model.o $(BUILD)/stub/loop.o $(PARTS_OBJS) $(BUILD)/stub/stamp
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(BUILD)/stub/Vadpll_ctrl__ALL.a $(BUILD)/stub/libverilated.a -pthread -o $@

$(BUILD)/tests/test_measure: $(BUILD)/tests/test_measure.o $(MEASURE_OBJS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_parts: $(BUILD)/tests/test_parts.o $(PARTS_OBJS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_noise: $(BUILD)/tests/test_noise.o $(PARTS_OBJS)
	$(CXX) $(CXXFLAGS) $^ -o $@

# dco law fit
all: $(BIN)/dco_fit
test: $(BUILD)/tests/test_fit

$(BIN)/dco_fit: $(BUILD)/obj/dco_fit_main.o $(BUILD)/obj/dco_fit.o $(PARTS_OBJS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_fit: $(BUILD)/tests/test_fit.o $(BUILD)/obj/dco_fit.o $(PARTS_OBJS)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all $(BUILD)/tests/test_measure $(BUILD)/tests/test_parts $(BUILD)/tests/test_noise $(BUILD)/stub/adpll_model
	@bash tests/run.sh $(ROOT) $(BUILD)

clean:
	rm -rf $(BUILD) $(BIN)/measure $(BIN)/adpll_model $(BIN)/adpll_model_locked $(BIN)/dco_fit

# logic bench: the model around the project logic, with its own cases
$(BUILD)/obj/logic_bench.o: logic_bench.cpp adpll_model.cpp loop.hpp loop_parts.hpp measure.hpp params.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Wno-unused-function -Wno-unused-variable -c $< -o $@

$(BIN)/logic_bench: $(BUILD)/obj/logic_bench.o $(BUILD)/logic/loop.o $(PARTS_OBJS) $(BUILD)/logic/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(BUILD)/logic/Vadpll_ctrl__ALL.a $(BUILD)/logic/libverilated.a -pthread -o $@

logic-bench: $(BIN)/logic_bench
