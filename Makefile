# partdsar: build products go under build/ only; rtl/ holds sources.

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/sar_ctrl_cosim.so
COSIM_SRC := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv

CONFIG  := signoff/partdsar.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
SIGNOFF ?= signoff

.PHONY: crossings all typ corners ramp mc test tcltest signoff cosim core core-signoff core-sim core-report layout plots datasheet model logic linearity clean check-corner

all: typ

# Every target that simulates draws the layout first, since $(CONFIG) reads the drawn cells from
# build/layout, and builds the sequencer's library where its benches co-simulate it.

# The whole ADC on transistors at typical: the 16 ramp codes against their ideal values, then
# code_err_lsb and conv_time_ns (signoff sim prints all that the bench prints). Bench ramp also
# runs held's inputs at tt and the fast ramp at ss_cold beside its own (its --start in $(CONFIG)).
typ: layout cosim
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

# The same ramp at one corner (CORNER=tt|ss_cold|ff_hot) or at every corner.
ramp: check-corner layout cosim
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)

corners: layout cosim
	@for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ramp --corner $$c || exit 1; done

# The comparator's trim bench: 30 fixed-seed mismatch samples at each corner, offset before
# and after the trim search at that corner.
mc: layout
	@for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) trim --corner $$c --samples 30 || exit 1; done

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)': the corners are $(CORNERS)" >&2; exit 2;; esac

# The README's test command: the tcltests and the drawn comparator's sign-off beside the whole
# sign-off (their logs printed once all three have ended), then the extracted comparator's
# figures from the whole sign-off's runs (core-report). Only SIGNOFF PASS is signed off; SIGNOFF
# OPEN (all that failed is in signoff/pending) passes this target.
test: layout cosim
	@mkdir -p build
	@$(MAKE) -s tcltest > build/tcltest.log 2>&1 & tests=$$!; \
	  $(MAKE) core-signoff > build/core-signoff.log 2>&1 & core=$$!; \
	  $(MAKE) signoff; status=$$?; \
	  wait $$tests; tests_status=$$?; wait $$core; core_status=$$?; \
	  cat build/tcltest.log build/core-signoff.log; \
	  test $$tests_status -eq 0 || echo "make test: the tcltests failed (build/tcltest.log)" >&2; \
	  test $$core_status -eq 0 || echo "make test: the drawn comparator's sign-off failed (build/core-signoff.log)" >&2; \
	  test $$status -eq 0 && test $$tests_status -eq 0 && test $$core_status -eq 0
	$(MAKE) -s core-report CORE_RUN=build/signoff/partdsar CORE_NOMINAL_RUN=build/signoff/partdsar \
	  CORE_ENERGY_CORNERS=tt

tcltest:
	tclsh tests/all.tcl

signoff: layout cosim
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make: signoff's verdict is not PASS or OPEN" >&2; exit 1; }

# The drawn comparator: each cell drawn by its Magic script into build/layout and signed off by
# comparator.toml (DRC, LVS, extraction, core-signoff), then the comparator's rows simulated on
# the extracted netlists through the cells' layout keys in $(CONFIG) (core-sim): with no
# mismatch the offset at trim 0000, and the trim bench over SAMPLES mismatch samples, then in a
# second run with no mismatch the decision and the energy at every corner (decide's +/-1.5 mV
# races cannot read DEC right in a sample whose offset is larger). core-report prints every
# figure, the wiring on each cell's swinging nodes (layout/swinging_nodes.txt) among them, or
# why it is missing, and fails on a missing one; signoff judges the rows.
LAYOUT_CELLS := vcdl pd_latch
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG := signoff/comparator.toml
CORE_OUT ?= build/core
CORE_RUN ?= $(CORE_OUT)/sim
CORE_NOMINAL_RUN ?= $(CORE_OUT)/nominal
CORE_ENERGY_CORNERS ?= $(CORNERS)
SAMPLES ?= 30
CORE_JOBS ?= 2

core: core-signoff
	@$(MAKE) -s core-sim
	@$(MAKE) -s core-report

