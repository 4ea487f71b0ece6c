PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SYMBOLS := $(wildcard xschem/*.sym)

.PHONY: all setup netlists rtl rtl-test test loop clean

all: netlists rtl

RTL_SOURCES := rtl/lisfrac_accum.sv rtl/lisfrac_sync.sv rtl/lisfrac_count.sv rtl/lisfrac_trim.sv \
               rtl/lisfrac_regs.sv rtl/lisfrac_sequencer.sv rtl/lisfrac_ctrl.sv

netlists: $(NETLISTS)

# Only the cell's own subcircuit is kept. Children come from their own netlists.
build/netlist/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc
	@mkdir -p build/netlist/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist/$*' $<
	awk '/^\.subckt/ {on = 1} on {print} on && /^\.ends/ {exit}' build/netlist/$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# LOGIC
rtl: build/rtl/lisfrac_loop_cosim.vvp

# The loop decks need the accumulator alone.
build/rtl/lisfrac_loop_cosim.vvp: rtl/lisfrac_accum.sv rtl/lisfrac_loop_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lisfrac_loop_cosim -o $@ $^

rtl-test: $(RTL_SOURCES) tb/tb_accum.sv tb/tb_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb_accum.vvp $(RTL_SOURCES) tb/tb_accum.sv
	vvp -n build/rtl/tb_accum.vvp
	iverilog -g2012 -Wall -o build/rtl/tb_reset.vvp $(RTL_SOURCES) tb/tb_reset.sv
	vvp -n build/rtl/tb_reset.vvp | tee build/rtl/tb_reset.log
	grep -q '^unknown_outputs = 0$$' build/rtl/tb_reset.log
	grep -q '^tb_reset: [0-9]* passed, 0 failed$$' build/rtl/tb_reset.log

.PHONY: synth-check lint

# Generic synthesis must leave no latch, no multiple driver and no undriven net.
synth-check: $(RTL_SOURCES)
	yosys -q -p "read_slang $(RTL_SOURCES) --top lisfrac_ctrl; synth -top lisfrac_ctrl; check -assert; \
	  select -assert-none t:\$$_DLATCH*"

lint: $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module lisfrac_ctrl $(RTL_SOURCES)

# MODEL
MODEL_SOURCES := model/rn/lisfrac_rn_pkg.sv $(filter-out model/rn/lisfrac_rn_pkg.sv,$(wildcard model/rn/*.sv))

.PHONY: model-lint model-verilator logic-bench

# Every delay in the models comes from the parameter file, so Verilator can't check them statically.
model-lint: $(MODEL_SOURCES) $(RTL_SOURCES)
	verilator --lint-only --timing -Wno-ZERODLY --top-module lisfrac_model $^

model-verilator: build/rn/verilator/tb_channels

build/rn/verilator/tb_channels: $(MODEL_SOURCES) $(RTL_SOURCES) tb/tb_channels.sv tb/lisfrac_apb.svh
	@mkdir -p build/rn/verilator
	verilator --binary --timing -Wno-ZERODLY -j 1 -Itb --top-module tb_channels \
	  --Mdir build/rn/verilator/obj -o ../tb_channels $(filter-out %.svh,$^)

logic-bench:
	$(PYTHON) bench/logic

# TESTS
# Unit tests first, then the sign-off of every configuration; only SIGNOFF PASS is signed off.
test: setup all rtl-test lint synth-check model-lint
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Whole loop at typical on transistors, with the lock-transient plot
# The plot is drawn from a run whose rows missed too, and make still returns the sim's status.
loop: setup all
	signoff sim signoff/lisfrac.toml loop --corner tt; status=$$?; \
	$(PYTHON) bench/plot_loop.py build/signoff/lisfrac.sim.loop/spec/loop/tt && exit $$status

clean:
	rm -rf build

# CROSSINGS
# The shortest bench of each block at the four corner crossings, outside CI, two ngspice at a time
.PHONY: crossings
crossings: netlists
	$(PYTHON) bench/crossings.py

# PHASE NOISE PLOT
# From the noise runs of bench model at tt under signoff sim, outside CI
MODEL_TT = build/signoff/lisfrac.sim.model/spec/model/tt
.PHONY: phase-noise-plot
phase-noise-plot:
	$(PYTHON) -m model.rows $(MODEL_TT)/model_params.txt $(MODEL_TT)/row_channels.txt \
	  --noise $(MODEL_TT)/noise_sources.json --plot doc/plots/phase_noise.png

# LOCK MINIMA
# The shortest SETTLE and QUIET fields over the model bench's channel set at every corner's
# committed parameter file, outside CI (Icarus, three runs at a time, about two hours)
.PHONY: lock-minima
lock-minima:
	$(PYTHON) -m model.lock_minima

# TUNING PLOT
# Every band at tt over the whole reach of vctrl, 21 points a band, outside CI (about 15 minutes on three cores)
.PHONY: tuning-plot
tuning-plot: netlists
	$(PYTHON) bench/plot_tuning.py --sweep tt build/work/tuning/tuning_tt.csv doc/plots/tuning_curves.png
