# Measurement code, the loop model and their unit tests
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD := build
CASES := ../tests/cases/lock_measure
MODEL_CASES := ../tests/cases/loop_model
HEADERS := $(wildcard *.hpp)

# The control logic, Verilated into C++ and compiled here with our own g++
VERILATOR ?= verilator
RTL := ../rtl/bietap_control.sv
VERILATED := $(BUILD)/verilated
VERILATED_FLAGS := -std=c++17 -O2 -w
MODEL_OBJECTS := $(addprefix $(BUILD)/,parameters.o loop_model.o scenarios.o agreement.o)

all: $(BUILD)/lock_measure $(BUILD)/test_measure $(BUILD)/test_model $(BUILD)/bietap_model $(BUILD)/logic_bench

$(BUILD)/verilated_logic.o: verilated_logic.cpp $(HEADERS) $(VERILATED)/libcontrol.a
	root=$$($(VERILATOR) --getenv VERILATOR_ROOT) && \
	$(CXX) $(VERILATED_FLAGS) -I$(VERILATED) -I$$root/include -I$$root/include/vltstd -c $< -o $@

$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/lock_measure: $(BUILD)/lock_measure.o $(BUILD)/measure.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_measure: $(BUILD)/test_measure.o $(BUILD)/measure.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_model: $(BUILD)/test_model.o $(MODEL_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bietap_model: $(BUILD)/bietap_model.o $(MODEL_OBJECTS) $(BUILD)/measure.o $(BUILD)/verilated_logic.o $(VERILATED)/libcontrol.a
	$(CXX) $(CXXFLAGS) $^ -o $@ -pthread

# Self-checking logic bench (benches/logic/run)
$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(MODEL_OBJECTS) $(BUILD)/verilated_logic.o $(VERILATED)/libcontrol.a
	$(CXX) $(CXXFLAGS) $^ -o $@ -pthread

logic: $(BUILD)/logic_bench
	../benches/logic/run

$(RTL):
	@echo "model: $(RTL) is missing, so the control logic cannot be built into the loop model" >&2; exit 1

$(VERILATED)/libcontrol.a: $(RTL) | $(BUILD)
	@command -v $(VERILATOR) >/dev/null || \
	  { echo "model: $(VERILATOR) is not on PATH, so the control logic cannot be built into the loop model" >&2; exit 1; }
	rm -rf $(VERILATED)
	$(VERILATOR) --cc $(RTL) --top-module bietap_control --Mdir $(VERILATED) -Wno-fatal
	root=$$($(VERILATOR) --getenv VERILATOR_ROOT) && \
	for source in $(VERILATED)/*.cpp $$root/include/verilated.cpp $$root/include/verilated_threads.cpp; do \
	  $(CXX) $(VERILATED_FLAGS) -I$(VERILATED) -I$$root/include -I$$root/include/vltstd \
	    -c $$source -o $(VERILATED)/$$(basename $$source .cpp).o || exit 1; \
	done
	ar rcs $@ $(VERILATED)/*.o

$(BUILD):
	mkdir -p $@

test: $(BUILD)/lock_measure $(BUILD)/test_measure $(BUILD)/test_model
	$(BUILD)/test_measure $(BUILD)/lock_measure $(CASES) $(BUILD)
	$(BUILD)/test_model $(MODEL_CASES)

clean:
	rm -rf $(BUILD)

.PHONY: all test logic clean
