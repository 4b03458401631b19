.subckt durtrim vdd vss en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iref vrefd posst sig negst out ready

* sequencer and decoders
xlogic clk en stim5 stim6 stim7 trim5 trim6 trim7 bias_en amp_run filt_run ready
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 vdd vss durtrim_logic

* bias
xbias iref bias_en ib_stim ib_trim ib_amp ib_filt1 ib_filt2 ib_casc vdd vss bias

* excitation
xstim stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6 stim0 stim1 stim2 stim3 stim4
+ bias_en ib_stim ib_casc vrefd posst vdd vss stim_dac
xbridge posst mid negst bridge

* bridge return
* NEGST carries the excitation back and is strapped to VSS by a wide metal1 run
rreturn negst vss sky130_fd_pr__res_generic_m1 w=4 l=8

* offset trim
xtrim trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 trim0 trim1 trim2 trim3 trim4
+ bias_en ib_trim vrefd vtrim vdd vss trim_dac

* phases
xclock clk amp_run filt_run amp1 amp1b amp1e amp1eb amp2 amp2b amp2e amp2eb
+ filt1 filt1b filt1e filt1eb filt2 filt2b filt2e filt2eb reset resetb vdd vss clockgen

* amplifier
xamp sig mid vtrim vrefd amp amp ib_amp bias_en amp1 amp1b amp1e amp1eb amp2 amp2b vdd vss cds_amp

* filter
xfilter amp out vrefd stage1 stage1 out ib_filt1 ib_filt2 bias_en filt1 filt1b filt1e filt1eb filt2 filt2b filt2e filt2eb
+ reset resetb vdd vss biquad

* wire load
cvtrim vtrim vss 50f
camp amp vss 50f
cout out vss 100f
.ends durtrim
