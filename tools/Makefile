CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD = build
CASES = ../tests/cases/tools

SOURCES = measure.cpp waveform.cpp figures.cpp
HEADERS = waveform.hpp figures.hpp

.PHONY: all test clean

all: $(BUILD)/measure $(BUILD)/test_measure

$(BUILD)/measure: $(SOURCES) $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $(SOURCES)

$(BUILD)/test_measure: test_measure.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ test_measure.cpp

$(BUILD):
	mkdir -p $@

test: $(BUILD)/measure $(BUILD)/test_measure
	$(BUILD)/test_measure $(BUILD)/measure $(CASES)

clean:
	rm -rf $(BUILD)
