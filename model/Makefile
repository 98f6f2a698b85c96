# Measurement code and its unit tests
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD := build
CASES := ../tests/cases/lock_measure

all: $(BUILD)/lock_measure $(BUILD)/test_measure

$(BUILD)/%.o: %.cpp measure.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/lock_measure: $(BUILD)/lock_measure.o $(BUILD)/measure.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_measure: $(BUILD)/test_measure.o $(BUILD)/measure.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD):
	mkdir -p $@

test: all
	$(BUILD)/test_measure $(BUILD)/lock_measure $(CASES) $(BUILD)

clean:
	rm -rf $(BUILD)

.PHONY: all test clean
