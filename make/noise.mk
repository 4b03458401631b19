NOISE_BUILD := build/noise

.PHONY: noise

# the output noise estimate at the typical corner, recorded for the datasheet
noise: doc/records/noise.txt

doc/records/noise.txt: benches/noise.sp spice/cds_opamp.spice scripts/noise_estimate.tcl
	@mkdir -p $(NOISE_BUILD) doc/records
	cd benches && ngspice -b -o ../$(NOISE_BUILD)/noise.log noise.sp > /dev/null
	tclsh scripts/noise_estimate.tcl $(NOISE_BUILD)/noise.log > $@
