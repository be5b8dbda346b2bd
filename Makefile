# tp_clkgen build and check targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/twophase.toml
CORNER ?= tt
BUILD := build
NETLIST := $(BUILD)/netlist

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout layout-plots rstring test signoff signoff-layout check main sim trend clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETLIST) -N $*.spice $<
	@test -s $@

# Magic writes the GDS last, so a script that stops early leaves none behind
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/tp_cell.gds $(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_dline.gds $(LAYOUT)/tp_noc.gds

$(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_dline.gds: $(LAYOUT)/tp_cell.gds

$(LAYOUT)/tp_noc.gds: $(LAYOUT)/tp_dline.gds

$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

# pictures of the drawn blocks for the design notes
PYTHON_EXE ?= python3
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
layout-plots: layout
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_cell.gds $(LAYERS) --output doc/plots/tp_cell_layout.png
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_ring.gds $(LAYERS) --output doc/plots/tp_ring_layout.png --width 1200 --height 180
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_mux4.gds $(LAYERS) --output doc/plots/tp_mux4_layout.png --width 600 --height 560
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_dline.gds $(LAYERS) --output doc/plots/tp_dline_layout.png --width 1400 --height 200
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_nor2.gds $(LAYERS) --output doc/plots/tp_nor2_layout.png --width 340 --height 820
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_drv.gds $(LAYERS) --output doc/plots/tp_drv_layout.png --width 400 --height 720
	$(PYTHON_EXE) meas/layout_png.py $(LAYOUT)/tp_noc.gds $(LAYERS) --output doc/plots/tp_noc_layout.png --width 1200 --height 380

# the string's span: 28 units below T0 and 52 above T63, 8.4 mV a code at the string, 8 mV at VB
rstring:
	tclsh cells/tp_rstring.tcl 28 52

test:
	tclsh tests/all.tcl

LAYOUT_CONFIGS := signoff/tp_cell.toml signoff/tp_ring.toml signoff/tp_dline.toml signoff/tp_noc.toml

signoff: netlists layout
	signoff run $(CONFIG)

signoff-layout: netlists layout
	@for config in $(LAYOUT_CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# the test command of the README, run by CI
check: netlists test signoff-layout signoff

# the whole circuit at typical, 27 C and 1.8 V, without the mismatch samples
main: netlists
	signoff sim $(CONFIG) clock --corner tt --samples 0 --at temp=27 --at vdd=1.8

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# delay against VB beside Table II of Todani, Mal and Maji; |Vtp| of the pass gate at tt
VTP ?= 0.44
RING_LOG = $(BUILD)/signoff/twophase.sim.ring/spec/ring/tt/run.log
trend: netlists
	signoff sim $(CONFIG) ring --corner tt
	tclsh meas/trend.tcl $(RING_LOG) --vtp $(VTP) --output doc/plots/ring_trend.png \
	    --label "ring bench, schematic, tt 27 C 1.8 V, $$(git describe --always --dirty)"

clean:
	rm -rf $(BUILD)
