# luzquad build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: all netlists cosim test clean

all: netlists cosim

# Netlist every leaf schematic
netlists: $(NETLISTS)

build/schematic/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Control logic for ngspice's d_cosim
cosim: build/cosim/luzquad_ctrl.vvp

build/cosim/luzquad_ctrl.vvp: rtl/luzquad_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build

# Unit tests, then the sign-off of every configuration
test: all
	python3 -m pytest -q tests
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
