# Drawn resonator cells: make -f mk/layout.mk layout, or included from the Makefile

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
LAYOUT_CELLS := cap_bank ota

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# Magic exits 0 after a Tcl error, so the script's closing line is required in its log.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/$*_magic.gds
	OUT=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@grep -q '^$*: ' $(LAYOUT_DIR)/$*.log || { tail -20 $(LAYOUT_DIR)/$*.log; echo "layout: $* did not finish"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_DIR)/$*_magic.gds $@

layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_CELLS)
