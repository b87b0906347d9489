# gadwall-ramp build and benches
CONFIG  := signoff/gadwall_ramp.toml
CORNER  ?= typ
PYTHON  ?= python3
export TMPDIR := /tmp

LOGIC_V  := build/logic/ramp_ctrl.v
LOGIC_SP := build/logic/ramp_ctrl.sp

.PHONY: all logic test signoff bench long conversion phases ota_trim clean

all: logic

# logic netlist, mapped from source
logic: $(LOGIC_SP)

$(LOGIC_V): rtl/ramp_ctrl.sv scripts/synth_ramp_ctrl.ys
	mkdir -p build/logic
	yosys -q -s scripts/synth_ramp_ctrl.ys -l build/logic/synth.log

$(LOGIC_SP): $(LOGIC_V) scripts/logic_to_spice.py
	$(PYTHON) scripts/logic_to_spice.py $(LOGIC_V) $@

# measurement code tests
test: logic
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it
signoff: logic
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=ramp CORNER=typ
bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# benches kept out of CI for their run time: make long BENCH=ramp CORNER=typ
LONG := tb/long_benches.toml

long: logic
	signoff sim $(LONG) $(BENCH) --corner $(CORNER)

# one conversion at typical, and a plot of OUT
conversion: logic
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	signoff sim $(LONG) ramp --corner typ --out build/conversion
	$(PYTHON) scripts/plot_out.py build/conversion/spec/ramp/typ/ramp.txt build/plots/out.png

# bench phase and clock sources, typed out by their generators
phases:
	$(PYTHON) tb/gen_phases.py 127 1000 1010 > tb/droop_phases.inc
	$(PYTHON) tb/gen_phases.py 0 1000 30 > tb/trim_phases.inc
	$(PYTHON) tb/gen_phases.py 16 1000 20 > tb/step_phases.inc
	$(PYTHON) tb/gen_clock.py 20 1400 > tb/clock_ramp.inc
	$(PYTHON) tb/gen_clock.py 20 1000 > tb/clock_match.inc
	$(PYTHON) tb/gen_clock.py 20 2860 > tb/clock_supply.inc
	$(PYTHON) tb/gen_clock.py 20 1007.5 > tb/clock_power.inc
	$(PYTHON) tb/gen_clock.py 1020 1150 > tb/clock_supply_order.inc

# design runs with no row
ota_trim:
	signoff sim $(CONFIG) ota_trim --corner $(CORNER)

clean:
	rm -rf build
