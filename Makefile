NGSPICE ?= ngspice
TCLSH   ?= tclsh
SIGNOFF ?= signoff

BUILD = build
RTL   = rtl/hm_seq_cosim.sv rtl/hm_seq.sv
COSIM = $(BUILD)/hm_seq_cosim.so
CONFIG = signoff/hurdle_mixer.toml

.PHONY: all unit sim test clean

all: $(COSIM)

# d_cosim library
# vlnggen names its library after the first *.v argument and, given only
# *.sv sources, writes a file called ".so", which is renamed here.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/hm_seq_cosim
	mkdir -p $(BUILD)/hm_seq_cosim
	cd $(BUILD)/hm_seq_cosim && $(NGSPICE) vlnggen -- --top-module hm_seq_cosim $(addprefix ../../,$(RTL))
	mv $(BUILD)/hm_seq_cosim/.so $@

unit:
	$(TCLSH) tests/all.tcl

# whole mixer at the typical corner
sim: $(COSIM)
	$(SIGNOFF) sim $(CONFIG) conv wake --corner tt

test: $(COSIM) unit
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
