# tp_clkgen build and check targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/twophase.toml
CORNER ?= tt
BUILD := build
NETLIST := $(BUILD)/netlist

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test signoff sim ring-sweep trend clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETLIST) -N $*.spice $<
	@test -s $@

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
