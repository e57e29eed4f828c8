SHELL := /bin/bash
XSCHEM ?= xschem
IVERILOG ?= iverilog
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/stovik.toml

XSCHEM_CELLS := unit_source steer_pair driver bias_gen bias_helper swing_bias
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout antenna rtl logic flow model montecarlo top synth noise plots typical crossings test signoff clean
# A recipe that fails leaves no target behind, so the next make does not take it as up to date
.DELETE_ON_ERROR:
STIMULI := $(foreach bench,function settling power update top,benches/$(bench)_stimulus.txt benches/$(bench)_ticks.spice benches/$(bench)_dc.sp)

all: netlists rtl spice/unit_array.spice layout $(STIMULI) top

netlists: $(NETLISTS)

# NETLISTS
# Each leaf is netlisted through a one-instance holder, because xschem writes a
# subcircuit's parameters (weight) only on a child's .subckt line, never on the top's.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@command -v $(XSCHEM) >/dev/null || { echo "error: $(XSCHEM) is not installed" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/xschem" || { echo "error: PDK_ROOT ($$PDK_ROOT) holds no sky130A xschem library" >&2; exit 1; }
	@mkdir -p build/xschem/holders $(HOME)/.xschem
	printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/holders/holder_$*.sch
	@# Accept exit code 10: xschem gives it for any schematic that holds a kit MOS symbol (a lone kit
	@# nfet too), with a good netlist. The checks below judge the netlist instead.
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 0' \
	  -o build/xschem/holders -N holder_$*.spice build/xschem/holders/holder_$*.sch </dev/null || test $$? = 10
	@! grep 'IS MISSING' build/xschem/holders/holder_$*.spice >&2 || { echo "error: xschem found no symbol or schematic for a part of $*" >&2; exit 1; }
	sed -n '/^\.subckt/,/^\.ends/p' build/xschem/holders/holder_$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: no .subckt $* in $@" >&2; exit 1; }

xschem/bias_gen.sch xschem/bias_helper.sch: xschem/bias_gen.py
	$(PYTHON) xschem/bias_gen.py $(basename $(notdir $@)) > $@

spice/unit_array.spice: spice/unit_array.py
	$(PYTHON) spice/unit_array.py > $@

$(STIMULI) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# LAYOUT
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Each script runs in build/layout and writes only cells named after its block (unit_array also
# writes unit and unit_dummy), so the blocks' rules leave each other's cells alone.
LAYOUT_LEAVES := unit_array switch_row swing_bias bias_gen bias_helper
layout: $(LAYOUT_LEAVES:%=build/layout/%.mag) build/layout/stovik_core.mag build/spice/stovik_core_lvs.spice

# The core for LVS, without the estimated wire loads that its extraction replaces
build/spice/stovik_core_lvs.spice: spice/stovik_core.spice
	@mkdir -p build/spice
	sed '/^cw_/d' $< > $@
	@! grep -q -i '^c' $@ || { echo "error: an ideal capacitor is left in $@" >&2; exit 1; }

# bias_gen and bias_helper share their rows, channels and risers
build/layout/bias_gen.mag build/layout/bias_helper.mag: layout/bias_rows.tcl

# The assembled core reads its leaves' outlines and ports
build/layout/stovik_core.mag: layout/stovik_core.tcl $(LAYOUT_LEAVES:%=build/layout/%.mag)

build/layout/unit_array.mag: layout/unit_array.tcl spice/unit_array.py
	@mkdir -p build/layout
	$(PYTHON) spice/unit_array.py --tcl > build/layout/unit_array_map.tcl
	rm -f build/layout/unit_array.mag build/layout/unit.mag build/layout/unit_dummy.mag build/layout/unit_array.gds
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/unit_array.tcl > unit_array.log 2>&1 < /dev/null
	@test -s build/layout/unit_array.gds || { tail -20 build/layout/unit_array.log; exit 1; }

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_*.mag build/layout/$*.gds
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; exit 1; }

# Committed plots; need the klayout module of $(PYTHON_EXE)
doc/unit_array_layout.png: build/layout/unit_array.mag layout/unit_array_png.py
	$(PYTHON_EXE) layout/unit_array_png.py build/layout/unit_array.gds $@