core-signoff: layout cosim
	@rm -rf $(CORE_OUT) && mkdir -p $(CORE_OUT)
	$(SIGNOFF) run $(CORE_CONFIG) -v -j $(CORE_JOBS) --out $(CORE_OUT)/signoff 2>&1 | tee $(CORE_OUT)/signoff-run.log
	@tail -n 1 $(CORE_OUT)/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make core: signoff's verdict on $(CORE_CONFIG) is not PASS or OPEN" >&2; exit 1; }

# signoff sim exits 1 when a row is missed, which passes here unless a run also failed or a row
# went unmeasured; any other failure stops core
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(strip $(CORNERS)))
SIM_FAILED := , not measured|runs? failed|gave no value
core-sim:
	@echo "$(SIGNOFF) sim $(CONFIG) trim --samples $(SAMPLES) -j $(CORE_JOBS) --out $(CORE_OUT)/sim"
	@$(SIGNOFF) sim $(CONFIG) trim --samples $(SAMPLES) -j $(CORE_JOBS) --out $(CORE_OUT)/sim \
	  > $(CORE_OUT)/sim.log 2>&1 || { grep -q '^row .*, missed' $(CORE_OUT)/sim.log && \
	  ! grep -qE '$(SIM_FAILED)' $(CORE_OUT)/sim.log; } || \
	  { grep -v '^row .*, met' $(CORE_OUT)/sim.log | tail -n 20; \
	    echo "make core: signoff sim failed (see $(CORE_OUT)/sim.log)" >&2; exit 1; }
	@echo "$(SIGNOFF) sim $(CONFIG) decide energy --corner $(CORNER_LIST) -j $(CORE_JOBS) --out $(CORE_OUT)/nominal"
	@$(SIGNOFF) sim $(CONFIG) decide energy --corner $(CORNER_LIST) -j $(CORE_JOBS) --out $(CORE_OUT)/nominal \
	  > $(CORE_OUT)/nominal.log 2>&1 || { grep -q '^row .*, missed' $(CORE_OUT)/nominal.log && \
	  ! grep -qE '$(SIM_FAILED)' $(CORE_OUT)/nominal.log; } || \
	  { grep -v '^row .*, met' $(CORE_OUT)/nominal.log | tail -n 20; \
	    echo "make core: signoff sim failed (see $(CORE_OUT)/nominal.log)" >&2; exit 1; }

core-report:
	@tclsh tcl/core_report.tcl $(CORE_RUN) $(CORE_NOMINAL_RUN) "$(CORNERS)" "$(CORE_ENERGY_CORNERS)" "$(LAYOUT_CELLS)" || \
	  { echo "make core: a figure of the extracted comparator is missing ($(CORE_RUN), $(CORE_NOMINAL_RUN))" >&2; exit 1; }

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# A cell is drawn again when its script is newer than its GDS, so that the sign-offs that make
# test runs side by side read one drawing; draw-CELL draws it whatever its age. Magic goes on
# after an error in its script, so the old GDS is removed first and a script that stops early
# leaves none.
define draw_cell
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
endef

build/layout/%.gds: layout/%.tcl
	$(draw_cell)

draw-%:
	$(draw_cell)

