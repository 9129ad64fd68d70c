# OLKA cell library: views, sign-off and tests

CELLS    := olka_c2_wk_1 olka_c2_maj_1 olka_c2sk_1 olka_skfoot_4 olka_ac2_wk_1 olka_c2_cfb_1 olka_c2r_wk_1
CORNERS  := typ slow fast
LIB_typ  := olka_typ_1p20V_25C
LIB_slow := olka_slow_1p08V_125C
LIB_fast := olka_fast_1p32V_m40C
JOBS     ?= $(shell nproc)

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM   := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
            --tcl 'set undo_type memory' --tcl 'set lvs_netlist 1'

SPICE    := $(CELLS:%=build/spice/%.spice)
GDS      := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS     := $(foreach corner,$(CORNERS),build/lib/$(LIB_$(corner)).lib)
VERILOG  := $(CELLS:%=build/verilog/%.v)

BLOCK     := olka_trees
BLOCK_DIR := build/blocks/$(BLOCK)
BLOCK_ODB := $(BLOCK_DIR)/results/ihp-sg13g2/$(BLOCK)/base/6_final.odb

STUDY_CELLS := olka_c2_wk_1 olka_ac2_wk_1 olka_c2sk_1 olka_c2_cfb_1 olka_c2r_wk_1
FEET_CELLS  := olka_c2_wk_1 olka_ac2_wk_1 olka_c2sk_1 olka_c2r_wk_1
STUDY_DIR   := build/study/invariant
FEET_DIR    := build/study/feet
FEET_WINDOW := build/study/feet_window

# What the study reads from the kit: the MOS models of every deck, and the views of the reference row
KIT_ROOT    := $(PDK_ROOT)/ihp-sg13g2
KIT_MODELS  := $(addprefix $(KIT_ROOT)/libs.tech/ngspice/models/,cornerMOSlv.lib sg13g2_moslv_mod.lib \
               sg13g2_moslv_parm.lib sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib sg13g2_moslv_stat.lib)
KIT_LIB     := $(KIT_ROOT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LEF     := $(KIT_ROOT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

# Code of each study run, with everything it sources
CHARACTERISE_CODE := bench/characterise.tcl tcl/spice.tcl tcl/cells.tcl tcl/liberty.tcl
JUDGE_CODE        := study/judge.tcl tcl/pending.tcl tcl/plan.tcl tcl/records.tcl
INVARIANT_CODE    := study/invariant.tcl $(CHARACTERISE_CODE)
TRANSITIONS_CODE  := study/transitions.tcl study/kit_c2.spice bench/verilog.tcl tcl/records.tcl $(CHARACTERISE_CODE)
FEET_CODE         := study/feet.tcl $(INVARIANT_CODE) $(JUDGE_CODE)
STUDY_DEPS        := $(EXTRACTED) $(INVARIANT_CODE) signoff/olka.limits.toml $(KIT_MODELS)

# Kit cells of the reference C-element, extracted from the kit's GDS
KIT_PARTS     := sg13g2_nand2_1 sg13g2_o21ai_1
KIT_EXTRACTED := $(KIT_PARTS:%=build/extracted/%.spice)
TRANSITIONS   := build/study/transitions/results.txt
LEAVES        := build/study/leaves/results.txt
LEAVES_CHECK  := build/study/leaves/opinion.txt
NEEDS         := build/study/needs/results.txt
SUPPLY        := build/study/supply/results.txt
SUPPLY_CHECK  := build/study/supply/opinion.txt
FOOT_GATE     := build/study/foot_gate/results.txt

# make report runs every study run afresh, so that its start, commit and wall time are those of
# the figures. study/report.tcl reads them from the environment and fails on an input changed since.
# The start is stamped once the extracted netlists are built, because a fresh build makes them
# during the run.
REPORT_START := build/study/started
ifneq ($(filter report,$(MAKECMDGOALS)),)
FRESH := $(REPORT_START)
export REPORT_COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null)
export REPORT_JOBS    := $(JOBS)
endif

.PHONY: all netlists layouts extract liberty verilog views commit-views grid block invariant study feet feet-window needs report report-check mc1000 signoff signoff-models test unit clean FORCE
.DELETE_ON_ERROR:

all: views

netlists: $(SPICE)
layouts: $(GDS)
extract: $(EXTRACTED)
liberty: $(LIBS)
verilog: $(VERILOG)

# Schematic netlists from xschem, the source of truth
define netlist_rule
build/spice/$(1).spice: cells/$(1)/$(1).sch cells/$(1)/$(1).sym
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $(1).spice $$<
endef
$(foreach cell,$(CELLS),$(eval $(call netlist_rule,$(cell))))

# Layout, GDS and LEF from the Magic script; the .mag is never reloaded
build/gds/%.gds build/lef/%.lef &: cells/%/layout.tcl tcl/draw.tcl tcl/row.tcl
	@mkdir -p build/gds build/lef build/magic
	GDS_DIR=$(CURDIR)/build/gds LEF_DIR=$(CURDIR)/build/lef $(MAGIC) $< > build/magic/$*.out 2>&1 \
	    || { cat build/magic/$*.out; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# Extraction by signoff, so that we characterise what signoff simulates
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice build/lef/%.lef signoff/olka.toml signoff/olka_library.toml
	signoff extract signoff/olka.toml $*

$(KIT_EXTRACTED): build/extracted/%.spice: signoff/olka.toml signoff/olka_library.toml
	signoff extract signoff/olka.toml $*

# Liberty at each corner from the extracted netlists
define corner_rule
build/lib/$(LIB_$(1)).lib: $(EXTRACTED) $(CELLS:%=build/lef/%.lef) bench/characterise.tcl tcl/spice.tcl tcl/liberty.tcl tcl/cells.tcl
	@mkdir -p build/lib
	tclsh bench/characterise.tcl -corner $(1) -netlists build/extracted -lef build/lef -out $$@ -jobs $(JOBS) $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rule,$(corner))))

