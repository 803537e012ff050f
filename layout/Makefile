# Leaf cells

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAF_OUT ?= ../build/leaf
LOGS := ../build/leaf_logs
DRAW := $(wildcard leaf/draw_*.tcl)
LEAF_CELLS := pass_finger cmim_unit rppd_unit \
	mirror_core_p mirror_dummy_p mirror_pair_p mirror_core_n mirror_dummy_n mirror_pair_n \
	short_pmos short_nmos third_finger clamp_stack

.PHONY: leaf draw

# Redraw every leaf cell into the build folder
leaf:
	@test -f $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		|| { echo "leaf: no IHP SG13G2 Magic set-up under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for script in $(DRAW); do \
		test -f $$script || { echo "leaf: no draw script $$script"; exit 1; }; \
	done
	mkdir -p $(LEAF_OUT) $(LOGS)
	rm -f $(LEAF_OUT)/*.mag
	@for script in $(DRAW); do \
		log=$(LOGS)/$$(basename $$script .tcl).out; \
		echo "drawing $$script"; \
		LEAF_OUT=$(LEAF_OUT) $(MAGIC) $$script < /dev/null > $$log 2>&1 \
			|| { cat $$log; exit 1; }; \
		if grep -E "Unrecognized layer|^Error|invalid command" $$log; then \
			echo "leaf: $$script failed, see $$log"; exit 1; fi; \
	done
	@for cell in $(LEAF_CELLS); do \
		grep -qx "tech ihp-sg13g2" $(LEAF_OUT)/$$cell.mag 2>/dev/null \
			|| { echo "leaf: $$cell was not drawn on ihp-sg13g2"; exit 1; }; \
	done
	sed -i 's/^timestamp [0-9]*$$/timestamp 0/' $(LEAF_OUT)/*.mag
	@echo "leaf cells in $(LEAF_OUT): $(LEAF_CELLS)"

# Redraw the committed leaf cells
draw:
	$(MAKE) leaf LEAF_OUT=leaf
