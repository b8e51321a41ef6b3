NGSPICE ?= ngspice
TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
PYTHON_EXE ?= python3

BUILD = build
RTL   = rtl/hm_seq_cosim.sv rtl/hm_seq.sv
COSIM = $(BUILD)/hm_seq_cosim.so
CONFIG = signoff/hurdle_mixer.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the four drawn leaves, each from its own script in layout/
LEAVES = hm_core hm_bleed hm_tia hm_bias
LAYOUT = $(LEAVES:%=$(BUILD)/layout/%.gds)
MACRO = $(BUILD)/layout/hurdle_mixer.gds $(BUILD)/layout/hurdle_mixer.lef
EXTRACTED = $(LEAVES:%=$(BUILD)/layout/%.spice) $(BUILD)/layout/hurdle_mixer.spice

.PHONY: all unit sim layout layout-png crossings test clean plots datasheet flow twotone

all: $(COSIM) $(LAYOUT) $(MACRO) $(EXTRACTED)

# d_cosim library
# vlnggen names its library after the first *.v argument and, given only
# *.sv sources, writes a file called ".so", which is renamed here.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/hm_seq_cosim
	mkdir -p $(BUILD)/hm_seq_cosim
	cd $(BUILD)/hm_seq_cosim && $(NGSPICE) vlnggen -- --top-module hm_seq_cosim $(addprefix ../../,$(RTL))
	mv $(BUILD)/hm_seq_cosim/.so $@

# each leaf drawn in batch magic, in a folder of its own for its generated subcells
layout: $(LAYOUT) $(MACRO) $(EXTRACTED)

$(BUILD)/layout/hm_core.gds: layout/hm_quad.tcl

$(BUILD)/layout/%.gds: layout/%.tcl
	rm -rf $(BUILD)/layout/$* $@
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s $(BUILD)/layout/$*/$*.gds || { tail -20 $(BUILD)/layout/$*/magic.log; echo "error: magic wrote no $*.gds"; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@

# the macro from the leaves' gds, with its lef abstract
$(MACRO) &: layout/hurdle_mixer.tcl layout/draw.tcl $(LAYOUT)
	rm -rf $(BUILD)/layout/hurdle_mixer $(MACRO)
	mkdir -p $(BUILD)/layout/hurdle_mixer
	cd $(BUILD)/layout/hurdle_mixer && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/hurdle_mixer.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	for view in gds lef; do \
		test -s $(BUILD)/layout/hurdle_mixer/hurdle_mixer.$$view || { tail -20 $(BUILD)/layout/hurdle_mixer/magic.log; echo "error: magic wrote no hurdle_mixer.$$view"; exit 1; }; \
		mv $(BUILD)/layout/hurdle_mixer/hurdle_mixer.$$view $(BUILD)/layout/; \
	done

# the simulated netlist of each leaf and of the macro, flat, fingers joined
$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds layout/extract.tcl scripts/fingers.tcl scripts/netlist.tcl spice/%.spice
	rm -rf $(BUILD)/layout/$*/extract
	mkdir -p $(BUILD)/layout/$*/extract
	cp $< $(BUILD)/layout/$*/extract/
	cd $(BUILD)/layout/$*/extract && CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../../layout/extract.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	$(TCLSH) scripts/fingers.tcl $* $(BUILD)/layout/$*/extract/$*_flat.spice spice/$*.spice > $@.part
	mv $@.part $@

layout-png: $(BUILD)/layout/hm_core.gds $(BUILD)/layout/hurdle_mixer.gds
	$(PYTHON_EXE) layout/render.py $(BUILD)/layout/hurdle_mixer.gds doc/hurdle_mixer_layout.png
	$(PYTHON_EXE) layout/render.py $(BUILD)/layout/hm_core.gds doc/hm_core_layout.png

unit:
	$(TCLSH) tests/all.tcl

# whole mixer at the typical corner
sim: $(COSIM) $(LAYOUT) $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) conv wake --corner tt

# each block's shortest bench at the crossings of the corners, outside CI
crossings: $(COSIM) $(LAYOUT) $(EXTRACTED)
	$(TCLSH) scripts/crossings.tcl

# every configuration at once, each into its own log, printed in turn
test: $(COSIM) $(LAYOUT) $(MACRO) $(EXTRACTED) unit
	rm -rf $(BUILD)/test
	mkdir -p $(BUILD)/test
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ $(SIGNOFF) run $$config > $(BUILD)/test/$$name.log 2>&1; echo $$? > $(BUILD)/test/$$name.rc; } & \
	done; wait
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat $(BUILD)/test/$$name.log || status=1; \
		test "$$(cat $(BUILD)/test/$$name.rc)" = 0 || { echo "error: signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

clean:
	rm -rf $(BUILD)

# datasheet plots from the benches' own runs, hm_core extracted
plots: $(COSIM) $(LAYOUT) $(EXTRACTED)
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	$(TCLSH) scripts/plots.tcl

# tables of characteristics from the last signoff run and schematic runs of conv, s11 and noise
datasheet:
	$(TCLSH) scripts/datasheet.tcl

# OpenROAD flow of hm_seq, timed at its slow and fast corners
flow:
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(BUILD)/flow $(TCLSH) benches/flow.tcl

# transistor two-tone sweep at tt, slow and fast, recorded in doc/twotone.rst, outside CI
twotone: $(LAYOUT) $(EXTRACTED)
	$(TCLSH) scripts/sweep.tcl
