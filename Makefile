CONFIG := signoff/durtrim.toml

.PHONY: all test top signoff clean

all: logic layout

include make/logic.mk
include make/layout.mk

# unit tests of the trim procedure, its bench driver, the logic generator and the linearity measure
test: logic
	tclsh tests/trim.test
	tclsh tests/trim_bench.test
	tclsh tests/logic_to_spice.test
	tclsh tests/linearity.test
	$(MAKE) logic-rtl-sim

# the whole channel at the typical corner
top: logic layout
	signoff sim $(CONFIG) top --corner tt --out build/work/top-main

signoff: logic layout
	signoff run $(CONFIG)

clean:
	rm -rf build
