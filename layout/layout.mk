# OTA core layout

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES = layout/lna_ota.tcl $(wildcard primitives/*.tcl) design/lna_sizes.tcl

.PHONY: layout

layout: build/layout/lna_ota.gds

build/layout/lna_ota.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	@echo "$(MAGIC) layout/lna_ota.tcl, log in $(@D)/lna_ota.log"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna_ota.tcl < /dev/null > $(@D)/lna_ota.log 2>&1; \
	status=$$?; grep '^lna_ota:' $(@D)/lna_ota.log; \
	if [ $$status -ne 0 ]; then rm -f $@; fi; exit $$status
