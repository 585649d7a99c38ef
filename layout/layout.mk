# Layouts and their layout check

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES = layout/lna_ota.tcl $(wildcard primitives/*.tcl) design/lna_sizes.tcl
CAPACITOR_SOURCES = layout/lna_capacitors.tcl $(wildcard primitives/*.tcl) design/lna_sizes.tcl
AUTOZERO_SOURCES = layout/lna_autozero.tcl $(wildcard primitives/*.tcl) design/lna_sizes.tcl
PRIMITIVE_SOURCES = layout/primitives.tcl $(wildcard primitives/*.tcl) design/primitive_sizes.tcl
PRIMITIVE_CELLS = pair_2 pair_4 pair_8 mirror_1 mirror_4 mirror_20 capacitor_4 capacitor_16 capacitor_channel \
	ring_small ring_medium ring_large enclosure_small enclosure_medium enclosure_large
STRUCTURES = checks/structures.tcl

.PHONY: layout primitives layout-check

layout: build/layout/lna_ota.gds build/layout/lna_capacitors.gds build/layout/lna_autozero.gds

build/layout/lna_ota.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	@echo "$(MAGIC) layout/lna_ota.tcl, log in $(@D)/lna_ota.log"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna_ota.tcl < /dev/null > $(@D)/lna_ota.log 2>&1; \
	status=$$?; grep '^lna_ota:' $(@D)/lna_ota.log; \
	if [ $$status -ne 0 ]; then rm -f $@; fi; exit $$status

build/layout/lna_capacitors.gds: $(CAPACITOR_SOURCES)
	@mkdir -p $(@D)
	@echo "$(MAGIC) layout/lna_capacitors.tcl, log in $(@D)/lna_capacitors.log"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna_capacitors.tcl < /dev/null > $(@D)/lna_capacitors.log 2>&1; \
	status=$$?; grep -E '^(lna_capacitors|mim_array):' $(@D)/lna_capacitors.log; \
	if [ $$status -ne 0 ]; then rm -f $@; fi; exit $$status

build/layout/lna_autozero.gds: $(AUTOZERO_SOURCES)
	@mkdir -p $(@D)
	@echo "$(MAGIC) layout/lna_autozero.tcl, log in $(@D)/lna_autozero.log"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna_autozero.tcl < /dev/null > $(@D)/lna_autozero.log 2>&1; \
	status=$$?; grep '^lna_autozero:' $(@D)/lna_autozero.log; \
	if [ $$status -ne 0 ]; then rm -f $@; fi; exit $$status

# Every primitive cell in one Magic run, which writes its layout and subcircuit
primitives: build/primitives/stamp

build/primitives/stamp: $(PRIMITIVE_SOURCES)
	@mkdir -p $(@D)
	@rm -f $@
	@echo "$(MAGIC) layout/primitives.tcl, log in $(@D)/primitives.log"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/primitives.tcl < /dev/null > $(@D)/primitives.log 2>&1; \
	status=$$?; grep '^primitives:' $(@D)/primitives.log; exit $$status
	@touch $@

# Declared structures of every primitive cell, the OTA core, the capacitor cell and the auto-zero cell
layout-check: primitives layout
	@mkdir -p build/layout_check
	@status=0; \
	for entry in $(foreach cell,$(PRIMITIVE_CELLS),$(cell):build/primitives/$(cell).gds:build/primitives/$(cell).spice) \
		lna_ota:build/layout/lna_ota.gds:cells/lna_ota.spice \
		lna_capacitors:build/layout/lna_capacitors.gds:cells/lna_capacitors.spice \
		lna_autozero:build/layout/lna_autozero.gds:cells/lna_autozero.spice; do \
		cell=$${entry%%:*}; rest=$${entry#*:}; layout=$${rest%%:*}; netlist=$${rest#*:}; \
		log=build/layout_check/$$cell.log; \
		CHECK_CELL=$$cell CHECK_LAYOUT=$$layout CHECK_NETLIST=$$netlist CHECK_STRUCTURES=$(STRUCTURES) \
			$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) checks/layout_check.tcl < /dev/null > $$log 2>&1; \
		result=$$?; \
		grep '^layout_check:' $$log || echo "layout_check: $$cell: no report, see $$log"; \
		[ $$result -eq 0 ] || status=1; \
	done; \
	exit $$status
