CROSSING_CONFIG := crossings/durtrim.toml
CROSSING_BUILD := build/crossings
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := dac vref stability trim rewake top response
CROSSING_JOBS ?= 4

.PHONY: crossings

# Each bench runs once at each crossed corner without mismatch, four at a time, and the rows
# that signoff judged there are gathered into one table.
crossings: logic bench-clock layout
	@mkdir -p $(CROSSING_BUILD)
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
		xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --samples 0 \
			--out $(CROSSING_BUILD)/$$0-$$1 > $(CROSSING_BUILD)/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	tclsh scripts/crossings_table.tcl $(CROSSING_BUILD) $(CROSSING_BENCHES) -- $(CROSSING_CORNERS) > $(CROSSING_BUILD)/table.md
	cat $(CROSSING_BUILD)/table.md
