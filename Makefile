PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SYMBOLS := $(wildcard xschem/*.sym)

.PHONY: all setup netlists rtl rtl-test test loop clean

all: netlists rtl

RTL_SOURCES := rtl/lisfrac_accum.sv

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

build/rtl/lisfrac_loop_cosim.vvp: $(RTL_SOURCES) rtl/lisfrac_loop_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lisfrac_loop_cosim -o $@ $^

rtl-test: $(RTL_SOURCES) tb/tb_accum.sv tb/tb_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb_accum.vvp $(RTL_SOURCES) tb/tb_accum.sv
	vvp -n build/rtl/tb_accum.vvp
	iverilog -g2012 -Wall -o build/rtl/tb_reset.vvp $(RTL_SOURCES) tb/tb_reset.sv
	vvp -n build/rtl/tb_reset.vvp

# TESTS
# Unit tests first, then the sign-off of every configuration; only SIGNOFF PASS is signed off.
test: setup all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Whole loop at typical on transistors, with the lock-transient plot
loop: setup all
	signoff sim signoff/lisfrac.toml loop --corner tt
	$(PYTHON) bench/plot_loop.py build/signoff/lisfrac.sim.loop/spec/loop/tt

clean:
	rm -rf build
