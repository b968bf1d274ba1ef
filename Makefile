PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS ?= yosys
TCLSH ?= tclsh
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

CTRL := build/ctrl
REDUCED := build/spice/rf_core_reduced.sp
REDUCED32 := build/spice/rosmid32_reduced.sp
STIM := build/stim
BENCHES := macro column power standby reset sag sag_asleep model wake entry macro32 column32 power32 standby32 march32 model32 wake32

.PHONY: all ctrl reduced stimulus test macro macro32 signoff clean

all: ctrl reduced stimulus

LOGIC := rf_ctrl rf_ctrl32 rf_pulse rf_outmux rf_bist
.SECONDARY: $(LOGIC:%=$(CTRL)/%.json)

ctrl: $(LOGIC:%=$(CTRL)/%.sp)

# abc can hang under a long TMPDIR or a dumb terminal
$(CTRL)/%.json: rtl/%.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL)
	TOP=$* TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(CTRL)/$*.log -c scripts/synth_ctrl.tcl

$(CTRL)/%.sp: $(CTRL)/%.json scripts/ctrl_spice.tcl
	$(TCLSH) scripts/ctrl_spice.tcl $< $@

reduced: $(REDUCED) $(REDUCED32)

$(REDUCED): spice/rf_core.sp scripts/reduce_core.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/reduce_core.tcl $< $@

$(REDUCED32): spice/rf_banks.sp spice/rosmid32.sp scripts/reduce_banks.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/reduce_banks.tcl spice/rf_banks.sp spice/rosmid32.sp $@

stimulus: $(BENCHES:%=$(STIM)/%.sp)

$(STIM)/%.sp: tests/cases/%.vec scripts/stimulus.tcl tcl/vectors.tcl
	mkdir -p $(STIM)
	$(TCLSH) scripts/stimulus.tcl $< $@

test:
	$(TCLSH) tests/run.tcl

# every run reads the drawn column, and the coupling bench and rf_column.toml the three abutted ones
macro: all layout
	signoff sim signoff/rosmid.toml macro --corner tt

# the whole 32-word macro at tt, once for each bank, as function_typical runs it
macro32: all layout
	signoff sim signoff/rosmid32.toml macro --corner tt --at bank=0
	signoff sim signoff/rosmid32.toml macro --corner tt --at bank=1

signoff: all layout layout-triple
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# drawn column: Magic stops at a script error without an exit code, so the GDS is removed first
LAYOUT := build/layout
LAYOUT_SOURCES := layout/rf_column.tcl layout/rf_cell.tcl $(wildcard layout/rf_periphery.tcl)

.PHONY: layout layout-triple layout-caps layout-png rules

layout: $(LAYOUT)/rf_column.gds

$(LAYOUT)/rf_column.gds: $(LAYOUT_SOURCES)
	mkdir -p $(LAYOUT)
	rm -f $@
	$(MAGIC) layout/rf_column.tcl < /dev/null > $(LAYOUT)/rf_column.log 2>&1
	test -f $@

layout-triple: $(LAYOUT)/rf_column_triple.gds

$(LAYOUT)/rf_column_triple.gds: $(LAYOUT)/rf_column.gds layout/rf_columns.tcl
	rm -f $@
	COLUMNS=3 $(MAGIC) layout/rf_columns.tcl < /dev/null > $(LAYOUT)/rf_column_triple.log 2>&1
	test -f $@

# LU.b and wide-metal spacing on the drawn column, by the project's own script
rules: $(LAYOUT)/rf_column.gds
	$(TCLSH) benches/rules.tcl $< rf_column check

layout-caps: build/extracted/rf_column.spice
	$(TCLSH) layout/wire_caps.tcl build/extracted/rf_column.spice spice/rf_core.sp spice/rf_column_wire.sp

build/extracted/rf_column.spice: $(LAYOUT)/rf_column.gds
	signoff extract signoff/rf_column.toml rf_column

# the periphery and the first four rows, drawn by KLayout with the kit's layer colours
PNG_VIEW := import klayout.db as db, klayout.lay as lay; \
	v = lay.LayoutView(); v.load_layout("$(LAYOUT)/rf_column.gds", 0); \
	v.load_layer_props("$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"); v.max_hier(); \
	v.zoom_box(db.DBox(-0.3, -0.3, 5.51, 49.9)); v.save_image("doc/rf_column_layout.png", 229, 1975)

layout-png: $(LAYOUT)/rf_column.gds
	$(KLAYOUT_PYTHON) -c '$(PNG_VIEW)'

clean:
	rm -rf build

# controller through the stock OpenROAD flow, as the ctrl_flow bench runs it
.PHONY: flow
flow:
	$(TCLSH) benches/ctrl_flow.tcl

# shortest cycle at ss, -20 C: the critical-row bench at each period, run by hand and recorded
CYCLE_PERIODS := 3.5 4.0 4.5 5.0
.PHONY: cycle
cycle: $(CYCLE_PERIODS:%=build/cycle/%.txt)
	cat $^

build/cycle/%.txt: all layout
	mkdir -p build/cycle
	$(TCLSH) scripts/cycle.tcl $* > $@

# 32-word controller, self-test and output multiplexer in both constraint modes
.PHONY: flow32
flow32:
	$(TCLSH) benches/ctrl_flow.tcl rosmid32_logic mission selftest

# maximum step of each long deck against a fifth of it, with the deck's own options or another
# setting of the study (make step-study STEP_SETTINGS="deck trap"), run by hand outside CI
STEP_RUNS := column macro reset power standby sag_fs sag_ss coupling coupling_sf read_margin model model32 column32 macro32 power32 standby32
STEP_SETTINGS := deck
.PHONY: step-study
step-study: $(foreach setting,$(STEP_SETTINGS),$(foreach run,$(STEP_RUNS),build/step/$(run)-1-$(setting).txt build/step/$(run)-5-$(setting).txt))
	$(TCLSH) scripts/step_study.tcl table $^

build/step/%.txt: all layout layout-triple
	mkdir -p build/step
	$(TCLSH) scripts/step_study.tcl run $(subst -, ,$*) > $@

# shortest cycle of rosmid32 at ss, -20 C: its critical-row bench at each period, run by hand and recorded
CYCLE32_PERIODS := 4.0 4.5 5.0 5.5
.PHONY: cycle32
cycle32: $(CYCLE32_PERIODS:%=build/cycle32/%.txt)
	cat $^

build/cycle32/%.txt: all layout
	mkdir -p build/cycle32
	$(TCLSH) scripts/cycle.tcl $* rosmid32 > $@

# start of the march on the transistor macro at tt, driven by the synthesised self-test
.PHONY: march-start
march-start: all layout $(CTRL)/rf_bist.sp
	$(TCLSH) scripts/march_start.tcl

# cells' source rail raised in sleep by a footer and a clamp, tried on patched copies under
# build/study/raised (sleep current at ff, critical supply and the sag row asleep at fs), run by
# hand outside CI. The base is rosmid32's sleep current from its standby bench at ff, 85 C.
RAISED_BASE_UA := 1.1606
.PHONY: raised-source
raised-source: all
	mkdir -p build/study
	$(TCLSH) scripts/raised_source.tcl $(RAISED_BASE_UA) > build/study/raised_source.txt
	cat build/study/raised_source.txt
