# gadwall-ramp build and benches
CONFIG  := signoff/gadwall_ramp.toml
CORNER  ?= typ
PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

# The machine's python3 refuses pip installs (PEP 668), so the project keeps its own
# environment, and the benches' python3 is that environment's.
VENV    := build/venv
PYTHON  ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Each controller is mapped on its own for its reset test and its flow. The benches take
# gadwall_logic, both mapped together, because Icarus runs once in an ngspice process.
LOGIC     := ramp_ctrl stim_ctrl gadwall_logic
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

LAYOUT    := build/layout/ramp_core.gds
LAYOUTS   := $(LAYOUT) build/layout/bias.gds build/layout/buffer.gds
EXTRACTED := build/extracted/ramp_core_merged.spice
CORE_SP   := ip/ramp_core.sp ip/ota.sp ip/switch_array.sp ip/level_shifter.sp ip/cap_array.sp

.PHONY: all venv logic layout extracted strays test signoff bench long wake supply_order step_mismatch crossings conversion chain codes views phases ota_trim flow logic_bench clean

all: logic extracted

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# logic netlists, mapped from source, as SPICE and as Icarus images for d_cosim
logic: $(foreach block,$(LOGIC),build/logic/$(block).sp build/logic/$(block).vvp)

# kept, because the benches and the reset test read them
.PRECIOUS: build/logic/%.v build/logic/timescale.v

build/logic/%.v: rtl/%.sv scripts/synth_%.ys
	mkdir -p build/logic
	yosys -q -s scripts/synth_$*.ys -l build/logic/$*_synth.log

build/logic/gadwall_logic.v: rtl/ramp_ctrl.sv rtl/stim_ctrl.sv

build/logic/%.sp: build/logic/%.v scripts/logic_to_spice.py | venv
	$(PYTHON) scripts/logic_to_spice.py $< $@

# d_cosim needs a timescale, which Yosys does not write. Icarus's 'sorry' notes on the
# kit's specify blocks are expected: the cell models carry no delays.
build/logic/timescale.v:
	mkdir -p build/logic
	printf '`timescale 1ns/1ps\n' > $@

build/logic/%.vvp: build/logic/%.v build/logic/timescale.v
	iverilog -g2012 -s $* -o $@ build/logic/timescale.v $< \
	    $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v 2> build/logic/$*_iverilog.log \
	    || { cat build/logic/$*_iverilog.log; exit 1; }

# the drawn blocks, from the kit's PCells, and the strays on Cs's top plate in the core's extraction
layout: $(LAYOUTS)

$(LAYOUT): layout/ramp_core.py layout/draw.py $(CORE_SP) | venv
	$(PYTHON) layout/ramp_core.py $@

build/layout/bias.gds: layout/bias.py layout/draw.py ip/bias.sp | venv
	$(PYTHON) layout/bias.py $@

build/layout/buffer.gds: layout/buffer.py layout/draw.py ip/buffer.sp | venv
	$(PYTHON) layout/buffer.py $@

# Magic's extraction has one device a finger. The benches simulate it with each set of
# parallel fingers merged back into one device, which halves the device count, and with
# couplings under 0.1 fF taken to ground, except those of Cs's plates and vg, which
# drops more than half of them (888 of 1,614 for the column layout). On the first layout
# a block run cost a third more CPU with all of them kept.
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) layout/merge_fingers.py | venv
	signoff extract signoff/ramp_core.toml ramp_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ramp_core.spice $@ \
	    --ground-below 1e-16 --keep cs_top,cs_bot,vg

strays: $(EXTRACTED)
	$(PYTHON) layout/strays.py build/extracted/ramp_core.spice

# measurement code tests
test: logic | venv
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it
signoff: logic layout extracted
	for config in bias buffer crossings driver ramp_core gadwall_ramp; do signoff run signoff/$$config.toml || exit 1; done

# one bench at one corner while designing: make bench BENCH=ramp CORNER=typ
bench: logic extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# design runs kept out of CI: make long BENCH=supply_order CORNER=typ
LONG := tb/long_benches.toml

long: logic extracted
	signoff sim $(LONG) $(BENCH) --corner $(CORNER)

