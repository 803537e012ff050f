# Ladex build and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
TCLSH ?= tclsh
export JOBS ?= 2

BUILD := build
TIMES := $(BUILD)/times.txt

# Time a step and append it to the list that CI prints
# Pass a step that calls make through a variable, never as $(MAKE) itself,
# since make runs a line that names $(MAKE) even in a dry run and the time
# would be appended.
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status

# Remove a target whose recipe fails after it changed the target
.DELETE_ON_ERROR:

.PHONY: all test aim-attempts leaf gmid size netlist layout extraction reextract compare-extraction picture predict check signoff second second-check second-null datasheet-runs plots fault-attempts pending times clean

GMID := $(BUILD)/gmid/done
SIZING := $(BUILD)/ldo/sizing.tcl
NETLIST := $(BUILD)/netlist/ldo_core.spice
PREDICT := $(BUILD)/ldo/predict.tsv
CHECK := $(BUILD)/ldo/check.tsv
MODEL := ladex/predict.tcl ladex/model.tcl ladex/linear.tcl ladex/operating.tcl ladex/gmid.tcl ladex/wiring.tcl

all: leaf gmid size netlist layout extraction predict signoff check second

$(BUILD):
	mkdir -p $(BUILD)

# Leaf cells
DRAW_LEAF = $(MAKE) -C layout leaf

leaf: | $(BUILD)
	@$(call timed,leaf,$(DRAW_LEAF))

# gm/ID tables
gmid: $(GMID)

$(GMID): ladex/gmidbuild.tcl ladex/kit.tcl | $(BUILD)
	@$(call timed,gmid,$(TCLSH) ladex/ladex gmid -jobs $(JOBS) && touch $@)

# Sizing
size: $(SIZING)

