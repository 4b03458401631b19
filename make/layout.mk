LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/dac_core.gds
LAYOUT_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PNG := doc/dac_core.png
LAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic writes into the folder it starts in, and after a script error it waits at its
# prompt without writing the GDS, so it runs in the build folder with no input and the
# rule checks that the GDS was written.
$(LAYOUT_GDS): layout/dac_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(LAYOUT_RC) ../../layout/dac_core.tcl < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }

layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT_GDS) $@
