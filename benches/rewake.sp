Sequencer woken twice: EN dropped during the wake-up and raised again

.include build/logic/durtrim_logic.spice
.include build/benches/clock.spice

* supply
vsupply vdd 0 {vdd}

* enable
* EN rises at 11.2 us, falls at 301.2 us before READY and rises again at 321.2 us,
* each 1.2 us after a rising clock edge
venable enable 0 pwl(0 0 11.2u 0 11.205u {vdd} 301.2u {vdd} 301.205u 0 321.2u 0 321.205u {vdd})
renable enable en 1k

* clock, as in the whole-channel benches
xclock clock bench_clock
rclock clock clk 1k

* codes, held at 0
vlow low 0 0
xlogic clk en low low low low low low bias_en amp_run filt_run ready
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 vdd 0 durtrim_logic

* estimated loads of the gates that the outputs drive in the channel
cbias bias_en 0 20f
camp amp_run 0 10f
cfilt filt_run 0 10f
cready ready 0 20f

.control
set num_threads=1
save v(bias_en) v(amp_run) v(filt_run) v(ready)
* The step limit is 1 us, since the outputs move only at clock edges, where the clock's own
* breakpoints hold the steps short.
tran 50n 1300u 0 1u

* Edge n of a wake is the nth rising clock edge after EN rises, at 5 n us after the
* edge before EN, 10 us for the first wake and 320 us for the second.
meas tran first_bias when v(bias_en)=0.9 rise=1
meas tran first_amp when v(amp_run)=0.9 rise=1
meas tran first_filt when v(filt_run)=0.9 rise=1
meas tran bias when v(bias_en)=0.9 rise=2
meas tran amp when v(amp_run)=0.9 rise=2
meas tran filt when v(filt_run)=0.9 rise=2
meas tran ready when v(ready)=0.9 rise=1
let first_bias_edge = floor((first_bias - 10u)/5u + 0.5)
let first_amp_edge = floor((first_amp - 10u)/5u + 0.5)
let first_filt_edge = floor((first_filt - 10u)/5u + 0.5)
let bias_edge = floor((bias - 320u)/5u + 0.5)
let amp_edge = floor((amp - 320u)/5u + 0.5)
let filt_edge = floor((filt - 320u)/5u + 0.5)
let ready_edge = floor((ready - 320u)/5u + 0.5)

* every output low while EN is low
let outputs = v(bias_en) + v(amp_run) + v(filt_run) + v(ready)
meas tran cleared_v max outputs from=301.3u to=321.2u

let sequence_errors = (first_bias_edge ne 2) + (first_amp_edge ne 10) + (first_filt_edge ne 12)
let sequence_errors = sequence_errors + (bias_edge ne 2) + (amp_edge ne 10) + (filt_edge ne 12) + (cleared_v gt 0.1)
print first_bias_edge first_amp_edge first_filt_edge bias_edge amp_edge filt_edge ready_edge cleared_v sequence_errors
.endc
.end
