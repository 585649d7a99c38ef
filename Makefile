# Receive channel layout kit

PYTHON ?= python3
CONFIGS = lna
export OMP_NUM_THREADS = 1

.PHONY: all sizing crossings rc-check test signoff pending $(CONFIGS:%=signoff-%)

all: build/design/lna_sizes.tcl layout

include sizing/tables.mk
include layout/layout.mk

# Hand sizing
build/design/lna_sizes.tcl: sizing/lna_sizing.py sizing/tables/*.csv
	@mkdir -p $(@D)
	$(PYTHON) sizing/lna_sizing.py --tables sizing/tables --output $@

sizing: build/design/lna_sizes.tcl
	cp $< design/lna_sizes.tcl

# OTA bench at the crossings, on the extracted netlist
crossings: layout
	signoff extract signoff/lna.toml lna_ota --out build/crossings/extract_log
	benches/crossings.sh ota build/extracted/lna_ota.spice

# OTA bench at tt on the "c" and the "rc" extraction. Both use KLU, because the operating point of the "rc"
# netlist under the default solver was still running after 25 minutes.
rc-check: layout
	signoff extract signoff/lna.toml lna_ota --out build/rc_check/c_log --to build/rc_check/c
	signoff extract signoff/lna.toml lna_ota -D parasitics=rc --out build/rc_check/rc_log --to build/rc_check/rc
	@echo "parasitics c"
	@CROSSINGS=tt:tt:27:1.2 RUNS=build/rc_check/c OPTIONS=".options klu" benches/crossings.sh ota build/rc_check/c/lna_ota.spice
	@echo "parasitics rc"
	@CROSSINGS=tt:tt:27:1.2 RUNS=build/rc_check/rc OPTIONS=".options klu" benches/crossings.sh ota build/rc_check/rc/lna_ota.spice

# Own tests, then sign-off of every configuration
test: all
	@status=0; \
	tests/run_tests.sh || status=1; \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "(none)"
