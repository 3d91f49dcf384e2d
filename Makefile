# partdsar: build products go under build/ only; rtl/ holds sources.

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/sar_ctrl_cosim.so
COSIM_SRC := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv

CONFIG  := signoff/partdsar.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
SIGNOFF ?= signoff

.PHONY: crossings all typ corners ramp mc test tcltest signoff cosim core core-sim layout plots model logic linearity clean check-corner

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

# The README's test command: the tcltests, make core (its sampled trim run cut to TEST_SAMPLES),
# then the whole sign-off. Only SIGNOFF PASS is
# signed off; SIGNOFF OPEN (all that failed is in signoff/pending) passes this target.
test: tcltest
	$(MAKE) core SAMPLES=$(TEST_SAMPLES) CORE_JOBS=$(JOBS)
	$(MAKE) signoff

tcltest:
	tclsh tests/all.tcl

signoff: cosim
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make: signoff's verdict is not PASS or OPEN" >&2; exit 1; }

# The drawn comparator: each cell drawn by its Magic script into build/layout, signed off by
# comparator.toml (DRC, LVS, extraction), then the comparator's rows simulated on the extracted
# netlists through the cells' layout keys in $(CONFIG): with no mismatch the offset at trim 0000,
# the decision and the energy; the trim bench over SAMPLES mismatch samples. Every figure is
# printed, or why it is missing, before the target fails on a missing one or a failed simulation.
# signoff sim exits 1 when a row is missed, which passes here: signoff judges the rows.
LAYOUT_CELLS := vcdl pd_latch
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG := signoff/comparator.toml
DRAWN_RE = $(shell echo $(LAYOUT_CELLS) | tr ' ' '|')
CORE_OUT ?= build/core
SAMPLES ?= 30
CORE_JOBS ?= 2
# make test cuts core's sampled trim run: the sign-off itself runs all 30 samples a corner
TEST_SAMPLES ?= 3
JOBS ?= $(shell nproc)

core: layout cosim
	@rm -rf $(CORE_OUT) && mkdir -p $(CORE_OUT)
	$(SIGNOFF) run $(CORE_CONFIG) -v -j $(CORE_JOBS) --out $(CORE_OUT)/signoff 2>&1 | tee $(CORE_OUT)/signoff-run.log
	@tail -n 1 $(CORE_OUT)/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make core: signoff's verdict on $(CORE_CONFIG) is not PASS or OPEN" >&2; exit 1; }
	@$(MAKE) -s core-sim CORE_SIM=nominal CORE_ARGS="trim decide energy --samples 0"
	@! grep -Eq '^Not a sign-off\. Schematics? of ([^;]*[ ,])?($(DRAWN_RE))[,;]' $(CORE_OUT)/nominal/sim.log || \
	  { echo "make core: signoff simulated a drawn cell ($(LAYOUT_CELLS)) from its schematic: $(CONFIG) needs a [[cell]] with its layout key for each" >&2; exit 1; }
	@$(MAKE) -s core-sim CORE_SIM=samples CORE_ARGS="trim --samples $(SAMPLES)"
	@tclsh tcl/core_report.tcl $(CORE_OUT)/signoff/netlists/vcdl.spice $(CORE_OUT)/nominal \
	  $(CORE_OUT)/samples "$(CORNERS)" "$(LAYOUT_CELLS)" || { echo "make core: a figure is missing" >&2; exit 1; }
	@! ls $(CORE_OUT)/*.failed > /dev/null 2>&1 || \
	  { echo "make core: signoff sim failed: $$(cat $(CORE_OUT)/*.failed)" >&2; exit 1; }

# one signoff sim for core; its output goes into its folder (which signoff empties first) as
# sim.log, and a failure is noted in CORE_SIM.failed for core to report once all is printed
core-sim:
	@echo "$(SIGNOFF) sim $(CONFIG) $(CORE_ARGS) -j $(CORE_JOBS) --out $(CORE_OUT)/$(CORE_SIM)"
	@$(SIGNOFF) sim $(CONFIG) $(CORE_ARGS) -j $(CORE_JOBS) --out $(CORE_OUT)/$(CORE_SIM) > $(CORE_OUT)/$(CORE_SIM).log 2>&1 || \
	  grep -q '^row .*, missed' $(CORE_OUT)/$(CORE_SIM).log || \
	  { grep -v '^row .*, met' $(CORE_OUT)/$(CORE_SIM).log | tail -n 20; \
	    echo "$(CORE_ARGS) (see $(CORE_OUT)/$(CORE_SIM).log)" > $(CORE_OUT)/$(CORE_SIM).failed; }
	@mkdir -p $(CORE_OUT)/$(CORE_SIM) && cp $(CORE_OUT)/$(CORE_SIM).log $(CORE_OUT)/$(CORE_SIM)/sim.log

layout: $(addprefix draw-,$(LAYOUT_CELLS))

# Magic goes on after an error in its script, so the old GDS is removed first and a script that
# stops early leaves none.
draw-%:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f layout/$*.tcl || { echo "make: layout/$*.tcl is missing, so $* cannot be drawn" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	@$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || \
	  { tail -n 20 build/layout/$*.log; echo "make: magic failed on layout/$*.tcl (build/layout/$*.log)" >&2; exit 1; }
	@! grep -E '^(Error|Cannot|Unknown|Unrecognized|Bad|Invalid)|error while|invalid command' build/layout/$*.log || \
	  { echo "make: layout/$*.tcl reported an error (build/layout/$*.log)" >&2; exit 1; }
	@test -s build/layout/$*.gds || { echo "make: layout/$*.tcl wrote no build/layout/$*.gds (build/layout/$*.log)" >&2; exit 1; }
	@echo "drew build/layout/$*.gds"

# The layout pictures kept in doc/, each marked with its cell and commit.
plots: layout
	@test -n "$(PYTHON_EXE)" || { echo "make plots: PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	@for c in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds $$c doc/layout-$$c.png || exit 1; \
	  echo "wrote doc/layout-$$c.png"; done

# Not built yet (signoff/pending lists each): they fail with a clear message.
model:
	@echo "make model: not built yet: the real-number SystemVerilog model comes with a later issue (signoff/pending: model)" >&2; exit 1
logic:
	@echo "make logic: not built yet: the sequencer's Icarus bench and OpenROAD flow come with a later issue (signoff/pending: logic)" >&2; exit 1
linearity:
	@echo "make linearity: not built yet: the long model code sweep needs the model (signoff/pending: model)" >&2; exit 1

# The sequencer through the kit's stock OpenROAD flow into build/flow (flow/run.sh, the same
# command as the bench flow): routed slack and routing violations, and each output's delay and
# driver at the slow corner in build/flow/seq_timing.txt.
.PHONY: flow
flow:
	sh flow/run.sh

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

# Each block's shortest bench at the crossing corners of crossings/crossings.toml (outside CI);
# the run's table is recorded in doc/crossings.md with the commit it ran on.
CROSS_BENCHES ?= decide settle track_res dac_levels vcm
crossings: cosim
	@mkdir -p build
	$(SIGNOFF) sim crossings/crossings.toml $(CROSS_BENCHES) -j 4 --out build/crossings \
	  > build/crossings.log 2>&1 || grep -q '^row .*, missed' build/crossings.log || \
	  { tail -n 20 build/crossings.log; echo "make crossings: signoff sim failed" >&2; exit 1; }
	tclsh tcl/crossings_doc.tcl build/crossings/spec/table.md "$(CROSS_BENCHES)" > doc/crossings.md
	@echo "wrote doc/crossings.md"