SIZER := ladex/size.tcl ladex/search.tcl ladex/operating.tcl ladex/mismatch.tcl ladex/gmid.tcl ladex/kit.tcl $(MODEL) \
	ladex/floorplan.tcl ladex/netlist.tcl $(wildcard layout/leaf/*.mag)

$(SIZING): designs/ldo.tcl $(SIZER) $(GMID)
	@$(call timed,size,$(TCLSH) ladex/ladex size)

# Netlists and layout parameters
netlist: $(NETLIST)

$(NETLIST): $(SIZING) ladex/netlist.tcl ladex/floorplan.tcl ladex/kit.tcl
	@$(call timed,netlist,$(TCLSH) ladex/ladex netlist)

# Layout of ldo_core tiled from the layout parameters
LAYOUT := $(BUILD)/layout/ldo_core.mag

layout: $(LAYOUT)

$(LAYOUT): $(NETLIST) ladex/floorplan.tcl layout/tile_core.tcl layout/tile_top.tcl $(wildcard layout/leaf/*.mag)
	@$(call timed,layout,$(TCLSH) ladex/ladex layout)

# Extraction with the pass array's network reduced
# Extract with Magic's full resistance first, then reduce the array's part.
EXTRACTED := $(BUILD)/reduced/ldo.spice
FULL_EXTRACTION := -D core_extracted= -D ldo_extracted= -D wiring=rc

# Extract and reduce, for the rule and for reextract
REEXTRACT = signoff extract signoff/ldo.toml ldo_core ldo $(FULL_EXTRACTION) --out $(BUILD)/signoff_extract --to $(BUILD)/extracted \
	&& $(TCLSH) ladex/ladex extraction

extraction: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) ladex/extraction.tcl
	@$(call timed,extraction,$(REEXTRACT))

# Extract the layout as it stands, with no prerequisites
# The fault entries call this after they tile the faulted layout, so that make
# never looks at the tables or the sizing of the copy.
reextract:
	$(REEXTRACT)

# Comparison of the reduced extraction with the full one, outside CI
compare-extraction: $(EXTRACTED)
	$(TCLSH) ladex/ladex compare -out $(BUILD)/compare

# Picture of the layout for the layout guide
picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/ldo_core.gds doc/ldo_core.png

# Loop gain and supply rejection, predicted and checked
predict: $(PREDICT)

$(PREDICT): $(SIZING) $(MODEL) ladex/netlist.tcl
	@$(call timed,predict,$(TCLSH) ladex/ladex predict)

check: $(CHECK)

$(CHECK): $(PREDICT) $(NETLIST) ladex/check.tcl benches/loop.sp benches/psr.sp benches/stimulus.inc
	@$(call timed,check,$(TCLSH) ladex/ladex check)

# Sign-off
signoff: $(NETLIST) $(LAYOUT) $(EXTRACTED) | $(BUILD)
	@$(call timed,signoff,signoff run signoff/ldo.toml -j $(JOBS))

# Second design for a 5 mA load, sized, netlisted and predicted but not laid out
SECOND := $(BUILD)/ldo_5ma

second: $(SECOND)/predict.tsv

$(SECOND)/predict.tsv: designs/ldo_5ma.tcl designs/ldo.tcl $(SIZER) ladex/netlist.tcl $(GMID)
	@$(call timed,second,$(TCLSH) ladex/ladex size -design designs/ldo_5ma.tcl -out $(SECOND) \
		&& $(TCLSH) ladex/ladex netlist -sizing $(SECOND)/sizing.tcl -out $(SECOND) \
		&& $(TCLSH) ladex/ladex predict -sizing $(SECOND)/sizing.tcl -out $(SECOND)/predict.tsv)

# Check of the second design's prediction against the benches, outside CI
second-check: $(SECOND)/check.tsv

$(SECOND)/check.tsv: $(SECOND)/predict.tsv ladex/check.tcl benches/loop.sp benches/psr.sp benches/stimulus.inc
	$(TCLSH) ladex/ladex check -sizing $(SECOND)/sizing.tcl -predict $(SECOND)/predict.tsv \
		-define netlists=$(SECOND)/netlist -out $(SECOND)/check.tsv

# G_ol of the second design against ngspice at the item of its null, outside CI
second-null: $(SECOND)/predict.tsv
	$(TCLSH) ladex/ladex null -sizing $(SECOND)/sizing.tcl -set ss_m40 -load 1e-3 -out $(SECOND)/null.txt

# Full forms of the transient benches for the datasheet, outside CI
# Run one bench through signoff sim at tt and keep the files of its single run.
DATASHEET := $(BUILD)/datasheet
PLOT_PYTHON ?= python3
full = signoff sim signoff/ldo.toml $(1) --schematic --corner $(2) --samples 0 -j $(JOBS) $(3) \
	&& runs=$$(ls -d $(BUILD)/signoff/ldo.sim.$(1)/spec/$(1)/*/) \
	&& test $$(echo "$$runs" | wc -l) -eq 1 || { echo "datasheet-runs: $(1) left no single run"; exit 1; }; \
	mkdir -p $(DATASHEET)/$(4) && cp $$runs/*.dat $$runs/run.log $(DATASHEET)/$(4)/

datasheet-runs: $(NETLIST)
	$(call full,load_step,tt,--at temp=27 --at esr=10m --at t_stop=1.025m --at t_max=50n,load_step)
	$(call full,line_step,tt,--at temp=27 --at iload=10m --at esr=10m,line_step)
	$(call full,startup,tt,--at temp=27 --at bias_late=50u --at t_stop=150u,startup_50u)
	$(call full,startup,tt,--at temp=27 --at bias_late=1m --at t_stop=1.2m --at t_max=50n,startup_1m)
	$(call full,startup,ss,--at temp=125,startup_ss_125)

# Plots of the full forms, written into doc/
plots:
	$(PLOT_PYTHON) doc/plot_benches.py $(DATASHEET) doc

# Fault entries on other designs, outside CI
# Size each design of designs/attempts/ in a copy of the tree, plant diode_half
# in a second copy with the build line of its fault entries, and print the rows
# psr_1m and psr_10m of both copies from their extracted netlists. Repeat the
# two entries' steps with signoff sim, since signoff's faults check plants every
# entry and needs a whole clean run of the spec check. Run the pm row on the
# clean copy too, and the loop gain at the item where the sizing budgets the
# rejection on both.
ATTEMPTS := $(sort $(basename $(notdir $(wildcard designs/attempts/*.tcl))))
ATTEMPT_FOLDER := $(abspath $(BUILD))/attempts
ATTEMPT_TABLES := $(abspath $(BUILD))/gmid
DIODE_HALF_BUILD := tclsh ladex/ladex netlist && tclsh ladex/ladex layout && make -s reextract
BUDGET_ITEM := --corner ss --at temp=125 --at iload=10m --at esr=10m
ATTEMPT_LINES := ^row (psr_1m|psr_10m|pm),|^(psr|loop) ss esr=10m iload=10m temp=125

# Copy the files that git tracks or would track into a folder of their own
copy_tree = rm -rf $(1) && mkdir -p $(1) && git ls-files -z --cached --others --exclude-standard \
	| tar --null -T - -cf - | tar -xf - -C $(1)

# Print the seconds since a start
since = echo "fault-attempts: $(1) in $$(( $$(date +%s) - $(2) )) s"

fault-attempts: $(GMID)
	@failed=0; for name in $(ATTEMPTS); do \
		folder=$(ATTEMPT_FOLDER)/$$name; shown=$(BUILD)/attempts/$$name; begin=$$(date +%s); \
		echo "fault-attempts: $$name, sizing, layout and extraction in $$shown/clean"; \
		{ $(call copy_tree,$$folder/clean); } || exit 1; \
		( cd $$folder/clean && $(TCLSH) ladex/ladex size -design designs/attempts/$$name.tcl -gmid $(ATTEMPT_TABLES) \
			&& $(TCLSH) ladex/ladex netlist && $(TCLSH) ladex/ladex layout && make -s reextract \
			&& $(TCLSH) ladex/ladex predict -gmid $(ATTEMPT_TABLES) ) > $$folder/clean_build.log 2>&1 \
			|| { echo "fault-attempts: $$name, the clean build failed, see $$shown/clean_build.log"; exit 1; }; \
		grep -A1 '^Chosen:' $$folder/clean_build.log; grep 'tile_core: outline' $$folder/clean_build.log; \
		$(call since,$$name clean build,$$begin); step=$$(date +%s); \
		echo "fault-attempts: $$name, diode_half planted in $$shown/fault"; \
		{ $(call copy_tree,$$folder/fault) && cp -R $$folder/clean/build $$folder/fault/; } || exit 1; \
		( cd $$folder/fault && patch -p1 --batch --forward -i tests/faults/diode_half.patch && $(DIODE_HALF_BUILD) \
			&& $(TCLSH) ladex/ladex predict -gmid $(ATTEMPT_TABLES) ) > $$folder/fault_build.log 2>&1 \
			|| { echo "fault-attempts: $$name, the faulted build failed, see $$shown/fault_build.log"; exit 1; }; \
		grep 'tile_core: outline' $$folder/fault_build.log; \
		$(call since,$$name faulted build,$$step); step=$$(date +%s); \
		echo "fault-attempts: $$name, psr and loop benches without the fault"; \
		( cd $$folder/clean && signoff sim signoff/ldo.toml psr loop --samples 0 -j $(JOBS) --out $$folder/clean_sim ) \
			> $$folder/clean_sim.txt 2>&1 \
			|| { grep -E '$(ATTEMPT_LINES)' $$folder/clean_sim.txt; \
				echo "fault-attempts: $$name, a row is missed or a run broke without the fault, see $$shown/clean_sim.txt"; exit 1; }; \
		grep -E '$(ATTEMPT_LINES)' $$folder/clean_sim.txt || exit 1; \
		$(call since,$$name benches without the fault,$$step); step=$$(date +%s); \
		echo "fault-attempts: $$name, psr and loop benches with diode_half"; \
		( cd $$folder/fault && signoff sim signoff/ldo.toml psr -j $(JOBS) --out $$folder/fault_psr ) > $$folder/fault_psr.txt 2>&1 \
			|| { failed=1; echo "fault-attempts: $$name, a row is missed or a run broke with the fault, see $$shown/fault_psr.txt"; }; \
		( cd $$folder/fault && signoff sim signoff/ldo.toml loop --samples 0 $(BUDGET_ITEM) -j $(JOBS) --out $$folder/fault_loop ) \
			> $$folder/fault_loop.txt 2>&1 \
			|| { failed=1; echo "fault-attempts: $$name, the loop run missed pm or broke with the fault, see $$shown/fault_loop.txt"; }; \
		grep -E '$(ATTEMPT_LINES)' $$folder/fault_psr.txt $$folder/fault_loop.txt | sed 's/^[^:]*://' || exit 1; \
		$(call since,$$name benches with the fault,$$step); \
		$(call since,$$name whole attempt,$$begin); \
	done; exit $$failed

# Designs that reach the rejection aim, each refused by a named bound, outside CI
AIM_DESIGNS := $(sort $(basename $(notdir $(wildcard designs/aim/*.tcl))))

aim-attempts: $(GMID)
	@for name in $(AIM_DESIGNS); do \
		echo "aim-attempts: $$name"; \
		$(TCLSH) ladex/ladex size -design designs/aim/$$name.tcl -out $(BUILD)/aim/$$name > $(BUILD)/aim_$$name.log 2>&1; \
		tail -n 1 $(BUILD)/aim_$$name.log; \
	done

# Own tests
test: $(GMID) $(NETLIST) $(LAYOUT) $(EXTRACTED) | $(BUILD)
	@$(call timed,test,$(TCLSH) tests/all.tcl)

pending:
	@cat signoff/pending

times:
	@cat $(TIMES)

clean:
	rm -rf $(BUILD) spec
