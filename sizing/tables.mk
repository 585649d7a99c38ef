# gm/ID tables

TABLE_CORNERS = tt_27 ss_85 ff_m40 ss_m40 ff_85 sf_27 fs_27
TABLE_SETS = $(TABLE_CORNERS) $(TABLE_CORNERS:%=narrow_%)
TABLE_DEVICES = nfet pfet
TABLE_RUNS = build/tables
TABLE_WIDTH = 5
TABLE_NARROW_WIDTH = 0.42

# Split a set name such as narrow_ss_m40 into its corner and finger width
table_corner = $(patsubst narrow_%,%,$*)
table_process = $(word 1,$(subst _, ,$(table_corner)))
table_temperature = $(subst m,-,$(word 2,$(subst _, ,$(table_corner))))
table_width = $(if $(filter narrow_%,$*),$(TABLE_NARROW_WIDTH),$(TABLE_WIDTH))

.PHONY: tables $(TABLE_SETS:%=table-%)

tables: $(TABLE_SETS:%=table-%)

# Write the library line with $PDK_ROOT left for ngspice to expand, so no run file names the kit's location.
$(TABLE_SETS:%=table-%): table-%:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@rm -rf $(TABLE_RUNS)/$*
	@mkdir -p $(TABLE_RUNS)/$* sizing/tables
	@printf '.lib "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" %s\n.temp %s\n.param width = %s\n' \
		$(table_process) $(table_temperature) $(table_width) > $(TABLE_RUNS)/$*/corner.spice
	@cp benches/spiceinit $(TABLE_RUNS)/$*/.spiceinit
	@echo "sweep $* at w $(table_width)"
	@cd $(TABLE_RUNS)/$* && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/sizing/gmid_sweep.sp > sweep.log 2>&1 \
		|| { echo "ngspice failed for $*, see $(TABLE_RUNS)/$*/sweep.log"; exit 1; }
	@! grep -i -m 5 'error' $(TABLE_RUNS)/$*/sweep.log || { echo "errors in $(TABLE_RUNS)/$*/sweep.log"; exit 1; }
	@for device in $(TABLE_DEVICES); do \
		test -s $(TABLE_RUNS)/$*/$$device.csv || { echo "no $$device table for $*"; exit 1; }; \
		cp $(TABLE_RUNS)/$*/$$device.csv sizing/tables/$${device}_$*.csv.tmp && \
		mv sizing/tables/$${device}_$*.csv.tmp sizing/tables/$${device}_$*.csv; \
		echo "wrote sizing/tables/$${device}_$*.csv"; \
	done
