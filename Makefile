CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build
OBJ := $(BUILD)/obj

LIBRARY := tables options waveform link pin_drive
TOOLS := measure stimulus standin margin driver drives
MODEL_LIBRARY := char_file channel receiver
UNIT_TESTS := $(basename $(notdir $(wildcard tests/unit/test_*.cpp)))

LIBRARY_OBJECTS := $(LIBRARY:%=$(OBJ)/%.o)
MODEL_OBJECTS := $(MODEL_LIBRARY:%=$(OBJ)/model_%.o)
TOOL_BINARIES := $(TOOLS:%=$(BUILD)/bin/%)
TEST_BINARIES := $(UNIT_TESTS:%=$(BUILD)/tests/%)

.PHONY: all test clean setup netlists lane lane-trained plots crossed gds flow
.SECONDARY:

all: setup netlists $(TOOL_BINARIES) $(BUILD)/bin/model $(TEST_BINARIES) $(BUILD)/gds/amux.gds

test: all
	tests/run

# TOOLS
# Installs what the build and the benches use where it is missing. ngspice, signoff and the
# kit come with the machine.
setup:
	@command -v g++ >/dev/null || { apt-get update -qq && apt-get install -y -qq g++; }
	@python3 -c "import numpy" 2>/dev/null || python3 -m pip install -q numpy
	@for tool in ngspice signoff verilator klayout; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# GENERATED NETLISTS
netlists:
	python3 tools/gen_lane.py
	python3 channels/make_channels.py >/dev/null

# LANE AT TYPICAL
lane: all
	signoff sim signoff/jabrio.toml lane_fixed --corner tt

# LANE WITH TRAINED CODES
# Block characterisation, training on the model, then the transistor lane with the codes found,
# at one corner (CORNER=tt, ss or ff), outside CI. About 100 CPU minutes.
CORNER ?= tt
lane-trained: all
	signoff sim signoff/jabrio.toml lane --corner $(CORNER)

# CROSSED CORNERS
# Every block bench at the four crossings of benches/crossed.toml, outside CI. Writes the
# figures into doc/crossed.md. About an hour of CPU, two runs at a time.
crossed: all
	bash tools/crossed.sh

# PLOTS
# Needs matplotlib, which nothing else uses.
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 channels/plot_loss.py
	python3 tools/ft_table.py
	python3 tools/plot_training.py
	python3 tools/plot_bathtub.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py

# LAYOUT
# The AMUX is drawn by a KLayout script from the kit's PCells and its fixed npn13G2 cell.
gds: $(BUILD)/gds/amux.gds

$(BUILD)/gds/amux.gds: layout/amux.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/amux.py

# LOGIC FLOW
# The logic through the kit's OpenROAD flow into build/flow, then its timing at the slow and the
# fast Liberty (signoff's flow bench runs the same script in CI). About 8 minutes on 8 cores.
flow:
	bash flow/run.sh $(BUILD)/flow

# LINK MODEL
# The logic and the model's far end are Verilated into folders of their own and linked with one
# copy of the Verilator runtime.
VERILATOR ?= verilator
VERILATED := $(BUILD)/verilated
RTL_SOURCES := $(wildcard rtl/*.sv)
VERILATOR_FLAGS := --cc --build -j 1 -Wno-fatal
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

$(VERILATED)/logic/libVjabrio_logic.a: $(RTL_SOURCES)
	mkdir -p $(VERILATED)/logic
	$(VERILATOR) $(VERILATOR_FLAGS) --prefix Vjabrio_logic --top-module jabrio_logic -Mdir $(VERILATED)/logic $(RTL_SOURCES) >/dev/null

$(VERILATED)/farend/libVfarend.a: model/farend.sv rtl/prbs_checker.sv
	mkdir -p $(VERILATED)/farend
	$(VERILATOR) $(VERILATOR_FLAGS) --prefix Vfarend --top-module farend -Mdir $(VERILATED)/farend $^ >/dev/null

$(OBJ)/model_%.o: model/%.cpp $(wildcard model/*.hpp src/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(OBJ)/model_main.o: model/model.cpp $(wildcard model/*.hpp src/*.hpp) $(VERILATED)/logic/libVjabrio_logic.a $(VERILATED)/farend/libVfarend.a | $(OBJ)
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter -Isrc -isystem $(VERILATED)/logic -isystem $(VERILATED)/farend -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd -c $< -o $@

$(BUILD)/bin/model: $(OBJ)/model_main.o $(MODEL_OBJECTS) $(LIBRARY_OBJECTS) | $(BUILD)/bin
	$(CXX) $(CXXFLAGS) $^ $(VERILATED)/logic/libVjabrio_logic.a $(VERILATED)/farend/libVfarend.a $(VERILATED)/logic/libverilated.a -pthread -o $@

$(OBJ)/test_model_%.o: tests/unit/test_model_%.cpp $(wildcard model/*.hpp src/*.hpp tests/unit/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -Isrc -Imodel -c $< -o $@

$(BUILD)/tests/test_model_%: $(OBJ)/test_model_%.o $(MODEL_OBJECTS) $(LIBRARY_OBJECTS) | $(BUILD)/tests
	$(CXX) $(CXXFLAGS) $^ -o $@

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
	rm -rf $(OBJ) $(VERILATED) $(BUILD)/bin/model $(TOOL_BINARIES) $(TEST_BINARIES) $(BUILD)/tests/scratch-* $(BUILD)/tests/standin
