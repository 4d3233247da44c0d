# bulrush-dq

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(abspath $(VENV))/bin:$$PATH" signoff
CONFIG := signoff/bulrush.toml
CORNER ?= tt

.PHONY: all setup lane model bias zq deemph mismatch logic reset flow read read-model read-tables receiver window wires package-channel crossed mux-timing test check signoff pending channels plots clean

all: lane

# Python environment
$(VENV)/ok: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/ok

# Whole lane at one corner, its progress shown while signoff runs it
LANE_RUN := build/signoff/bulrush.sim.lane
lane: setup
	@rm -rf $(LANE_RUN) build/lane_$(CORNER).out
	@mkdir -p build
	@echo "lane: signoff sim at $(CORNER), progress from $(LANE_RUN)/spec/lane/$(CORNER)/command.log"
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > build/lane_$(CORNER).out 2>&1 & pid=$$!; \
	$(PYTHON) -m bulrush.follow $(LANE_RUN)/spec/lane/$(CORNER)/command.log --pid $$pid --label lane; \
	wait $$pid; status=$$?; cat build/lane_$(CORNER).out; \
	if [ $$status -ne 0 ]; then echo "lane: signoff sim exited $$status"; fi; exit $$status

# Model margins at one corner, a few minutes
model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Bias alone at one corner
bias: setup
	$(SIGNOFF) sim $(CONFIG) bias --corner $(CORNER)

# Impedance, de-emphasis and mismatch benches at one corner (mismatch at tt only)
zq: setup
	$(SIGNOFF) sim $(CONFIG) zq --corner $(CORNER)

deemph: setup
	$(SIGNOFF) sim $(CONFIG) deemph --corner $(CORNER)

mismatch: setup
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt

# Logic bench on the model, and the reset test
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

reset: setup
	$(SIGNOFF) sim $(CONFIG) reset

# Logic layout from RTL to routed timing, on two cores
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

# Read path at one corner: the read model, then the receiver on transistors at its codes
read: setup
	$(SIGNOFF) sim $(CONFIG) read --corner $(CORNER)

# Read model alone at one corner, with its margin scan
read-model: setup
	$(PYTHON) -m bulrush.read_model --corner $(CORNER) --plot build/read_model/$(CORNER)

# Read model's error tables at tt, ss and ff on both channels, into the logic bench's folder
read-tables: setup
	$(PYTHON) -m bulrush.read_model --corner tt --channels 8db,3db --workers 3 --folder build/read_tables/tt --tables bench/logic/read_tables
	$(PYTHON) -m bulrush.read_model --corner ss --channels 8db,3db --workers 3 --folder build/read_tables/ss --tables bench/logic/read_tables
	$(PYTHON) -m bulrush.read_model --corner ff --channels 8db,3db --workers 3 --folder build/read_tables/ff --tables bench/logic/read_tables

# Receiver blocks' own benches at one corner: amplifier, slicer, strobe delay and VREF generator
receiver: setup
	$(PYTHON) -m bulrush.rx_amp --corner $(CORNER)
	$(PYTHON) -m bulrush.slicer --corner $(CORNER)
	$(PYTHON) -m bulrush.rx_delay --corner $(CORNER)
	$(PYTHON) -m bulrush.vref --corner $(CORNER)

# ZQ window from the model at ff and ss
window: setup
	$(PYTHON) -m bulrush.window

# Model and lane at normal and doubled wire loads at tt, ss and ff, six runs at once, about 20 minutes
wires: setup
	$(PYTHON) -m bulrush.wires

# Lane and read bench on the 3 dB package channel at tt, ss and ff, five runs at once
package-channel: setup
	$(PYTHON) -m bulrush.package_channel

# Shortest bench of each block, the receiver's own benches and the read bench at the four crossed
# corners, four runs at a time
crossed: setup
	$(PYTHON) -m bulrush.crossed --folder build/crossed

# Input timing of the 8:4 mux, ss unless CORNER names corners, about 25 minutes a corner
MUX_TIMING_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
mux-timing: setup
	$(PYTHON) -m bulrush.mux_timing --corner $(MUX_TIMING_CORNER)

# Unit tests of the project's own code
test: setup
	$(PYTHON) -m pytest -q tests

# Open items, then the whole sign-off
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: setup
	$(SIGNOFF) run $(CONFIG)

check: test pending signoff

# Generated channel models and their plot
channels: setup
	$(PYTHON) channel/make.py

# Datasheet plots from one tree, the four runs at once under make -j4, each logged in build/plots
PLOTS := plots-write plots-read plots-lane plots-training
.PHONY: $(PLOTS)
plots: $(PLOTS)

plots-write: setup
	@mkdir -p build/plots
	$(PYTHON) -m bulrush.model --corner ss --workers 2 --plot doc --folder build/plots/model_ss \
		> build/plots/write_ss.log 2>&1 || { tail -20 build/plots/write_ss.log; exit 1; }

plots-read: setup
	@mkdir -p build/plots
	$(PYTHON) -m bulrush.read --corner ss --workers 2 --plots doc --folder build/plots/read_ss \
		> build/plots/read_ss.log 2>&1 || { tail -20 build/plots/read_ss.log; exit 1; }

plots-lane: setup
	@mkdir -p build/plots
	$(PYTHON) -m bulrush.lane --corner ss --workers 2 --plot doc/eye_ss.png --folder build/plots/lane_ss \
		> build/plots/lane_ss.log 2>&1 || { tail -20 build/plots/lane_ss.log; exit 1; }

plots-training: setup
	@mkdir -p build/plots
	$(PYTHON) -m bulrush.training --corner tt --plot doc/training_tt.png --folder build/plots/training_tt \
		> build/plots/training_tt.log 2>&1 || { tail -20 build/plots/training_tt.log; exit 1; }

clean:
	rm -rf build
