* trim bench circuit: excitation, bridge, trim DAC and amplifier of durtrim

.include ../spice/stim_dac.spice
.include ../spice/trim_dac.spice
.include ../spice/cds_amp.spice
.include ../build/logic/durtrim_logic.spice
.include sensor.sp

* supply, reference and clock
* The bench sets the code sources, vtemperature and vsupply for each reading. The clock and the
* held wake-up inputs take their level from the node vdd, so that they follow vsupply. The clock
* starts high, so the operating point is taken in the autozero phase.
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20
vphase phase 0 pulse(1 0 0.1u 0.1n 0.1n 2.4999u 5u)
bclock clock 0 v = v(vdd)*v(phase)
rclock clock clk 1k
ireference vdd iref 5u
rsource iref 0 20meg

* wake-up held done
* each reading starts from an operating point with the bias and the amplifier running, as the sequencer leaves them
venable enable vdd 0
vrun run vdd 0
vhold hold 0 0

* code bits
vstim0 stim0 0 {vdd}
vstim1 stim1 0 {vdd}
vstim2 stim2 0 {vdd}
vstim3 stim3 0 {vdd}
vstim4 stim4 0 {vdd}
vstim5 stim5 0 {vdd}
vstim6 stim6 0 {vdd}
vstim7 stim7 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 {vdd}

* decoders, the logic's own gates
xdecoders stim5 stim6 stim7 trim5 trim6 trim7
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 vdd 0 durtrim_decoders

* blocks of durtrim
xbias iref enable ib_stim ib_trim ib_amp ib_filt1 ib_filt2 ib_casc vdd 0 bias
vfilt1 ib_filt1 vdd 0
vfilt2 ib_filt2 vdd 0
xstim stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6 stim0 stim1 stim2 stim3 stim4
+ enable ib_stim ib_casc vrefd posst vdd 0 stim_dac
xbridge posst mid 0 bridge
xtrim trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 trim0 trim1 trim2 trim3 trim4
+ enable ib_trim vrefd vtrim vdd 0 trim_dac
xclock clk run hold amp1 amp1b amp1e amp1eb amp2 amp2b amp2e amp2eb
+ filt1 filt1b filt1e filt1eb filt2 filt2b filt2e filt2eb reset resetb vdd 0 clockgen
xamp sig mid vtrim vrefd amp amp ib_amp enable amp1 amp1b amp1e amp1eb amp2 amp2b vdd 0 cds_amp

* sensor and external leg, balanced with the sensor at 0 C
vtemperature temperature 0 0
xsensor posst sig 0 temperature sensor_bridge

* wire load of the filter input
camp amp 0 150f

* tolerance and solver
* Tighten reltol and chgtol for every reading. At the defaults, ngspice left up to 0.6 mV of error as
* charge on the floating summing node in phase 2, 500 uV at the bridge in one reading at -40 C, 1.98 V.
* Solve with Sparse 1.3 in place of KLU. With KLU, AMP moved by up to 0.4 mV from step to step in
* phase 2 at a positive output, Newton took up to 8.6 iterations a step, and a reading of the known
* step lay 29 uV at the bridge from a run at reltol 1e-5, chgtol 1e-17 and 10 ns steps. With Sparse at
* trtol 7 the readings lay within 0.3 uV of such runs. trtol 28 in place of 7 takes a third fewer
* steps and moves every reading by about 0.4 uV at the bridge.
.options reltol=1e-4 chgtol=1e-16 sparse trtol=28

* operating point
* Start with gmin stepping, which clears the previous solution. The bench turns this off once it
* has transistor voltages of an earlier operating point to start Newton iterations from.
.option noopiter