doc/switch_row_layout.png: build/layout/switch_row.mag layout/switch_row_png.py
	$(PYTHON_EXE) layout/switch_row_png.py build/layout/switch_row.gds $@

doc/stovik_core_layout.png: build/layout/stovik_core.mag layout/unit_array_png.py
	$(PYTHON_EXE) layout/unit_array_png.py build/layout/stovik_core.gds $@ 520 1650

doc/bias_gen_layout.png doc/bias_helper_layout.png: doc/%_layout.png: build/layout/%.mag layout/unit_array_png.py
	$(PYTHON_EXE) layout/unit_array_png.py build/layout/$*.gds $@

doc/swing_bias_layout.png: build/layout/swing_bias.mag layout/unit_array_png.py
	$(PYTHON_EXE) layout/unit_array_png.py build/layout/swing_bias.gds $@ 1200 700

# LOGIC
rtl: build/rtl/stovik_logic_cosim.vvp
build/rtl/stovik_logic_cosim.vvp: rtl/stovik_logic.sv rtl/stovik_logic_cosim.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# DELIVERED TOP
# The top's logic is the routed netlist of make flow, typed out as the kit's standard cells, so
# make all runs the flow (about 80 s). make synth writes a yosys netlist of the same RTL; pass
# GATES=build/top/stovik_logic_synth.v to try the top against it without the flow.
GATES ?= build/flow/stovik_logic.v
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_PINS := CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 \
  UNARY14 UNARY13 UNARY12 UNARY11 UNARY10 UNARY9 UNARY8 UNARY7 UNARY6 UNARY5 UNARY4 UNARY3 UNARY2 UNARY1 UNARY0 \
  BINARY3 BINARY2 BINARY1 BINARY0

top: build/top/stovik_logic.spice

build/top/stovik_logic.spice: $(GATES) spice/gates_to_spice.py
	@mkdir -p build/top
	$(PYTHON) spice/gates_to_spice.py $(GATES) --pins $(LOGIC_PINS) \
	  --cells $(CELL_SPICE)/sky130_fd_sc_hd.spice $(wildcard $(CELL_SPICE)/sky130_ef_sc_hd__*.spice) \
	  --out $@ --library build/top/stovik_logic_cells.spice

synth: build/top/stovik_logic_synth.v
build/top/stovik_logic_synth.v: rtl/stovik_logic.sv
	@mkdir -p build/top
	yosys -q -l build/top/synth.log -p "read_slang $<; synth -top stovik_logic -flatten; \
	  dfflibmap -liberty $(CELL_LIBERTY); abc -liberty $(CELL_LIBERTY); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; setundef -zero; opt_clean; \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

# Testbench and reset test around the model, figures into build/logic
logic: rtl
	bash tests/logic/run.sh build/logic

# MODEL
MODEL_SOURCES := rtl/stovik_logic.sv rtl/stovik_model.sv
rtl: build/rtl/stovik_model_ramp.vvp

# The ramp bench reads held values 380 ns after each switch, so a 50 ns output step loses nothing there
build/rtl/stovik_model_ramp.vvp: $(MODEL_SOURCES) benches/stovik_model_ramp_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Pstovik_model_ramp_tb.MODEL_STEP_NS=50 -o $@ $^

# The fit and the agreement at the typical corner, as CI runs them
model: all
	$(SIGNOFF) sim $(CONFIG) modelfit --corner tt -j 2 --out build/modelfit; \
	  fit=$$?; $(SIGNOFF) sim $(CONFIG) model --corner tt -j 2 --out build/model; \
	  status=$$?; cat build/modelfit/spec/table.md build/model/spec/table.md; test $$fit = 0 -a $$status = 0

# MONTE CARLO
# Outside CI: the model's linearity over many mismatch samples at slow, 0 C, low range. Each unit is
# drawn with the sigma of the unit bench's own run at that corner: UNIT_RUN may name a finished
# `signoff sim ... unit` folder, otherwise the target runs it.
MONTECARLO_SAMPLES ?= 5000
MONTECARLO_SEED ?= 1
MONTECARLO_AT := --at temp=0 --at range=0
UNIT_RUN ?= build/montecarlo/unit
MONTECARLO_FIT := build/montecarlo/fit/spec/modelfit/slow/stovik_model.params

