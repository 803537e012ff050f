# Ladex build and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
TCLSH ?= tclsh

BUILD := build
TIMES := $(BUILD)/times.txt

# Time a step and append it to the list that CI prints
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status

.PHONY: all test leaf gmid signoff pending times clean

GMID := $(BUILD)/gmid/done

all: leaf gmid signoff

$(BUILD):
	mkdir -p $(BUILD)

# Leaf cells
leaf: | $(BUILD)
	@$(call timed,leaf,$(MAKE) -C layout leaf)

# gm/ID tables
gmid: $(GMID)

$(GMID): ladex/gmidbuild.tcl | $(BUILD)
	@$(call timed,gmid,$(TCLSH) ladex/ladex gmid && touch $@)

# Sign-off
signoff: | $(BUILD)
	@$(call timed,signoff,signoff run signoff/ldo.toml)

# Own tests
test: $(GMID) | $(BUILD)
	@$(call timed,test,$(TCLSH) tests/all.tcl)

pending:
	@cat signoff/pending

times:
	@cat $(TIMES)

clean:
	rm -rf $(BUILD) spec
