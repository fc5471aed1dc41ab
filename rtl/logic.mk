# ----------------------------------------------------------------------
# logic.mk  sequencer Icarus model, gate netlist and testbench
# ----------------------------------------------------------------------

SG13G2_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_RTL  := rtl/sequencer.sv

.PHONY: logic logic-test logic-clean

logic: build/sequencer.vvp build/sequencer.spice

# Icarus model for d_cosim
build/sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# Kit views
build/stdcell/typ.lib: $(SG13G2_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(@D)
	ln -sf $< $@

# Empty modules with the signal ports of each kit subcircuit, in its order
build/stdcell/ports.v: $(SG13G2_STDCELL)/spice/sg13g2_stdcell.spice
	@mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" { \
	    ports = ""; \
	    for (i = 3; i <= NF; i++) \
	        if ($$i != "VDD" && $$i != "VSS") ports = ports (ports == "" ? "" : ", ") $$i; \
	    if (ports != "") printf "module %s (%s);\n    inout %s;\nendmodule\n", $$2, ports, ports \
	}' $< > $@

# Gate netlist
# An open pin (_NC) or a 0 V jumper (V) in the netlist fails the build.
build/sequencer.spice: rtl/synth.ys $(SEQUENCER_RTL) build/stdcell/typ.lib build/stdcell/ports.v
	yosys -q -l build/synth.log -s rtl/synth.ys
	@if grep -qE '^V|_NC' $@; then echo "$@: open pin or jumper" >&2; rm -f $@; exit 1; fi

# Testbench and reset test, alone
LOGIC_DIR ?= build/logic

logic-test:
	$(PYTHON) benches/logic.py --out $(LOGIC_DIR) $(SEQUENCER_RTL)

logic-clean:
	rm -rf build/sequencer.vvp build/sequencer.spice build/sequencer_signals.spice \
	    build/sequencer.stat build/synth.log build/stdcell build/logic
