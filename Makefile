CONFIG := signoff/durtrim.toml

.PHONY: all test top signoff clean

all: logic bench-clock layout

include make/logic.mk
include make/benches.mk
include make/layout.mk
include make/crossings.mk
include make/flow.mk
include make/noise.mk
include make/records.mk

# unit tests of the trim procedure, its bench driver, the logic's SPICE writing, the flow's report reader, the model bench's measures, the noise estimate, the linearity, response, top and current measures, the stability reading, the readings of the dac, vref and phases benches and the bench clock
test: logic bench-clock
	tclsh tests/trim.test
	tclsh tests/trim_bench.test
	tclsh tests/logic_spice.test
	tclsh tests/flow.test
	tclsh tests/model.test
	tclsh tests/noise.test
	tclsh tests/linearity.test
	tclsh tests/clock.test
	tclsh tests/response.test
	tclsh tests/top.test
	tclsh tests/current.test
	tclsh tests/stability.test
	tclsh tests/dac_bench.test
	tclsh tests/vref_bench.test
	tclsh tests/phases.test
	$(MAKE) logic-rtl-sim

# the whole channel at the typical corner
top: logic bench-clock layout
	signoff sim $(CONFIG) top --corner tt --out build/work/top-main

signoff: logic bench-clock layout
	signoff run $(CONFIG)

clean:
	rm -rf build