# Verilog models from the typical Liberty
$(VERILOG) &: build/lib/$(LIB_typ).lib bench/verilog.tcl tcl/liberty.tcl tcl/cells.tcl
	@mkdir -p build/verilog
	tclsh bench/verilog.tcl -lib $< -out build/verilog $(CELLS)

# Every view; the committed copies in lef/, lib/ and verilog/ are compared by signoff's rebuilt check
views: $(SPICE) $(GDS) $(EXTRACTED) $(LIBS) $(VERILOG)

# Tables against ngspice at the centre of every grid cell, at each corner
define grid_rule
build/grid/$(1).txt: build/lib/$(LIB_$(1)).lib $(EXTRACTED) bench/grid.tcl bench/characterise.tcl tcl/spice.tcl tcl/liberty.tcl tcl/cells.tcl
	tclsh bench/grid.tcl -corner $(1) -netlists build/extracted -lib $$< -out $$@ -jobs $(JOBS) -work build/grid/work $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call grid_rule,$(corner))))

grid: $(CORNERS:%=build/grid/%.txt)

# Copy the built views over the committed ones, after a change that moves them
commit-views: views
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# The routed block, from a clean work folder: the flow does not redo a floorplan after a config change
block: $(BLOCK_ODB)

$(BLOCK_ODB): $(wildcard blocks/$(BLOCK)/*) $(GDS) $(CELLS:%=lef/%.lef) $(foreach corner,$(CORNERS),lib/$(LIB_$(corner)).lib) tcl/block.tcl signoff/olka.toml
	tclsh tcl/block.tcl signoff/olka.toml blocks/$(BLOCK)/$(BLOCK).v
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	cd $(BLOCK_DIR) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/blocks/$(BLOCK)/config.mk NUM_CORES=$(JOBS) > flow.out 2>&1 \
	    || { tail -40 flow.out; exit 1; }
	@grep -h "preserve:" $(BLOCK_DIR)/logs/ihp-sg13g2/$(BLOCK)/base/2_1_floorplan.log
	@test -s $(BLOCK_DIR)/results/ihp-sg13g2/$(BLOCK)/base/6_final.gds

# Keeper invariant: 200 samples of the mismatch section, judged against signoff/pending. CI runs
# this alone, and make report-check holds its margins to the report's.
$(STUDY_DIR)/results.txt: $(STUDY_DEPS) $(FRESH)
	tclsh study/invariant.tcl -samples 200 -jobs $(JOBS) -work $(STUDY_DIR)/work -out $@ $(STUDY_CELLS)

invariant: $(STUDY_DIR)/results.txt $(JUDGE_CODE)
	tclsh study/judge.tcl -results $(STUDY_DIR)/results.txt

# The global section beside it, printed in the report and never judged (review row R24)
$(STUDY_DIR)/stat.txt: $(STUDY_DEPS) $(FRESH)
	tclsh study/invariant.tcl -samples 200 -section mos_tt_stat -jobs $(JOBS) -work $(STUDY_DIR)/work_stat -out $@ $(STUDY_CELLS)

# Delay per arrival order and energy per transition of every cell with logic, and the kit-built C-element
$(TRANSITIONS): $(EXTRACTED) $(KIT_EXTRACTED) $(TRANSITIONS_CODE) signoff/olka.limits.toml $(KIT_MODELS) $(FRESH)
	tclsh study/transitions.tcl run -netlists build/extracted -jobs $(JOBS) -work build/study/transitions/work -out $@ $(CELLS)

# Leaves per foot: the shared leaf with 1 to 8 leaves on one foot, invariant and delay
$(LEAVES): $(STUDY_DEPS) study/leaves.tcl $(JUDGE_CODE) $(TRANSITIONS_CODE) $(FRESH)
	tclsh study/leaves.tcl run -netlists build/extracted -samples 200 -jobs $(JOBS) -work build/study/leaves/work -out $@

# Lowest write and hold supply of every cell and the kit-built C-element: a scan from 1.32 V in
# 50 mV steps, then a bisection of the first failing step
$(SUPPLY): $(STUDY_DEPS) $(KIT_EXTRACTED) study/supply.tcl $(TRANSITIONS_CODE) $(FRESH)
	tclsh study/supply.tcl run -netlists build/extracted -samples 200 -jobs $(JOBS) -work build/study/supply/work -out $@ $(CELLS)

# Every study run with its checks: the judge, the second opinions, the feet's gate leakage against
# the Liberty, the delays and energies against the Liberty, leaves per foot and the supply search
study: invariant $(STUDY_DIR)/stat.txt $(TRANSITIONS) $(LEAVES) $(SUPPLY) study/second_opinion.tcl \
       build/spice/olka_c2_wk_1.spice study/foot_gate.tcl $(FEET_CODE) lib/$(LIB_typ).lib
	tclsh study/second_opinion.tcl -work $(STUDY_DIR)/second -results $(STUDY_DIR)/results.txt
	tclsh study/foot_gate.tcl -jobs $(JOBS) -work build/study/foot_gate/work -out $(FOOT_GATE) $(FEET_CELLS)
	tclsh study/transitions.tcl check -results $(TRANSITIONS) -lib lib/$(LIB_typ).lib
	tclsh study/leaves.tcl check -results $(LEAVES) -netlists build/extracted -jobs $(JOBS) -work build/study/leaves/opinion -out $(LEAVES_CHECK)
	tclsh study/supply.tcl check -results $(SUPPLY) -netlists build/extracted -jobs $(JOBS) -work build/study/supply/opinion -out $(SUPPLY_CHECK)

# Foot length: the invariant at K = 1 to 20 on copies of the extracted netlists, then the
# choice of K against the drawn feet
$(FEET_DIR)/sweep.txt: $(STUDY_DEPS) $(FEET_CODE) $(FRESH)
	tclsh study/feet.tcl sweep -steps "1 20" -samples 200 -jobs $(JOBS) -work $(FEET_DIR) -out $@ $(FEET_CELLS)

feet: $(FEET_DIR)/sweep.txt
	tclsh study/feet.tcl choose -sweep $< $(FEET_CELLS)

# The same check on each cell's window from its drawn K - 1 to 20, which chooses the drawn K
# exactly when the full sweep does: a quicker check while a cell is drawn
$(FEET_WINDOW)/sweep.txt: $(STUDY_DEPS) $(FEET_CODE)
	tclsh study/feet.tcl window -steps "1 20" -samples 200 -jobs $(JOBS) -work $(FEET_WINDOW) -out $@ $(FEET_CELLS)

feet-window: $(FEET_WINDOW)/sweep.txt
	tclsh study/feet.tcl choose -sweep $< $(FEET_CELLS)

# What the shared leaf would need at 0.6 and 0.45 V instead of a longer foot: longer keeper
# devices or wider stacks, with their leakage and delay
$(NEEDS): $(STUDY_DEPS) study/needs.tcl $(FEET_CODE) $(TRANSITIONS_CODE) $(FRESH)
	tclsh study/needs.tcl run -samples 200 -jobs $(JOBS) -work build/study/needs/work -out $@ olka_c2sk_1

needs: $(NEEDS)
	tclsh study/needs.tcl section -results $(NEEDS) -out build/study/needs/section.md

# The committed report, written only when every run and check above has passed. Its table of
# inputs names every file below this target that is not itself built by the study.
REPORT_CODE := study/report.tcl study/cost.tcl study/cost_k10.txt tcl/inputs.tcl
REPORT_VIEWS := $(CELLS:%=lef/%.lef) lib/$(LIB_typ).lib $(KIT_LIB) $(KIT_LEF)

$(REPORT_START): $(EXTRACTED) $(KIT_EXTRACTED) FORCE
	@mkdir -p $(@D)
	date +%s > $@

report: study feet needs $(REPORT_CODE) $(REPORT_VIEWS)
	REPORT_STARTED=$$(cat $(REPORT_START)) tclsh study/report.tcl -results $(STUDY_DIR)/results.txt -stat $(STUDY_DIR)/stat.txt \
	    -sweep $(FEET_DIR)/sweep.txt -gate $(FOOT_GATE) -transitions $(TRANSITIONS) \
	    -leaves $(LEAVES) -opinions $(LEAVES_CHECK) -needs $(NEEDS) -supply $(SUPPLY) -supplycheck $(SUPPLY_CHECK) \
	    -kitlib $(KIT_LIB) -kitlef $(KIT_LEF) -inputs report -out doc/keeper_report.md

# The committed report against this build: every input's hash, and the margins of CI's invariant run
report-check: $(STUDY_DIR)/results.txt $(EXTRACTED) $(KIT_EXTRACTED)
	tclsh study/current.tcl -report doc/keeper_report.md -results $(STUDY_DIR)/results.txt -target report

FORCE:

# 1000 samples at the typical and slow corners, outside CI: the invariant, judged against the
# rows under study:mc1000, and the supply searches
MC1000 := build/study/mc1000

mc1000: $(STUDY_DEPS) $(KIT_EXTRACTED) study/supply.tcl study/judge.tcl
	tclsh study/invariant.tcl -samples 1000 -jobs $(JOBS) -work $(MC1000)/tt -out $(MC1000)/tt.txt $(STUDY_CELLS)
	tclsh study/invariant.tcl -samples 1000 -section mos_ss_mismatch -jobs $(JOBS) -work $(MC1000)/ss -out $(MC1000)/ss.txt $(STUDY_CELLS)
	tclsh study/supply.tcl run -netlists build/extracted -samples 1000 -jobs $(JOBS) -work $(MC1000)/supply_tt -out $(MC1000)/supply_tt.txt $(CELLS)
	tclsh study/supply.tcl run -netlists build/extracted -samples 1000 -section mos_ss_mismatch -jobs $(JOBS) -work $(MC1000)/supply_ss -out $(MC1000)/supply_ss.txt $(CELLS)
	status=0; \
	tclsh study/judge.tcl -results $(MC1000)/tt.txt -prefix study:mc1000: || status=1; \
	tclsh study/judge.tcl -results $(MC1000)/ss.txt -prefix study:mc1000: || status=1; \
	exit $$status

signoff: views block
	signoff run signoff/olka.toml

# The committed Liberty against ngspice between grid points as well
signoff-models: views
	signoff run signoff/olka_models.toml

unit:
	tclsh tests/all.tcl

# What CI runs: each stage timed, then one line with the totals
test:
	tclsh tests/ci.tcl

clean:
	rm -rf build
