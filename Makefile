# Receive channel layout kit

PYTHON ?= python3
CONFIGS = lna primitives
export OMP_NUM_THREADS = 1

.PHONY: all sizing crossings extracted-core mc rc-check test signoff pending $(CONFIGS:%=signoff-%)

all: build/design/lna_sizes.tcl layout primitives

include sizing/tables.mk
include layout/layout.mk

# Hand sizing
build/design/lna_sizes.tcl: sizing/lna_sizing.py sizing/tables/*.csv
	@mkdir -p $(@D)
	$(PYTHON) sizing/lna_sizing.py --tables sizing/tables --output $@

sizing: build/design/lna_sizes.tcl
	cp $< design/lna_sizes.tcl

# OTA bench at the crossings on the extracted netlist, then the channel benches on the schematic at the
# crossings and at both capacitor corners against both transistor corners, and the two auto-zero loop benches
# on copies that open each loop
CHANNEL_BENCHES = ac noise az startup drift op ac_check az_step settled ring
CHANNEL_CROSSINGS = tt:tt:27:1.2 ss_hot:ss:85:1.08:high ff_cold:ff:-40:1.08:low ss_cold:ss:-40:1.08 \
	ff_hot:ff:85:1.08 sf:sf:27:1.08 fs:fs:27:1.08 fs_cold:fs:-40:1.08 ss_low_cap:ss:85:1.08:low \
	ff_high_cap:ff:-40:1.08:high
CHANNEL = cells/lna_ota.spice cells/lna_capacitors.spice cells/lna_autozero.spice cells/lna_channel.spice

crossings: layout
	signoff extract signoff/lna.toml lna_ota --out build/crossings/extract_log
	benches/crossings.sh ota build/extracted/lna_ota.spice
	@for bench in $(CHANNEL_BENCHES); do \
		echo "== $$bench"; \
		CROSSINGS="$(CHANNEL_CROSSINGS)" benches/crossings.sh $$bench $(CHANNEL) || exit 1; \
	done
	@echo "== az_loop"
	sed -e 's/^\(\.subckt lna_channel .*\)$$/\1 SENSE/' cells/lna_channel.spice > build/crossings/lna_channel_open_loop.spice
	sed -e 's/^\(XMSEN OUT AZH\) SENSE /\1 SENSE_OPEN /' -e 's/^\(XMHIN\) SENSE /\1 SENSE_OPEN /' \
		cells/lna_autozero.spice > build/crossings/lna_autozero_open_loop.spice
	CROSSINGS="$(CHANNEL_CROSSINGS)" benches/crossings.sh az_loop cells/lna_ota.spice cells/lna_capacitors.spice \
		build/crossings/lna_autozero_open_loop.spice build/crossings/lna_channel_open_loop.spice
	@echo "== fine_loop"
	sed -e 's/^\(\.subckt lna_channel .*\)$$/\1 INJECTED/' -e 's/^\(XAUTOZERO .*\) lna_autozero$$/\1 INJECTED lna_autozero/' \
		cells/lna_channel.spice > build/crossings/lna_channel_injected.spice
	sed -e 's/^\(\.subckt lna_autozero .*\)$$/\1 INJECTED/' -e 's/^\(XMFI2\) SENSE /\1 INJECTED /' \
		cells/lna_autozero.spice > build/crossings/lna_autozero_injected.spice
	CROSSINGS="$(CHANNEL_CROSSINGS)" benches/crossings.sh fine_loop cells/lna_ota.spice cells/lna_capacitors.spice \
		build/crossings/lna_autozero_injected.spice build/crossings/lna_channel_injected.spice

# Channel benches with the extracted core in place of its schematic, at the corners, the crossings and both
# capacitor corners against both transistor corners
EXTRACTED_CORE_BENCHES = ac noise pole loop_unity
EXTRACTED_CORE_POINTS = $(CHANNEL_CROSSINGS) ss_cold_low_cap:ss:-40:1.08:low ff_hot_high_cap:ff:85:1.08:high

extracted-core: layout
	signoff extract signoff/lna.toml lna_ota --out build/extracted_core/extract_log
	@for bench in $(EXTRACTED_CORE_BENCHES); do \
		echo "== $$bench"; \
		CROSSINGS="$(EXTRACTED_CORE_POINTS)" RUNS=build/extracted_core benches/crossings.sh $$bench \
			build/extracted/lna_ota.spice cells/lna_capacitors.spice cells/lna_autozero.spice cells/lna_channel.spice || exit 1; \
	done
	@echo "== Q = sqrt(f_u / f2) of each half"
	@for point in $(EXTRACTED_CORE_POINTS); do \
		name=$${point%%:*}; \
		awk -v name=$$name '$$1 ~ /^(f2_p_mhz|f2_n_mhz|fu_mhz)$$/ && $$2 == "=" { value[$$1] = $$3 } \
			END { if (!("f2_p_mhz" in value) || !("f2_n_mhz" in value) || !("fu_mhz" in value)) { \
				print name ": missing figure"; exit 1 } \
			printf "%s: q_p=%.3f q_n=%.3f\n", name, sqrt(value["fu_mhz"] / value["f2_p_mhz"]), \
				sqrt(value["fu_mhz"] / value["f2_n_mhz"]) }' \
			build/extracted_core/pole/$$name/run.log build/extracted_core/loop_unity/$$name/run.log || exit 1; \
	done

# Monte Carlo of the channel schematic, 500 samples, with the yield and its bound. The yield runs even when
# signoff sim reports a missed row, and either failure fails the target.
mc:
	@status=0; \
	signoff sim signoff/lna.toml mc --schematic --samples 500 || status=1; \
	$(PYTHON) checks/yield.py build/signoff/lna.sim.mc/spec/mc --min-yield 0.99 --max-sigma 3.5 || status=1; \
	exit $$status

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
	echo "== layout check"; \
	$(MAKE) --no-print-directory layout-check || status=1; \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "(none)"
