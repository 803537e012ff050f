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

.PHONY: all test leaf gmid size netlist layout extraction reextract compare-extraction picture predict check signoff second second-check datasheet-runs plots pending times clean

GMID := $(BUILD)/gmid/done
SIZING := $(BUILD)/ldo/sizing.tcl
NETLIST := $(BUILD)/netlist/ldo_core.spice
PREDICT := $(BUILD)/ldo/predict.tsv
CHECK := $(BUILD)/ldo/check.tsv
MODEL := ladex/predict.tcl ladex/model.tcl ladex/linear.tcl ladex/operating.tcl ladex/gmid.tcl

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

SIZER := ladex/size.tcl ladex/search.tcl ladex/operating.tcl ladex/mismatch.tcl ladex/gmid.tcl ladex/kit.tcl $(MODEL)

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
	@$(call timed,signoff,signoff run signoff/ldo.toml)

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

# Full forms of the transient benches for the datasheet, outside CI
# Run one bench through signoff sim at tt and keep the files of its single run.
DATASHEET := $(BUILD)/datasheet
PLOT_PYTHON ?= python3
full = signoff sim signoff/ldo.toml $(1) --schematic --corner $(2) --samples 0 $(3) \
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

# Own tests
test: $(GMID) $(NETLIST) $(LAYOUT) $(EXTRACTED) | $(BUILD)
	@$(call timed,test,$(TCLSH) tests/all.tcl)

pending:
	@cat signoff/pending

times:
	@cat $(TIMES)

clean:
	rm -rf $(BUILD) spec