montecarlo: all
	@mkdir -p build/montecarlo
	test -s $(UNIT_RUN)/spec/values.csv || \
	  $(SIGNOFF) sim $(CONFIG) unit --corner slow --samples 200 $(MONTECARLO_AT) -j 2 --out $(UNIT_RUN)
	$(SIGNOFF) sim $(CONFIG) modelfit --corner slow -j 2 --out build/montecarlo/fit
	set -o pipefail; $(PYTHON) -m stovik.montecarlo --params $(MONTECARLO_FIT) --values $(UNIT_RUN)/spec/values.csv \
	  --program build/rtl/stovik_model_ramp.vvp --stimulus benches/function_stimulus.txt \
	  --samples $(MONTECARLO_SAMPLES) --seed $(MONTECARLO_SEED) --jobs 2 \
	  --table build/montecarlo/samples.txt --png doc/montecarlo.png \
	  --title "stovik_model, $(MONTECARLO_SAMPLES) samples, slow, 0 C, low range, seed $(MONTECARLO_SEED)" \
	  | tee build/montecarlo/summary.txt

# FLOW
# Stock OpenROAD flow on the logic; leaves the routed netlist at build/flow/stovik_logic.v
flow: build/flow/stovik_logic.v
build/flow/stovik_logic.v: rtl/stovik_logic.sv flow/run.sh flow/config.mk flow/stovik_logic.sdc flow/derate.tcl flow/sta.tcl flow/magic_drc.tcl
	@mkdir -p build/flow
	set -o pipefail; bash flow/run.sh build/flow | tee build/flow/figures.txt

# BENCHES AT THE TYPICAL CORNER
# JOBS=N hands signoff -j N; by default it takes every core.
TYPICAL_BENCHES := fullscale impedance settling update power function

# signoff sim exits non-zero when a row is missed or a bench gives no value; the table is printed either way.
typical: all
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0 $(if $(JOBS),-j $(JOBS)) --out build/typical; \
	  status=$$?; cat build/typical/spec/table.md; exit $$status

# NOISE
# Outside CI: .noise of IOUT at code 255, both ranges; fails where a range reads at or below shot noise.
noise: all
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --at range=0,1 -j 2 --out build/noise | tee build/noise.txt
	@awk '/^noise / { runs++; if (!match($$0, /over_shot=[0-9.e+-]+/) || substr($$0, RSTART + 10, RLENGTH - 10) + 0 <= 1) bad++ } \
	  END { if (runs != 2 || bad) { print "error: a noise run is missing or reads at or below shot noise" > "/dev/stderr"; exit 1 } }' build/noise.txt

# PLOTS
# The datasheet's curves from one run folder of signoff, as RUN=build/signoff/stovik; PLOTS picks some.
PLOTS ?= transfer settling model rangestep startup
plots:
	@test -n "$(RUN)" || { echo "error: give RUN=build/signoff/stovik, signoff's folder of the run" >&2; exit 1; }
	$(PYTHON) doc/plots.py plots $(RUN) --only $(PLOTS)
	mkdir -p build
	$(PYTHON) doc/plots.py tables $(RUN) > build/datasheet_tables.md

# CROSSINGS
# Outside CI: each block's shortest bench once at the crossings, table into doc/crossings.rst.
CROSSING_CORNERS := ss_cold_rclow,ff_hot_lowvdd,sf_cold,fs_cold
CROSSING_BENCHES := unit linearity bias stability cellnode fullscale driver swingbias settling
CROSSING_RUN = $(SIGNOFF) sim crossings/stovik_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings

crossings: all
	$(CROSSING_RUN); status=$$?; \
	  $(PYTHON) crossings/report.py build/crossings/spec/table.md $$status "$(CROSSING_RUN)" > doc/crossings.rst

# Magic's antenna check on the assembled core, which signoff does not run; any marked area fails
antenna: build/layout/stovik_core.mag
	@result=$$(SIGNOFF_DIR=build/antenna bash layout/antenna.sh stovik_core) && echo "$$result" && \
	  test "$$result" = "antenna_violations = 0" || { echo "error: Magic's antenna check marks the core, see build/antenna/antenna_work/antenna.log" >&2; exit 1; }

test: antenna
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
