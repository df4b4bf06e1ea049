# luzquad build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)

PEX := build/layout/shaper_core.pex.spice

.PHONY: all netlists compare-netlists cosim logic model layout extracted test clean crossings channel-mismatch noise

all: netlists cosim logic model layout extracted

# Netlist every leaf schematic
netlists: $(NETLISTS)

# The kit's xschemrc reads PDK, so a PDK of another kit in the environment must not reach it
build/schematic/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Leaf netlists against a reference set, REFERENCE=folder of CELL.spice
compare-netlists: netlists
	@test -n "$(REFERENCE)" || { echo "compare-netlists needs REFERENCE=folder"; exit 2; }
	python3 tools/compare_netlists.py --reference $(REFERENCE) --netlists build/schematic --any-order shaper_core --allow-renames quad_string

# Control logic for ngspice's d_cosim
cosim: build/cosim/luzquad_ctrl.vvp

build/cosim/luzquad_ctrl.vvp: rtl/luzquad_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Reset test on the RTL and on a gate netlist of the kit's cells
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_TYP := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
logic: build/logic/reset_rtl.vvp build/logic/reset_gates.vvp

build/logic/luzquad_ctrl_gates.v: rtl/luzquad_ctrl.sv
	@mkdir -p $(dir $@)
	yosys -q -l build/logic/gates.log -p "read_verilog -sv $<; synth -flatten -top luzquad_ctrl; \
	    dfflibmap -liberty $(STDCELL_TYP); abc -liberty $(STDCELL_TYP); \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	    write_verilog -noattr $@"

build/logic/reset_rtl.vvp: benches/logic/reset_test.sv rtl/luzquad_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Icarus says 'sorry' to the cells' conditional timing paths, which a zero-delay test does not use
build/logic/reset_gates.vvp: benches/logic/reset_test.sv build/logic/luzquad_ctrl_gates.v
	iverilog -g2012 -o $@ $^ $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
	    2> build/logic/reset_gates.log || { cat build/logic/reset_gates.log; exit 1; }

# Signal path model for ngspice
model: build/model/luzquad.osdi

build/model/luzquad.osdi: model/luzquad.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Drawn shaper core, from its KLayout script
layout: build/layout/shaper_core.gds

build/layout/shaper_core.gds: layout/shaper_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) $< --output $@

# Simulation netlist of the drawn core, from signoff's extraction
extracted: $(PEX)

$(PEX): build/layout/shaper_core.gds build/schematic/shaper_core.spice tools/core_netlist.py
	signoff extract layout/extract.toml shaper_core
	python3 tools/core_netlist.py build/extracted/shaper_core.spice $@

clean:
	rm -rf build

# Records outside CI, each written to its own folder under build/records
JOBS ?= 4
CROSSINGS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow
BLOCK_BENCHES := vi_dc vi_loop chop_tran cascode_core iv_loop iv_tran ls_tran

crossings: all
	signoff sim -j $(JOBS) --out build/records/crossings benches/records.toml startup shaper $(BLOCK_BENCHES) --corner $(CROSSINGS)

channel-mismatch: all
	signoff sim -j $(JOBS) --out build/records/channel benches/records.toml channel --corner tt,slow_cold,fast_hot --samples 20

noise: all
	signoff sim --out build/records/noise signoff/luzquad.toml noise --corner tt,slow_cold,fast_hot

# Unit tests, then the sign-off of every configuration
test: all
	python3 -m pytest -q tests
	@# each run of the benches makes its own tester's passes
	rm -rf build/tester_passes
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    python3 tools/timed.py --label $$config signoff run $$config || exit $$?; \
	done
