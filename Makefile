PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS ?= yosys
TCLSH ?= tclsh

CTRL := build/ctrl
STIM := build/stim
BENCHES := macro column power standby reset

.PHONY: all ctrl stimulus test macro signoff clean

all: ctrl stimulus

ctrl: $(CTRL)/rf_ctrl.sp

# abc can hang under a long TMPDIR or a dumb terminal
$(CTRL)/rf_ctrl.json: rtl/rf_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(CTRL)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL)/rf_ctrl.sp: $(CTRL)/rf_ctrl.json scripts/ctrl_spice.tcl
	$(TCLSH) scripts/ctrl_spice.tcl $< $@

stimulus: $(BENCHES:%=$(STIM)/%.sp)

$(STIM)/%.sp: tests/cases/%.vec scripts/stimulus.tcl tcl/vectors.tcl
	mkdir -p $(STIM)
	$(TCLSH) scripts/stimulus.tcl $< $@

test:
	$(TCLSH) tests/run.tcl

macro: all
	signoff sim signoff/rosmid.toml macro --corner tt

signoff: all
	signoff run signoff/rosmid.toml

clean:
	rm -rf build