# mode changes, kept out of CI: the wake run at every corner and after 10 ms of sleep at
# fast_hot, the supply-order run with both VDDA ramps, and the step bench under mismatch
wake: logic extracted
	signoff sim $(LONG) wake --corner typ,slow_cold,fast_hot -j 3 --out build/wake
	signoff sim $(LONG) wake --corner fast_hot --at sleep=0.01 --out build/wake_10ms

supply_order: logic extracted
	signoff sim $(LONG) supply_order --corner typ,slow_cold,fast_hot --at ramp=2e-6,1e-3 -j 6 --out build/supply_order

step_mismatch: extracted
	signoff sim $(LONG) step --corner typ --samples 10 -j 3 --out build/step_mismatch

# design runs at the crossings of process, temperature, supply and passives; the blocks'
# short benches there are CI's (signoff/crossings.toml)
CROSSINGS := ss_cold_3v0 ff_hot_3v0 sf_cold_3v6 fs_cold_3v0 ff_wcs_hot ss_bcs_cold

crossings: logic extracted layout
	for c in $(CROSSINGS); do for b in ota_trim "trim --samples 2" "codes --at code=1"; do \
	    signoff sim tb/crossings.toml $$b --corner $$c --out build/crossings/$${c}_$${b%% *} -j 1; done; done

# one co-simulated conversion at typical, plotted to doc/conversion.png
conversion: logic extracted
	@echo "make conversion: one code-127 conversion at typ, about 20 minutes of simulation"
	signoff sim $(CONFIG) ramp --corner typ --out build/conversion
	$(PYTHON) scripts/plot_conversion.py build/conversion/spec/ramp/typ/wave.txt doc/conversion.png

# the whole chain at typical, plotted to doc/chain.png: a code-127 conversion, then one pulse
chain: logic extracted
	signoff sim $(LONG) chain --corner typ --out build/chain
	$(PYTHON) scripts/plot_chain.py build/chain/spec/chain/typ/wave.txt doc/chain.png

# a list of codes converted at typical, co-simulated: transfers and held error of each
CODES ?= 0,1,2,3,64,85,126,127
codes: logic extracted
	signoff sim $(CONFIG) codes --corner $(CORNER) --at code=$(CODES) --out build/codes

# the power bench's conversion with the logic as transistors and co-simulated
views: logic extracted
	signoff sim $(CONFIG) power --corner typ --out build/views/transistors
	signoff sim $(CONFIG) power_cosim --corner typ --out build/views/cosim

# bench phase and clock sources, typed out by their generators
phases: | venv
	$(PYTHON) tb/gen_phases.py 127 1000 1010 > tb/droop_phases.inc
	$(PYTHON) tb/gen_phases.py 0 1000 30 > tb/trim_phases.inc
	$(PYTHON) tb/gen_phases.py 16 1000 20 > tb/step_phases.inc
	$(PYTHON) tb/gen_phases.py 8 10000 20 > tb/model_step_phases.inc
	$(PYTHON) tb/gen_phases.py 127 10000 20 > tb/model_ramp_phases.inc
	$(PYTHON) tb/gen_clock.py 20 1400 > tb/clock_ramp.inc
	$(PYTHON) tb/gen_clock.py 20 1000 > tb/clock_match.inc
	$(PYTHON) tb/gen_clock.py 20 1460 > tb/clock_supply_high.inc
	$(PYTHON) tb/gen_clock.py 20 1007.5 > tb/clock_power.inc
	$(PYTHON) tb/gen_clock.py 20 427.5 > tb/clock_power_stop.inc
	$(PYTHON) tb/gen_clock.py 2020 2150 > tb/clock_supply_order.inc
	$(PYTHON) tb/gen_clock.py 20 12900 > tb/clock_wake.inc
	$(PYTHON) tb/gen_clock.py 20 5500 > tb/clock_chain.inc

# ramp_ctrl and stim_ctrl through the stock OpenROAD flow, timed at slow and fast, in build/flow
flow: | venv
	$(PYTHON) flow/run.py

# the RTL benches and the reset test on the mapped netlists, in build/logic_bench
logic_bench: | venv
	$(PYTHON) tb/logic.py

# design runs with no row
ota_trim: extracted
	signoff sim $(CONFIG) ota_trim --corner $(CORNER)

clean:
	rm -rf build
