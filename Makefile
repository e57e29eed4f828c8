SHELL := /bin/bash
XSCHEM ?= xschem
IVERILOG ?= iverilog
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/stovik.toml

XSCHEM_CELLS := unit_source steer_pair driver bias_gen bias_helper swing_bias
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl typical test signoff clean
STIMULI := $(foreach bench,function settling power update,benches/$(bench)_stimulus.txt benches/$(bench)_ticks.spice)

all: netlists rtl spice/unit_array.spice $(STIMULI)

netlists: $(NETLISTS)

# NETLISTS
# Each leaf is netlisted through a one-instance holder, because xschem writes a
# subcircuit's parameters (weight) only on a child's .subckt line, never on the top's.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem/holders $(HOME)/.xschem
	printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/holders/holder_$*.sch
	@# xschem exits 10 on a holder whose pins are open, so the .subckt check below stands in for its code
	-$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 0' \
	  -o build/xschem/holders -N holder_$*.spice build/xschem/holders/holder_$*.sch >/dev/null
	sed -n '/^\.subckt/,/^\.ends/p' build/xschem/holders/holder_$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

xschem/bias_gen.sch xschem/bias_helper.sch: xschem/bias_gen.py
	$(PYTHON) xschem/bias_gen.py $(basename $(notdir $@)) > $@

spice/unit_array.spice: spice/unit_array.py
	$(PYTHON) spice/unit_array.py > $@

$(STIMULI) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# LOGIC
rtl: build/rtl/stovik_logic_cosim.vvp
build/rtl/stovik_logic_cosim.vvp: rtl/stovik_logic.sv rtl/stovik_logic_cosim.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# BENCHES AT THE TYPICAL CORNER
TYPICAL_BENCHES := fullscale impedance settling update power function

typical: all
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0 --out build/typical || true
	cat build/typical/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
