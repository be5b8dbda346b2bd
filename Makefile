# tp_clkgen build and check targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/twophase.toml
CORNER ?= tt
BUILD := build
NETLIST := $(BUILD)/netlist

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

.PHONY: sleep-estimate enable-plot all netlists layout layout-plots rstring bias-network bias-offsets bias-table test signoff signoff-layout check main sim trend crossings curves predict model-table flow noise clean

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

layout: $(LAYOUT)/tp_cell.gds $(LAYOUT)/tp_nor2.gds $(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_dline.gds $(LAYOUT)/tp_noc.gds

# tp_cell's script starts by clearing every .mag, so every other block is drawn after it
$(LAYOUT)/tp_nor2.gds $(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_dline.gds: $(LAYOUT)/tp_cell.gds

$(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_noc.gds: $(LAYOUT)/tp_nor2.gds

$(LAYOUT)/tp_noc.gds: $(LAYOUT)/tp_dline.gds

$(LAYOUT)/tp_cell.gds $(LAYOUT)/tp_nor2.gds $(LAYOUT)/tp_ring.gds $(LAYOUT)/tp_dline.gds $(LAYOUT)/tp_noc.gds: layout/primitives.tcl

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

# unit counts of A2's legs: VDD, VDACB and VSS into PLUS, VB, VREF and VSS into MINUS, and VREPB into the input that replica_input names
BIAS_LEGS := supply=16 code=5 plus=3 feed=6 replica=15 reference=8 minus=3 replica_input=plus
bias-network:
	tclsh spice/tp_bias_network.tcl $(BIAS_LEGS)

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
main: netlists layout
	signoff sim $(CONFIG) clock --corner tt --samples 0 --at temp=27 --at vdd=1.8

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# delay against VB beside Table II of Todani, Mal and Maji; |Vtp| of the pass gate at tt
VTP ?= 0.44
RING_LOG = $(BUILD)/signoff/twophase.sim.ring/spec/ring/tt/run.log
trend: netlists layout
	signoff sim $(CONFIG) ring --corner tt
	tclsh meas/trend.tcl $(RING_LOG) --vtp $(VTP) --output doc/plots/ring_trend.png \
	    --label "ring bench, extracted cells, tt 27 C 1.8 V, $$(git describe --always --dirty)"

# Crossings: each block's shortest bench once at corners that the sign-off does not
# run, outside CI. Every run is kept going when one misses a row, and the target
# fails at the end if any run faulted or missed.
CROSS_CONFIG := benches/crossings.toml
CROSS := $(BUILD)/crossings
CROSS_CORNERS := ss_high_vdd ff_low_vdd sf fs ss_low_rc ff_high_rc
CROSS_CLOCK := sf fs ss_low_rc ff_high_rc
CROSS_BENCHES := ring dac bias_loop noc cell startup

# supply and temperature of each corner, as in its entry in the configuration
ss_high_vdd_at := vdd=1.98 temp=-40
ff_low_vdd_at := vdd=1.62 temp=85
sf_at := vdd=1.8 temp=27
fs_at := vdd=1.8 temp=27
ss_low_rc_at := vdd=1.62 temp=-40
ff_high_rc_at := vdd=1.98 temp=85

# The startup and clock rows also ask for 27 C and 1.8 V, so both benches are pinned
# to the corner's own point, and startup to the reset code, or at sf and fs to both
# ends of the trim window. The enable bench runs at sf's and fs's trimmed codes.
CROSS_ENABLE := sf fs
startup_codes = $(if $(filter sf fs,$(1)),4$(comma)59,4)
startup_at = $($(1)_at) code=$(startup_codes)
clock_at = $($(1)_at)
enable_code_sf := 6
enable_code_fs := 57
enable_at = $($(1)_at) code=$(enable_code_$(1))
comma := ,

CROSS_RUNS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(corner)/$(bench))) \
    $(foreach corner,$(CROSS_CLOCK),$(corner)/clock) \
    $(foreach corner,$(CROSS_ENABLE),$(corner)/enable)

define cross_run
cross-$(1)/$(2): netlists layout
	@mkdir -p $(CROSS)/$(1)
	@echo "signoff sim $(CROSS_CONFIG) $(2) --corner $(1)$(foreach point,$(strip $(call $(2)_at,$(1))), --at $(point))"
	@signoff sim $(CROSS_CONFIG) $(2) --corner $(1) --samples 0 -j 1 \
	    $(foreach point,$(call $(2)_at,$(1)),--at $(point)) \
	    --out $(CROSS)/$(1)/$(2) > $(CROSS)/$(1)/$(2).log 2>&1; \
	    echo $$$$? > $(CROSS)/$(1)/$(2).status
endef
$(foreach run,$(CROSS_RUNS),$(eval $(call cross_run,$(word 1,$(subst /, ,$(run))),$(word 2,$(subst /, ,$(run))))))

crossings: $(addprefix cross-,$(CROSS_RUNS))
	@failed=0; for run in $(CROSS_RUNS); do \
	    echo "== $$run (exit $$(cat $(CROSS)/$$run.status))"; \
	    grep -v '^Not a sign-off' $(CROSS)/$$run.log; \
	    test "$$(cat $(CROSS)/$$run.status)" = 0 || failed=1; \
	done > $(CROSS)/summary.txt; cat $(CROSS)/summary.txt; exit $$failed

# Datasheet curves, outside CI: the model's frequency at every code from tables
# made at each corner, temperature and supply, and the noc bench's gap at every
# tap at each corner. Pictures in doc/plots.
CURVES := $(BUILD)/curves
CURVE_CORNERS := tt ss ff
CURVE_POINTS := t-40_v1.8 t-10_v1.8 t27_v1.8 t55_v1.8 t85_v1.8 t27_v1.62 t27_v1.71 t27_v1.89 t27_v1.98
CURVE_FILES := $(foreach corner,$(CURVE_CORNERS),$(foreach point,$(CURVE_POINTS),$(CURVES)/$(corner)/$(point).txt))
NOC_LOGS := $(foreach corner,$(CURVE_CORNERS),$(CURVES)/noc_$(corner).log)

# the skewed corners come from the crossings' configuration
$(CURVES)/curves.toml: $(CROSS_CONFIG)
	@mkdir -p $(CURVES)
	printf '%s\n' 'include = "signoff/twophase.toml"' '[[bench]]' 'name = "model_curve"' \
	    'command = "tclsh benches/model_curve.tcl"' \
	    'cell = ["tp_cell", "tp_inv", "tp_rstring", "tp_dsw", "tp_opamp", "tp_vrep"]' > $@
	awk 'BEGIN { RS = "" } /name = "(sf|fs)"/ { print ""; print }' $(CROSS_CONFIG) >> $@

$(CURVES)/%.txt: $(CURVES)/curves.toml netlists layout
	@mkdir -p $(dir $@)
	$(eval corner := $(word 1,$(subst /, ,$*)))
	$(eval point := $(subst _v, ,$(patsubst t%,%,$(notdir $*))))
	signoff sim $(CURVES)/curves.toml model_curve --corner $(corner) -j 1 --samples 0 \
	    --at temp=$(word 1,$(point)) --at vdd=$(word 2,$(point)) --out $(CURVES)/run_$(corner)_$(notdir $*) > $(CURVES)/run_$(corner)_$(notdir $*).log
	cp $$(find $(CURVES)/run_$(corner)_$(notdir $*)/spec/model_curve -name curve.txt) $@

$(CURVES)/noc_%.log: netlists layout
	@mkdir -p $(CURVES)
	signoff sim $(CONFIG) noc --corner $* -j 1 --out $(CURVES)/run_noc_$* > $@

curves: $(CURVE_FILES) $(NOC_LOGS)
	tclsh meas/curves.tcl $(CURVES) --label "model and noc bench, $$(git describe --always --dirty)"

# Row predictions from the model before a change is built: curves at five corners,
# three temperatures and three supplies, then the trimmed code, the spare at codes 4
# and 59, both drift rows and the whole box at each corner.
PREDICT_CORNERS := tt ss ff sf fs
PREDICT_POINTS := t-40_v1.62 t-40_v1.8 t-40_v1.98 t27_v1.62 t27_v1.8 t27_v1.98 t85_v1.62 t85_v1.8 t85_v1.98
PREDICT_FILES := $(foreach corner,$(PREDICT_CORNERS),$(foreach point,$(PREDICT_POINTS),$(CURVES)/$(corner)/$(point).txt))

predict: $(PREDICT_FILES)
	tclsh meas/predict.tcl $(CURVES) --corners "$(PREDICT_CORNERS)" | tee $(CURVES)/predict.txt

# the typical table of the ring model that trim_rtl reads, from the model bench
model-table: netlists layout
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_table
	cp $(BUILD)/model_table/spec/model/tt/model.tab tests/cases/model_tt.tab

# the trim logic through the stock OpenROAD flow, routed and timed at slow and fast (build/flow/)
flow:
	tclsh flow/run.tcl

# Period jitter at the trimmed code, estimated from .noise, outside CI. The noise
# bench gives VB's operating point and noise and the ring's frequency and slope,
# and the noise_cell bench then runs one cell on that VB at that period.
# `make noise-ss noise-ff` runs the other corners.
NOISE := $(BUILD)/noise
NOISE_CONFIG := $(NOISE)/noise.toml

# each corner's trimmed code on the model (make predict)
noise_code_tt := 32
noise_code_ss := 17
noise_code_ff := 44

noise: noise-tt

$(NOISE_CONFIG):
	@mkdir -p $(NOISE)
	@printf '%s\n' '# written by make noise, kept out of signoff/ because CI runs every configuration there' \
	    'include = "signoff/twophase.toml"' '' '[[bench]]' 'name = "noise"' 'deck = "benches/noise.sp"' \
	    '' '[[bench]]' 'name = "noise_cell"' 'deck = "benches/noise_cell.sp"' > $@

noise-%: netlists layout $(NOISE_CONFIG)
	@test -n "$(noise_code_$*)" || { echo "no trimmed code for corner $*"; exit 1; }
	@rm -rf $(NOISE)/$*
	@mkdir -p $(NOISE)/$*
	/usr/bin/time -f '%U %S' -o $(NOISE)/$*/bias.cpu signoff sim $(NOISE_CONFIG) noise --corner $* --at code=$(noise_code_$*) -j 1 --out $(NOISE)/$*/bias
	@log=$$(echo $(NOISE)/$*/bias/spec/noise/$*_code_*/run.log); \
	    vb=$$(sed -n 's/^vb_v = //p' $$log | tail -n 1); \
	    mhz=$$(sed -n 's/^ring_f_mhz = //p' $$log | tail -n 1); \
	    test -n "$$vb" -a -n "$$mhz" || { echo "no VB or ring frequency in $$log"; exit 1; }; \
	    half=$$(awk -v mhz=$$mhz 'BEGIN { printf "%.6g", 0.5e-6 / mhz }'); \
	    echo "signoff sim $(NOISE_CONFIG) noise_cell --corner $* --at code=$(noise_code_$*) --at vbias=$$vb --at half_period=$$half"; \
	    /usr/bin/time -f '%U %S' -o $(NOISE)/$*/cell.cpu \
	    signoff sim $(NOISE_CONFIG) noise_cell --corner $* --at code=$(noise_code_$*) --at vbias=$$vb --at half_period=$$half \
	    -j 1 --out $(NOISE)/$*/cell
	@tclsh meas/jitter.tcl $(NOISE)/$*/bias/spec/noise/$*_code_* $(NOISE)/$*/cell/spec/noise_cell/$*_* \
	    --label "corner $*, code $(noise_code_$*), $$(git describe --always --dirty)" > $(NOISE)/$*/jitter.txt; \
	    status=$$?; cat $(NOISE)/$*/jitter.txt; exit $$status
	@echo "CPU seconds (user, system): noise $$(cat $(NOISE)/$*/bias.cpu), noise_cell $$(cat $(NOISE)/$*/cell.cpu)"

# The op-amps' offsets, A2's output error and the replica's VR at tt's trimmed code,
# nominal and in the ten fixed-seed mismatch samples, at -40, 27 and 85 C, outside CI
OFFSETS := $(BUILD)/offsets
OFFSETS_CODE := 32

$(OFFSETS)/offsets.toml:
	@mkdir -p $(OFFSETS)
	@printf '%s\n' '# written by make bias-offsets, kept out of signoff/ because CI runs every configuration there' \
	    'include = "signoff/twophase.toml"' '' '[[bench]]' 'name = "bias_offsets"' 'deck = "benches/bias_offsets.sp"' > $@

bias-offsets: netlists $(OFFSETS)/offsets.toml
	@rm -rf $(OFFSETS)/nominal $(OFFSETS)/samples
	signoff sim $(OFFSETS)/offsets.toml bias_offsets --corner tt --samples 0 --at code=$(OFFSETS_CODE) \
	    --at temp=-40,27,85 -j 1 --out $(OFFSETS)/nominal
	signoff sim $(OFFSETS)/offsets.toml bias_offsets --corner tt --samples 10 --at code=$(OFFSETS_CODE) \
	    --at temp=-40,27,85 -j 1 --out $(OFFSETS)/samples

# tp_bias's operating point at every code, at five corners, three temperatures and three
# supplies, outside CI: build/bias_table/table.txt, one row a point and code, with a
# summary of the replica and of VB against A2's floor
BIAS_TABLE := $(BUILD)/bias_table

$(BIAS_TABLE)/bias_table.toml: $(CROSS_CONFIG)
	@mkdir -p $(BIAS_TABLE)
	@printf '%s\n' '# written by make bias-table, kept out of signoff/ because CI runs every configuration there' \
	    'include = "signoff/twophase.toml"' '' \
	    '[[bench]]' 'name = "bias_table"' 'command = "tclsh benches/bias_table.tcl"' \
	    'cell = ["tp_inv", "tp_rstring", "tp_dsw", "tp_opamp", "tp_vrep"]' > $@
	awk 'BEGIN { RS = "" } /name = "(sf|fs)"/ { print ""; print }' $(CROSS_CONFIG) >> $@

bias-table: netlists layout $(BIAS_TABLE)/bias_table.toml
	/usr/bin/time -f '%U %S %e' -o $(BIAS_TABLE)/cpu.txt \
	    signoff sim $(BIAS_TABLE)/bias_table.toml bias_table --corner tt,ss,ff,sf,fs \
	    --at temp=-40,27,85 --at vdd=1.62,1.8,1.98 -j 2 --out $(BIAS_TABLE)/run > $(BIAS_TABLE)/run.log
	tclsh meas/bias_table.tcl $(BIAS_TABLE)/run/spec/bias_table $(BIAS_TABLE)/table.txt > $(BIAS_TABLE)/summary.txt
	@cat $(BIAS_TABLE)/summary.txt
	@echo "CPU seconds (user, system, wall): $$(cat $(BIAS_TABLE)/cpu.txt)"

clean:
	rm -rf $(BUILD)

# The sleep current from the operating point of the whole circuit asleep, with VREF
# and IBIAS off, at tt, ss and ff, outside CI: the estimate written down before the
# enable bench's transient reads the same point.
SLEEP := $(BUILD)/sleep
$(SLEEP)/sleep.toml:
	@mkdir -p $(SLEEP)
	@printf '%s\n' '# written by make sleep-estimate, kept out of signoff/ because CI runs every configuration there' \
	    'include = "signoff/twophase.toml"' '' '[[bench]]' 'name = "sleep_probe"' 'deck = "benches/sleep_probe.sp"' > $@

sleep-estimate: netlists layout $(SLEEP)/sleep.toml
	signoff sim $(SLEEP)/sleep.toml sleep_probe --corner tt,ss,ff -j 1 --out $(SLEEP)/run

# The datasheet's picture of a wake and a sleep, from the enable bench at tt, outside CI
ENABLE_PLOT := $(BUILD)/enable_plot
enable-plot: netlists layout
	signoff sim $(CONFIG) enable --corner tt -j 1 --out $(ENABLE_PLOT)
	gnuplot -e "set terminal pngcairo size 900,460 noenhanced font 'sans,9'; \
	    set output 'doc/plots/enable_wake_sleep.png'; \
	    set title 'enable bench, tt, 27 C, 1.8 V, code 32, $$(git describe --always --dirty)'; \
	    set xlabel 'time (us)'; set ylabel 'V, offset by trace'; set key outside right; \
	    set yrange [-0.2:8.2]; set ytics ('VB' 0, 'PHI2' 2, 'PHI1' 4, 'EN' 6); set grid xtics; \
	    plot '$(ENABLE_PLOT)/spec/enable/tt/enable.txt' every ::1 using (\$$1*1e6):(\$$2+6) with lines title 'EN', \
	    '' every ::1 using (\$$1*1e6):(\$$3+4) with lines title 'PHI1', \
	    '' every ::1 using (\$$1*1e6):(\$$4+2) with lines title 'PHI2', \
	    '' every ::1 using (\$$1*1e6):(\$$5*4) with lines title 'VB x 4'"