# The layout pictures kept in doc/, each marked with its cell and the commit it shows; refused
# while the layout scripts differ from that commit.
plots: layout
	@test -n "$(PYTHON_EXE)" || { echo "make plots: PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	@for c in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds $$c doc/layout-$$c.png || exit 1; \
	  echo "wrote doc/layout-$$c.png"; done

# The datasheet's curves (doc/ds-*.png, gnuplot, installed from apt where missing) and its table
# of results, both from a whole sign-off run's folder (DS_RUN), each naming the run (DS_NAME).
DS_RUN ?= build/signoff/partdsar
DS_NAME ?= run of commit $(shell git rev-parse --short HEAD)
datasheet:
	@command -v gnuplot >/dev/null 2>&1 || { \
	  export DEBIAN_FRONTEND=noninteractive; apt-get update -q && apt-get install -y -q gnuplot-nox; } || \
	  { echo "make datasheet: gnuplot could not be installed" >&2; exit 1; }
	@test -f $(DS_RUN)/spec/values.csv || \
	  { echo "make datasheet: $(DS_RUN)/spec/values.csv is missing: run make signoff first" >&2; exit 1; }
	tclsh tcl/datasheet_plots.tcl $(DS_RUN) "$(DS_NAME)" build/datasheet doc
	tclsh tcl/results_table.tcl --kind $(DS_RUN)/spec/table.md $(DS_RUN)/spec/values.csv "$(DS_NAME)" \
	  doc/datasheet.md $(CONFIG) signoff/partdsar.limits.toml

# The real-number model at every corner through the bench model: its parameters simulated at the
# corner side by side beside the transistor ramp's two runs, then the model's SNDR,
# DNL and INL of each corner printed from its run. signoff sim exits 1 when a row is missed,
# which passes here: signoff judges the rows.
MODEL_OUT ?= build/model
model: layout cosim
	@mkdir -p $(MODEL_OUT)
	@for c in $(CORNERS); do \
	  echo "$(SIGNOFF) sim $(CONFIG) model --corner $$c -j 1 --out $(MODEL_OUT)/$$c"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$c -j 1 --out $(MODEL_OUT)/$$c > $(MODEL_OUT)/$$c.log 2>&1 || \
	    grep -q '^row .*, missed' $(MODEL_OUT)/$$c.log || \
	    { tail -n 20 $(MODEL_OUT)/$$c.log; echo "make model: signoff sim failed at $$c ($(MODEL_OUT)/$$c.log)" >&2; exit 1; }; \
	done
	@for c in $(CORNERS); do \
	  log=$(MODEL_OUT)/$$c/spec/model/$$c/command.log; \
	  test $$(grep -cE '^(sndr_db|dnl_lsb|inl_lsb) = ' $$log) -eq 3 || \
	    { echo "make model: $$log lacks SNDR, DNL or INL" >&2; exit 1; }; \
	  grep -E '^(sndr_db|dnl_lsb|inl_lsb) = ' $$log | sed "s/^/$$c: /"; \
	done

# The model's long code sweep (bench linearity: 64 hits a code, every mismatch seed) at every
# corner, recorded in doc/linearity.md with the commit it ran on; a corner that fails is listed
# there, and the target fails after writing the page.
LIN_OUT ?= build/linearity
linearity: layout
	@mkdir -p $(LIN_OUT)
	@for c in $(CORNERS); do \
	  echo "$(SIGNOFF) sim $(CONFIG) linearity --corner $$c -j 1 --out $(LIN_OUT)/$$c"; \
	  $(SIGNOFF) sim $(CONFIG) linearity --corner $$c -j 1 --out $(LIN_OUT)/$$c > $(LIN_OUT)/$$c.log 2>&1 || \
	    echo "make linearity: signoff sim failed at $$c ($(LIN_OUT)/$$c.log)" >&2; \
	done
	@tclsh tcl/linearity_doc.tcl $(LIN_OUT) "$(CORNERS)" $$(git describe --always --dirty) > doc/linearity.md; \
	  rc=$$?; echo "wrote doc/linearity.md"; exit $$rc

# The sequencer: the flow, then the Icarus bench (rtl/tb/sar_ctrl_tb.sv with the model's
# comparator, the same command as the bench logic, about 2 s). The bench's figures are printed,
# then the target fails unless both are zero.
LOGIC_OUT := build/logic/bench

logic: flow
	@mkdir -p $(LOGIC_OUT)
	@tclsh tcl/logic_bench.tcl $(LOGIC_OUT) > $(LOGIC_OUT).log 2>&1; rc=$$?; cat $(LOGIC_OUT).log; \
	  test $$rc -eq 0 || { echo "make logic: the bench did not run (see above)" >&2; exit 1; }
	@grep -qx 'failures = 0' $(LOGIC_OUT).log && grep -qx 'reset_unknowns = 0' $(LOGIC_OUT).log || \
	  { echo "make logic: the sequencer's bench failed ($(LOGIC_OUT)/logic.log)" >&2; exit 1; }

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
