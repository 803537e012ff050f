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

.PHONY: all test leaf signoff pending times clean

all: leaf signoff

$(BUILD):
	mkdir -p $(BUILD)

# Leaf cells
leaf: | $(BUILD)
	@$(call timed,leaf,$(MAKE) -C layout leaf)

# Sign-off
signoff: | $(BUILD)
	@$(call timed,signoff,signoff run signoff/ldo.toml)

# Own tests
test: | $(BUILD)
	@$(call timed,test,$(TCLSH) tests/all.tcl)

pending:
	@cat signoff/pending

times:
	@cat $(TIMES)

clean:
	rm -rf $(BUILD) spec
