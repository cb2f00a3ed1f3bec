CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build
OBJ := $(BUILD)/obj

LIBRARY := tables options waveform link
TOOLS := measure stimulus standin
UNIT_TESTS := $(basename $(notdir $(wildcard tests/unit/test_*.cpp)))

LIBRARY_OBJECTS := $(LIBRARY:%=$(OBJ)/%.o)
TOOL_BINARIES := $(TOOLS:%=$(BUILD)/bin/%)
TEST_BINARIES := $(UNIT_TESTS:%=$(BUILD)/tests/%)

.PHONY: all test clean setup netlists lane plots
.SECONDARY:

all: setup netlists $(TOOL_BINARIES) $(TEST_BINARIES)

test: all
	tests/run

# TOOLS
# Installs what the build and the benches use where it is missing. ngspice, signoff and the
# kit come with the machine.
setup:
	@command -v g++ >/dev/null || { apt-get update -qq && apt-get install -y -qq g++; }
	@python3 -c "import numpy" 2>/dev/null || python3 -m pip install -q numpy
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# GENERATED NETLISTS
netlists:
	python3 tools/gen_lane.py
	python3 channels/make_channels.py >/dev/null

# LANE AT TYPICAL
lane: all
	signoff sim signoff/jabrio.toml lane_fixed --corner tt

# PLOTS
# Needs matplotlib, which nothing else uses.
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 channels/plot_loss.py
	python3 tools/ft_table.py

$(OBJ)/%.o: src/%.cpp $(wildcard src/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/test_%.o: tests/unit/test_%.cpp $(wildcard src/*.hpp tests/unit/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(BUILD)/bin/%: $(OBJ)/%.o $(LIBRARY_OBJECTS) | $(BUILD)/bin
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/%: $(OBJ)/%.o $(LIBRARY_OBJECTS) | $(BUILD)/tests
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ) $(BUILD)/bin $(BUILD)/tests:
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(TOOL_BINARIES) $(TEST_BINARIES) $(BUILD)/tests/scratch-* $(BUILD)/tests/standin
