# partdsar: build products go under build/ only; rtl/ holds sources.

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/sar_ctrl_cosim.so
COSIM_SRC := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv

CONFIG  := signoff/partdsar.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
SIGNOFF ?= signoff

.PHONY: all typ corners ramp mc test tcltest signoff cosim core model logic linearity clean check-corner

all: typ

# The whole ADC on transistors at typical: the 16 ramp codes against their ideal values, then
# code_err_lsb and conv_time_ns (signoff sim prints all that the bench prints).
typ: cosim
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

# The same ramp at one corner (CORNER=tt|ss_cold|ff_hot) or at every corner.
ramp: check-corner cosim
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)

corners: cosim
	@for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ramp --corner $$c || exit 1; done

# The comparator's trim bench: 30 fixed-seed mismatch samples at each corner, offset before
# and after the trim search at that corner.
mc:
	@for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) trim --corner $$c --samples 30 || exit 1; done

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)': the corners are $(CORNERS)" >&2; exit 2;; esac

# The README's test command: the tcltests, then the whole sign-off. Only SIGNOFF PASS is
# signed off; SIGNOFF OPEN (all that failed is in signoff/pending) passes this target.
test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: cosim
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make: signoff's verdict is not PASS or OPEN" >&2; exit 1; }

# Not built yet (signoff/pending lists each): they fail with a clear message.
core:
	@echo "make core: not built yet: the comparator's Magic layout, DRC, LVS and extraction come with a later issue (signoff/pending: layout)" >&2; exit 1
model:
	@echo "make model: not built yet: the real-number SystemVerilog model comes with a later issue (signoff/pending: model)" >&2; exit 1
logic:
	@echo "make logic: not built yet: the sequencer's Icarus bench and OpenROAD flow come with a later issue (signoff/pending: logic)" >&2; exit 1
linearity:
	@echo "make linearity: not built yet: the long model code sweep needs the model (signoff/pending: model)" >&2; exit 1

# The sequencer for ngspice's d_cosim: ngspice's vlnggen script runs Verilator and g++ in the
# current folder and names the library after the first .v file, so it runs in build/cosim on
# the wrapper (a .v file) with sar_ctrl.sv after it. Verilator's own flags (-Os, -fpic) only:
# no -march=native.
cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --top-module sar_ctrl_cosim -Wall \
	  $(ROOT)/rtl/sar_ctrl_cosim.v $(ROOT)/rtl/sar_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

clean:
	rm -rf build
