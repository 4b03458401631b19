BENCH_BUILD := build/benches
BENCH_CLOCK := $(BENCH_BUILD)/clock.spice

.PHONY: bench-clock

bench-clock: $(BENCH_CLOCK)

# 200 kHz bench clock with 0.1 ns edges, long enough for the longest whole-channel bench
$(BENCH_CLOCK): benches/clock.tcl
	@mkdir -p $(BENCH_BUILD)
	tclsh benches/clock.tcl $@ 5e-6 1e-10 2.7e-3
