Design failures
===============

Each note gives what failed, its cause and its fix. Figures from before a fix
come from short decks of the block alone on the schematic, which were not kept.
Figures after a fix come from the schematic benches of the sign-off run of
commit 8eac043 unless the note says otherwise.

Op-amp headroom and gain
------------------------

The first op-amp used pfet_01v8 current sources. At ss, 1.62 V and -40 C their
diode sat 1.2 V below VDD, which left the bias block's NMOS cascodes about 0.4 V
and the loop gain near 75 dB. The bias diode, tail and second-stage source are
now pfet_01v8_lvt of W/L 20 with L = 3 um, and the input pair has L = 2 um.
Bench stability now shows 77.6 to 79.4 dB of open-loop gain for the amplifier
op-amp over the corners, and at ss_cold every tail has 82 mV or more of VSD
above its saturation voltage.

Parameter named ln
------------------

An op-amp instance parameter called ln made ngspice reject the kit's transistor
cards with "Undefined parameter [swx_nrds]", because ln is an ngspice function.
The parameter is now lload.

Filter held in reset
--------------------

The first clock generator drove the biquad's reset switches with filt_run
itself, so the filter stayed shorted while it should run and its output never
left VREFD. The reset is now the inverse of filt_run.

Trapezoidal ringing in switched-capacitor runs
----------------------------------------------

With ngspice's default trapezoidal integration, the bridge nodes and the
summing node rang from step to step at each switch edge, and the amplifier's
gain read 19.74 instead of 19.92. Every run now uses Gear integration
(``method=gear`` in the sign-off configuration).

Counter racing through in simulation
------------------------------------

With CLK edges of 5 ns, ngspice took steps of about 1 ns across the edge of the
sequencer's buffered clock, and its flops took their neighbours' new values in
the same step: READY rose cycles early or never. The benches then drove CLK
with 0.1 ns edges and passed, but only because a first wake happened to count
right. With EN dropped from 301.2 to 321.2 us during the wake-up, READY rose
0.929 ms after the second rise at tt instead of 0.949 ms.

A run of the sequencer alone at tt with every time point written out showed
the cause. The bench's PULSE source lost the breakpoint at the end of its
rising edge at some periods (edges 27, 31, 109, 125, 202, 217, 218, 234, 249
and 250 of a 1.3 ms run). ngspice then took one step of 2.8 to 3.2 ns from the
start of the edge, in which the clock buffer, the masters and the slaves all
switched. At edge 202 the count went from 135 to 140, since count bit 2 took
the new value of bits 0 and 1 through its toggle gate. The same edges were
lost by a second repeating PWL source that added breakpoints every 25 ps after
each edge, so the loss lies in ngspice's arithmetic of repeating sources.

The benches now take their clock from benches/clock.tcl, which lists every
edge of a 2.7 ms clock as a point of one PWL source, so that every edge is a
breakpoint of its own. The sequencer alone then counted right at tt, ss_cold
and ff_hot, with READY 948.8 us after the rise that started the wake, both for
a first wake and for a wake after EN was dropped, in about the same run time.
The 0.1 ns edges stay. With 5 ns edges on the same PWL clock the counter still
raced at tt and ss_cold, since the flops switch in the middle of the ramp. The
bench rewake keeps the dropped wake-up as a sign-off row at every corner.

Slow clock generator in transient runs
--------------------------------------

The first clock generator made its non-overlap and early phases with chains of
four long-channel inverters. Each clock edge then cost ngspice about 500 time
points. The pair now takes its non-overlap from the cross-coupled latch, whose
gates wait for the other side's final driven phase, and one long-channel
inverter in each chain sets 0.3 ns of non-overlap and 0.9 ns of lead, in a deck
of the clock generator alone at tt. That halved the run time of a whole-channel
transient.

Operating points only by gmin stepping
--------------------------------------

The op-amp's minimum-length power-down pull-up on the bias gate stopped Newton
converging, and every operating point with an op-amp fell back to gmin
stepping. With a pull-up of L = 0.5 um and a clamp of L = 1 um, a deck of an
op-amp follower alone converges in 7 iterations.
The stimulus and trim servos still need gmin stepping at every code, so the DAC
benches skip the direct attempt with ``noopiter``. In the stimulus servo the
cause lies in the mirror. A deck of one mirror unit alone, its gate held at
0.47 V, its W = 100 um cascode biased by the 1/2 lvt diode at 5 uA and its
drain into 10 kohm, fails plain Newton at ss_cold with mismatch sample 8, and
converges at once with the cascode gate held by a source or a cascode of
W = 10 um. The mirror works as designed in every bench, so it stays as it is
and the benches keep gmin stepping.

Source stepping needs about a third of the iterations, and bench dac used it
for a while. In one sign-off run it failed at 39 of the 256 codes of ss_cold
sample 8, and ngspice then fell back to its transient operating point. That
stops after 10 us with the servo still off, and it returned about 40 pA at
codes 34, 130 and 243, a DNL of 243 LSB. Bench dac now starts with gmin
stepping again, which reached every code of that sample. The linearity measure
refuses a log in which ngspice started a transient operating point.

The DAC benches first held the whole logic block for its decoders, and its
flops made each operating point take about a second. The decoders are now the
module durtrim_decoders, which synthesis keeps whole as a subcircuit, and the
DAC, trim and stability benches hold it.

Stimulus servo near oscillation at code 32
------------------------------------------

A first servo (ntail 1, nout 3, wc 60, lz 30) had 3.5 degrees of margin at
code 32. The loop gain peaks where a single thermometer leg conducts, since
Z_IOUT is then 2R and the mirror is in weak inversion, and there the IOUT pole
and the 30 pF gate pole both sit near 1 to 2 MHz. The op-amp now has a 1.25 uA
tail, a 17.5 uA output stage and a 12.8 pF Miller capacitor with 10 kohm, which
puts the zero on the output pole.

Mirror cascodes short of headroom
---------------------------------

The first mirror had pfet_01v8 cascodes, which need about 1.25 V of VSG at
ss_cold. The main devices were then near triode at full scale and the INL bowed
by -0.29 LSB at tt, -0.68 LSB in one mismatch sample. The cascodes are now
pfet_01v8_lvt 100/1 with their gate from a pfet_01v8_lvt 1/2 diode on the bias
branch, and the main devices keep 0.36 V of drain room. Bench dac gives an INL
of 0.08 LSB at tt without mismatch and 0.65 LSB at worst over 20 seeds at each
corner.

Loop gain probes coupled through VREFD
--------------------------------------

The first loop-gain deck ran every probe in one AC analysis with all the
circuits on one VREFD source of 20 ohm. The injected signals coupled through
that source, and the amplifier's phase-1 margin read 205 degrees. Each probed
circuit now has its own VREFD source.

Amplifier and filter margins at the fast corner
-----------------------------------------------

The first whole sign-off run met every margin but left the biquad's first
op-amp at 60.0 degrees and the amplifier at 61.1 degrees in phase 1 at ff,
1.98 V and 125 C. Their Miller capacitors are now 1.2 pF in the biquad (wc 24,
from 0.8 pF) and 2.5 pF in the amplifier (wc 35, from 2.1 pF), which gives 70
and 69 degrees there and 67.7 degrees or more at every corner. The untrimmed
gain at tt fell from 19.90 to 19.86, since the amplifier settles more slowly in
phase 2.

Power-down current through the op-amp's second stage
----------------------------------------------------

Without a clamp on the first-stage output, an op-amp in power-down kept the
gate voltage that its second stage had while running. In the stimulus servo
that stage then pulled against the mirror's pull-up, and the power-down
current read 92 uA. The clamp pulls the first-stage output to VSS while EN is
low, and the power-down current is 0.055 uA at tt.

Vias shrunk off the layout grid
-------------------------------

The first ladder core script placed via1 at head centres such as 83.4175 um,
which lie between points of Magic's 5 nm grid. Magic snapped each box inward,
and its via generator refused the result as under 0.26 um, so the drops from
the heads had no vias. The script now snaps every via centre and every drawn
edge to the grid before it paints.

Unwired gate contact of the termination switch
----------------------------------------------

The termination switch's gate has a contact at each end of its finger, and the
first layout wired only the top one to VDD. The bare contact's metal1 is
0.067 um2, under the 0.083 um2 of rule met1.6 in Magic's full rules. Both
contacts now run to the VDD riser.

Thermometer code lost in the core bench
---------------------------------------

The first core bench set each thermometer input with ``supply*(rest > leg)``.
ngspice's control language read ``>`` as an output redirection, and all 20 runs
failed with 'RHS "supply*(rest" invalid'. The comparison is now ``gt``.

Supply drift of the trimmed offset
----------------------------------

After trim, the amplifier's reading followed the supply by about 6.6 mV/V at
AMP, 330 uV/V at the bridge, against the architecture's budget of 40 uV across
1.62 to 1.98 V for the CDS residual. The amplifier input stayed still, since
V(SIG) - V(MID) moved by 0.1 uV.

The cause was found with a deck of the amplifier alone on the schematic, with
the bias block, the clock generator and a balanced bridge source, which was not
kept. Each group of devices had its own supply and was moved from 1.62 to
1.98 V while the others stayed at 1.8 V. The autozero switch's NMOS and PMOS
halves each had their gate driver from a clock generator of their own. The
deck ran with reltol 1e-5 (see the next note). The table gives the change of
AMP - VREFD in phase 2 and the same change referred to the bridge, at tt
unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Source
     - Before, AMP (uV)
     - Before, bridge (uV)
     - After, AMP (uV)
     - After, bridge (uV)
   * - autozero NMOS and its gate drive
     - +2625
     - +131.3
     - +469
     - +23.4
   * - autozero PMOS, its gate drive and well
     - -223
     - -11.1
     - -526
     - -26.3
   * - plate switches, their phases and wells
     - -23
     - -1.1
     - -18
     - -0.9
   * - op-amp supply
     - +7
     - +0.3
     - -5
     - -0.2
   * - bias block supply
     - 0
     - 0
     - 0
     - 0
   * - all together
     - +2387
     - +119.3
     - -82
     - -4.1
   * - all together, ss_cold
     - +2050
     - +102.5
     - -97
     - -4.9
   * - all together, ff_hot
     - +2857
     - +142.8
     - -39
     - -2.0

The autozero NMOS made almost all of it. Its gate falls from VDD, so the half
of its channel that it leaves on the summing node grows with VDD and lands on
the 100 fF Cf. The PMOS channel charge does not depend on VDD, so the PMOS half
could not cancel it. The fix is a dummy of half the width beside each half of
the switch, with drain and source on the summing node and its gate on the
opposite phase. A first cut with dummies of 0.5 um on the 1 um switch left
-62, -43 and -95 uV at AMP at tt, ss_cold and ff_hot. The switch is now 2 um
wide for the phase-1 margin (see the gain note below), with dummies of 1 um.
In the after columns, moving one half's drive alone also moves its clock edges
against the other half's, so the two autozero rows are larger than what the
two halves leave together.

The offset at AMP without mismatch fell from 5.34 mV to 0.23 mV at tt, from
4.35 mV to 0.11 mV at ss_cold and from 6.03 mV to 0.74 mV at ff_hot.

Bench trim on the schematic gave the figures below, in uV at the bridge.
Before the fix, the run at tt is from commit 9bb9042 and the others are from
the sign-off run of commit 8eac043, which gave 122.9 to 178.2 uV over the
three corners. After the fix, the runs are of the circuit with the op-amp of
the gain note below.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - tt, without mismatch
     - 127.5
     - 58.7
   * - ss_cold, without mismatch
     - 178.2
     - 67.9
   * - ff_hot, without mismatch
     - not run
     - 27.3
   * - tt, worst of 20 seeds
     - 163.3
     - 215.5

The worst seed after the fix, sample 15 at -40 C and 1.98 V, is an error of
the simulation (see the next note), and the figures before the fix were read
at the same tolerance. Repeated with reltol 1e-5, the 100
readings of the 20 seeds stay within 60.7 uV, and no seed moves by more than
29.3 uV between 1.62 and 1.98 V at either temperature.

Trim readings at the default tolerance
--------------------------------------

With the dummies in place, bench trim on the schematic read -156 uV in tt
sample 1 at -40 C and 1.98 V, while its other readings stayed within 41 uV.
A deck that repeated that reading with the same mismatch draw showed the
summing node 141 uV away from its autozero value at the end of phase 2. The
same reading with reltol 1e-5 gave -12 uV, and with reltol 1e-6 and 5 ns steps
-12 uV too. ngspice ends a Newton iteration once each node moves by less than
reltol times its voltage, which is 0.6 mV on the 0.6 V summing node at the
default reltol of 1e-3. The error then stays on the floating summing node as
charge, and Cs + Cr + Cf multiply it by 31 at AMP.

An option line in the trim circuit with reltol 1e-5, and then 1e-4, was
tried. With either, the four mismatch samples ran, but the run at tt without
mismatch failed, since its operating point at -40 C failed gmin and source
stepping and ngspice fell back to a transient operating point, which the
bench rejects. The option was taken out again, so bench trim still runs at the
default tolerance, and its figures carry errors of this kind, those from
before the dummies too.

With the circuit of the gain note below, the run at tt without mismatch reads
58.7 uV, where a deck of the same readings with reltol 1e-5 gives 18 uV at
worst. Over 20 seeds the bench's worst is 215.5 uV, against 60.7 uV from the
deck, and the four seeds that the bench read farthest from the deck all erred
at -40 C and 1.98 V.

A third attempt set the options from the control block of a deck that took
one reading at tt without mismatch, at TRIM 129 and STIM 227, after a reset
and an operating point, as the bench does. Every operating point converged
there by true gmin stepping. The table gives the reading at the bridge in uV.
The last row, with reltol 1e-5, chgtol 1e-17 and 10 ns steps, stands as the
reference.

.. list-table::
   :header-rows: 1

   * - Options
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 27 C, 1.8 V
     - Run time at -40 C (s)
   * - defaults
     - not run
     - 513.9
     - not run
     - 13
   * - chgtol 1e-18
     - 18.5
     - 3.2
     - 6.6
     - 17
   * - reltol 1e-4
     - not run
     - 85.0
     - not run
     - not timed
   * - reltol 1e-4, chgtol 1e-16
     - 13.8
     - 4.9
     - 5.0
     - 19
   * - reltol 1e-4, chgtol 1e-18
     - 14.3
     - 9.7
     - 6.4
     - 27
   * - reltol 1e-5, chgtol 1e-17, 10 ns steps
     - 15.5
     - 12.2
     - 5.9
     - not timed

chgtol alone was not enough, since the bench with it read the sensitivity at
181.0 uV/K, against 170.2 uV/K from the bridge's own formula, and so chose
STIM 211. The trim circuit now sets reltol 1e-4 and chgtol 1e-16. With them
bench trim at tt read the sensitivity at 171.6 uV/K and chose STIM 223, and
over 20 seeds the trimmed offset stayed within 79.3 uV. Those 21 runs of the
bench took 3.4 minutes of one core each on average.

The bench later set its codes and the sensor by altering sources, with a reset
only when the supply changes, and started every operating point with gmin
stepping. At tt without mismatch it read the same codes and offsets as
before. In the clean-clone run of 14fa4c5 the worst of the 20 seeds was
86.5 uV, at sample 12, which chose STIM 224. The readings of the earlier run
were not kept, so the step from 79.3 uV is not traced to one reading.

Amplifier gain short of 20
--------------------------

Bench top read a channel gain of 19.863 at tt and 19.874 at AMP, on the
schematic of commit 8eac043. The op-amp's 79.1 dB against a feedback factor
of 1/29 in phase 2 explains 0.33 %. The rest was settling. A deck of the
amplifier alone on the schematic, loaded by the biquad's input branch and
started from an operating point in phase 1, read the gain for a 15 mV bridge
signal at several times in phase 2. It was not kept.

.. list-table::
   :header-rows: 1

   * - Time into phase 2
     - 0.3 us
     - 1.0 us
     - 1.5 us
     - 2.0 us
     - 2.4 us
     - 2.49 us
   * - Gain at tt
     - 9.960
     - 17.913
     - 19.293
     - 19.734
     - 19.859
     - 19.874

The phase-2 loop crossed unity at 370 kHz, a time constant of 0.43 us, so the
2.5 us phase left about 0.3 % of the step. Its Miller capacitor had been raised
to 2.5 pF for the phase-1 margin, where the output drives all of Cs + Cr
through the autozero switch.

A deck of the amplifier's two loops alone, with the injection of bench
stability and the biquad as load, tried the changes below on the schematic at
tt. The gain is that of the deck above at the end of phase 2. The switch is
the autozero switch.

.. list-table::
   :header-rows: 1

   * - Change
     - Phase-1 margin (deg)
     - Phase-2 crossing (kHz)
     - Open-loop gain (dB)
     - Gain
   * - none
     - 74.2
     - 370
     - 79.1
     - 19.874
   * - input pair L 1 um
     - 72.0
     - 473
     - 74.7
     - 19.893
   * - switch 2 um, Miller 1.57 pF
     - 58.4
     - 572
     - 79.1
     - 19.940
   * - switch 2 um, Miller 1.57 pF, output stage 84 uA
     - 59.6
     - 567
     - 79.1
     - 19.940
   * - switch 2 um, tail 50 uA
     - 66.7
     - 507
     - 78.4
     - 19.929
   * - loads L 4 um
     - 61.4
     - 369
     - 80.5
     - 19.883
   * - loads L 5 um
     - 48.6
     - 367
     - 81.4
     - 19.888

Neither more output current nor longer devices helped the phase-1 margin. The
second-stage driver kept the loads' length of 3 um and W/L of 20, so its gate
on the first stage, 180 um2, grew with every step of output current and with
the square of the length, and its capacitance set the second pole. A shorter
input pair lost the open-loop gain that the faster loop had won.

The amplifier now has an op-amp of its own, cds_opamp in the amplifier's
netlist, which leaves the op-amp of the other blocks as it was. Its mirror
load is cascoded, which adds about 4.5 dB. The driver's length is 1.5 um,
which quarters its gate area. The Miller capacitor is 1.46 pF with 8.6 kohm
in series, and the autozero switch is 2 um wide, which gave 5 degrees in
phase 1. The cascode bias costs 5 uA more.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase-1 margin (deg)
     - Phase-2 crossing (kHz)
     - Open-loop gain (dB)
     - Gain, amplifier deck
   * - tt
     - 74.8
     - 622
     - 82.0
     - 19.958
   * - ss_cold
     - 76.4
     - 624
     - 82.4
     - 19.961
   * - ff_hot
     - 70.8
     - 610
     - 79.6
     - 19.947

Bench top on the schematic, which had read 19.863 to 19.889 over the three
corners before, now gives the figures below. Bench current gives an active
current of 311.5 uA at tt, against 306.4 uA before, and bench stability gives
the amplifier's margins in the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel gain
     - Gain at AMP
     - Settling error at 1 ms (%)
   * - tt
     - 19.935
     - 19.961
     - 0.148
   * - ss_cold
     - 19.932
     - 19.965
     - 0.155
   * - ff_hot
     - 19.969
     - 19.956
     - 0.259

Output step when the wake-up counter stops
------------------------------------------

The first version of the shortened response bench read the balanced output
0.5 ms after wake-up and the swing after READY, and its DC gain came out at
19.988 at tt against the 19.935 that bench top had read in the runs of the
gain note above. A deck of the whole channel at tt on the response bench's
netlists, balanced throughout, printed OUT - VREFD at the end of phase 2 every
100 us. It stayed between -2.74 and -2.86 mV from 0.4 to 0.9 ms and was
-2.70 mV at 1.0 ms. READY rose at 0.96 ms, and the output then moved to
-2.37 mV at 1.2 ms and -2.31 mV at 1.4 ms, a step of about 0.4 mV filtered by
the biquad. AMP moved by only 5 uV
over the same time, so the step arises in the filter. The counter of the
sequencer stops at READY. The same deck with the clock source's 1 kohm
replaced by 1 mohm kept the step, so it does not come through the loading of
the clock pin. A run of the deck at reltol 1e-4 was stopped before it ended,
and the cause is not found yet.

The benches now compare readings taken on the same side of READY. Bench
response takes its balanced reading after READY, from 1.155 to 1.2 ms, where
about 0.06 mV of the step is still to come, and bench top takes both of its
gain readings after READY as before. In the clean-clone run of 14fa4c5 the two
benches read a DC gain of 19.956 and a gain of 19.959 at tt. The step is
about 0.13 % of the top bench's 300 mV step, so it probably makes up most of the
settling error that bench top reads 40 us after READY.

A later run of bench top at tt with the logic as its gate netlist in Icarus,
through ngspice's d_cosim, read OUT 0.08 mV apart between 1.01 and 1.2 ms,
about what the biquad's own tail leaves, against 0.76 mV with the logic's
transistors. Its settling error was 0.027 % against 0.251 %, its gain 19.971
against 19.960 and its offset -164.8 against -140.3 uV. So the step comes from
the logic's transistors. The supplies are ideal sources and the clock pin's
loading was ruled out above, so the remaining paths are the logic's output
lines and the solver's steps, which the counter's switching changes. Bench top
keeps the logic's transistors so that its settling error holds the step.

A later set of runs found the step to be an error of the simulation. A deck
of bench top's netlists at tt, balanced throughout, ran to 1.4 ms and printed
OUT - VREFD at the end of phase 2. The table gives it in mV at 0.9 ms, before
READY, and at 1.0 and 1.4 ms, after it, with each run's analysis time. The
runs shared the machine with other work, so their times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Logic
     - Options
     - 0.9 ms
     - 1.0 ms
     - 1.4 ms
     - Time (s)
   * - transistors
     - defaults, 50 ns step limit
     - -3.514
     - -3.544
     - -2.772
     - 948
   * - transistors
     - defaults, 500 ns step limit
     - -4.130
     - -4.157
     - -3.334
     - 967
   * - transistors
     - reltol 1e-4, chgtol 1e-16
     - -3.307
     - -3.305
     - -3.304
     - 5971
   * - gate netlist in d_cosim
     - defaults, 50 ns step limit
     - -3.288
     - -3.292
     - -3.286
     - 417
   * - gate netlist in d_cosim
     - reltol 1e-4, chgtol 1e-16
     - -3.304
     - -3.304
     - -3.303
     - 3223

With the logic's transistors at the default tolerances the output wandered by
up to 1.5 mV with the step limit alone, and moved by 0.7 mV when the counter
stopped. At the trim circuit's reltol and chgtol it stayed within 4 uV from
0.8 ms on, with no step at READY, and it agreed with the gate netlist under
d_cosim at the same tolerances within 3 uV. So the logic's transistors add
nothing real to the output. Their switching at every clock edge changes the
solver's steps, and at the default reltol each step leaves charge on the
biquad's floating summing nodes, as the note on trim readings at the default
tolerance found on the amplifier's. The gate netlist under d_cosim at the
default tolerances came within 13 uV of the tight runs, and the tight
tolerances cost six to eight times the run time. Benches top and response
therefore run the logic under d_cosim at the default tolerances. Bench
current keeps the logic's transistors, since it reads the supply currents,
which include the logic's own, and no output. Bench rewake holds only the
sequencer's transistors and reads the clock edge of READY.

Model bench chain at 40 Newton iterations a step
------------------------------------------------

The first deck of the amplifier and filter for the model bench tied the bias
block's unused outputs, the stimulus, trim and cascode branches, to VDD
through 0 V sources, and raised EN at time zero. A 3 us run at ss_cold took
11,239 iterations for 308 accepted steps, and 200 us did not end in 15
minutes. The same blocks taken from the durtrim subcircuit, with those
branches left open as the macro leaves them once the DACs are removed, ran
30 us in 3.2 s at 3.5 iterations a step. The deck now leaves the branches open
and raises EN from an operating point in power-down, and two copies run
0.95 ms in about 4 minutes at tt. The cause inside the tied branches was not
looked for further.

A second slip in the same bench read AMP by averaging over the last 50 ns of
phase 2. ngspice's steps there are longer than 50 ns, so the measure found no
point in its window and failed. The bench now takes the value at the end of
phase 2, as the top bench does.

CI beyond its time limit
------------------------

The CI run of 137465d did not end within its two hours, and a clean-clone run
of the same commit here was still in the channel configuration after 90
minutes. The run of 14fa4c5, with the same transistor benches, had taken 39
minutes. The benches themselves had not become slower. Bench dac at tt took
152 s in this tree and 146 s in 14fa4c5, run side by side with signoff sim. The
machine was slower. Eight copies of one dac deck run at once took 225 to 267 s
each, against 130 s for one copy alone, and one core ran a plain Python loop
at about 6 million iterations a second. In the clean-clone run the spec runs
added up to more than 1,000 core-minutes, led by dac at 291, trim at 247,
top at 168 and response, whose tt and ff_hot runs had not ended after 90
minutes. signoff starts the runs in the order of the
specification's rows, so the 63 runs of bench dac came first and held back
top and response by about 36 minutes.

Bench dac took an operating point at each code, and under signoff's HSPICE
compatibility mode every operating point starts cold. The deck skips plain
Newton, which never converges in the servo loop, and each code took about 900
iterations of gmin stepping. A DC sweep of the codes did not help, since in
that mode ngspice starts every sweep point cold as well, even for a step of
0.001 C in the sensor temperature. The bench now counts the codes up in one
transient, a code every 4 us, and reads the current on a 200 ns grid 200 ns
before the next code's edges. Each step settles in about 150 iterations. The
servo needs longer than 4 us to come off the rail of code 0 at 2 to 6 uA, so
codes 0 to 7 stay operating points. The bench checks that the code inputs
read the code at every reading and that the current moved by less than 0.01
LSB in the reading's last microsecond, and fails otherwise. At tt it reads
DNL 0.026704 and INL 0.076708 LSB against 0.026654 and 0.076708 from the
operating points, the currents of codes 8 to 255 agree within one unit of the
sixth digit that the bench prints, and its worst settling is 0.87 nA. Samples 1 to 8 at ss_cold
read the same DNL and INL to 6 digits as the clean-clone run of 137465d. One
run at tt takes 69 s against 152 s.

The same change made bench vref only 10 % faster, since its operating points
converge in about a third of the time of the stimulus DAC's, so that bench still
takes an operating point at each code.

Looser time-step control in the two long benches was tried and dropped. Bench
top at tt with trtol 20 read a gain of 19.976 and an offset of -93 uV, against
19.960 and -140 uV at the default of 7. With trtol 20 and a 500 ns step limit
it read 19.985, a settling error of 1.3 % and -65 uV, and bench response read
a drop of 4.04 dB against 3.23 dB. Both benches keep ngspice's default
tolerances and their 50 ns step limit.

The clean-clone run of e4b1fb9 passed in 6916 s. Its spec runs added up to
about 810 core-minutes, with bench dac at 112 against 291, and bench dac's
part of the run took 13 minutes against 39. Bench top's three runs took about
52 minutes each. The run stays above the aim of 40 minutes on this machine,
since trim, response and top alone add up to about 570 core-minutes here.

CI beyond its time limit again
------------------------------

The CI run of 98897d4 did not end within its 7200 s, while the clean-clone run
of e4b1fb9 here had ended in 6916 s, so the CI machine was at least as slow as
this one. In that run here the three runs of top took 3045 to 3203 s each and
the three of response 3337 to 3409 s, and the 23 runs of trim added up to
about 245 core-minutes at 423 to 973 s each, 24 simulated readings a run.

The trim procedure read the channel 17 to 19 times. It searched TRIM at full
excitation, read the known step at that code, picked STIM and searched again.
The sensitivity is the difference of two readings, in which the offset cancels,
so the procedure now takes both at TRIM 128 before any search and searches
once, at the chosen STIM. A run of the bench now simulates 17 readings in
place of 24. At tt without mismatch it picked STIM 225 against 229, TRIM 129 as
before, and read a trimmed offset of 16.9 uV against 18.5 uV.

Bench response now runs the logic as its gate netlist in Icarus through
ngspice's d_cosim. The readings come after READY, when the logic's counter
has stopped. At
tt it read a drop of 3.2336 dB against 3.2254 dB and a DC gain of 19.955
against 19.964, and took 29 minutes against about 46 with the logic's 629
transistors, each run beside one to four others. The first 100 us of the
channel took 25 s with sources in place of the logic's outputs and 47 s with
d_cosim, and the first 150 us took 154 s with the logic's transistors. The
ADC bridge on CLK alone, with nothing behind it, raised
the accepted steps of 100 us from 3569 to 5087, and the bridges' delays and
ramps did not change that. Bench top keeps the logic's transistors, for the
reason in the note on the output step when the wake-up counter stops.

Three more changes were tried and dropped. The trim circuit with its
thermometer lines set as sources in place of the decoders ran a reading only
9 % faster and moved the readings by up to 41 uV at the known step. A gmin
factor of 100 took 2057 iterations for the trim circuit's operating point
against 2198. An itl2 of 200 took 3654, and one of 20 took 1776 but only after
dynamic gmin stepping had failed and ngspice had fallen back on its older gmin
stepping, which no bench should lean on. A 1 us step limit in bench dac cut its iterations by a fifth, but the
current then moved by 61.7 nA in a code's last microsecond on the coarser
steps, over the bench's limit of 20 nA.

The runs of top and response now have a time-out of 120 minutes, since top's
took 53 minutes here against the 60 set before.

The deck of the logic in Icarus meant its flops to switch 0.3 ns after the
clock, near the 0.45 ns at which the transistor netlist's outputs cross half
the supply at tt, and the kit's models took a unit delay of 0.3 for it. In a
short deck of the logic alone, bias_en crossed half the supply 0.148 ns after
the clock edge began with that delay, 0.118 ns with none and 0.418 ns with a
unit delay of 3, so under d_cosim the delay came out at a tenth of its
value. The cause in the kit's models or in d_cosim was not looked for. The
outputs move only in the steps of the wake-up, long before bench response
reads, so the bench and the clean-clone run of 5def763 keep the delay of 0.3,
and the deck now says what it does.

A clean-clone run of 5def763 here passed in 6327 s, with the channel
configuration's spec runs at 5688 s and its faults at 626 s. The spec runs
added up to about 737 core-minutes against 810, with trim at 192 against 246
and response at 120 against 169. Bench top, whose deck did not change, took
164 core-minutes against 157, so this machine ran a little slower than in the
run of e4b1fb9. The spec runs ended within 3 % of their core time divided by
eight cores, so the order of the runs no longer costs time, and the run stays
well above the aim of 40 minutes. Only the total of the transistor benches
can bring it down, and the largest parts left are the trim readings, each an
operating point of about 2200 gmin-stepping iterations and one clock period
whose edge takes about 400 time steps, and bench top with the logic's
transistors.

Sign-off work cut
-----------------

A clean clone of d7866ea here, an 8-core machine, ran ``signoff run
signoff/durtrim.toml`` with SIGNOFF PASS. Its spec runs took 2474 s and its
faults 338 s, and the spec runs added up to 321 core-minutes, where the same
work had taken about 283 on the machine of that commit's own CI run. The table
gives each bench's share, from the times of its run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Longest run (min)
   * - top
     - 3
     - 97.5
     - 32.7 (ff_hot)
   * - trim
     - 23
     - 70.9
     - 5.0
   * - response
     - 3
     - 52.3
     - 17.7
   * - dac
     - 63
     - 44.0
     - 0.9
   * - vref
     - 60
     - 30.9
     - 0.6
   * - rewake, model, stability, current, flow, logic
     - 12
     - 25.4
     - 2.7

Each change below was timed against the old deck run beside it on the same
machine at the same time, since the machine was shared and single runs alone
moved by a fifth with its load.

Benches dac and vref now step every code in one transient from the operating
point at code 0. The transient uses backward Euler with the truncation error
left unchecked (maxord 1, trtol 1000), so each step acts as an operating point
that starts warm from the last code, and a code settles in five to seven time
points where the default tolerances followed the servo's ringing in 25 or
more. Only the settled end of each code is read, at a breakpoint that a PWL
source sets at the end of its slot, and the code sources depend on time
alone. Bench dac holds code 1 for 40 us and codes 2 to 7 for 20 us, since the
servo comes off the rail there, and keeps its check that a code's current
moved by less than 20 nA in its last microsecond. Bench vref gains the same
check at 3 uV and prints it as settling_uv. With 2 us slots both benches fail
their checks, at 245 nA and 22 uV, as they should. The tests
``tests/dac_bench.test`` and ``tests/vref_bench.test`` run each bench's sources
and control block on known circuits. A run at tt took 7.5 s against 37.6 s in
bench dac and 7.0 s against 34.2 s in bench vref, and ss_cold sample 5 of bench
vref 7.1 s against 56.1 s. Over all 63 runs of bench dac no code's current
moved by more than 1 nA, one unit of the printed sixth digit, and over all 60
runs of bench vref min_step_uv moved by at most 0.0007 uV. A run of bench dac
at ss_cold with reltol 1e-5 and 10 us slots agreed with the new deck within
0.4 nA at codes 2 to 255, and with the old one within 1.9 nA.

Bench top runs the logic as its gate netlist under d_cosim, for the reason in
the note on the output step when the wake-up counter stops. Its run at tt took
894 s of one core beside a few other runs, where the clean-clone run of
d7866ea took 1940 s with the logic's transistors. It read a
settling error of 0.027 % and a gain of 19.971, and the same deck at reltol
1e-4 and chgtol 1e-16 read 0.032 % and 19.967 in 795,925 time steps against
151,037. The old deck's 0.251 % and 19.960 held the solver's error. Bench
response now starts its swing at 0.4 ms and ends at 1.55 ms instead of 2.35 ms,
and takes its balanced reading from 0.355 to 0.4 ms, before READY, where the
amplifier's offset still moves by about 0.1 mV. That is 0.03 % of the swing's
mean level and 0.003 dB of the drop. At tt it read a drop of 3.2344 dB against
3.2342 dB from the long deck with the same netlists, and took 617 s against
940 s beside it. Bench rewake takes steps of up to 1 us between clock edges,
and at tt read the same edges in 157 s against 216 s beside the old deck.

These were tried and dropped, each at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - Effect
   * - step limit 500 ns
     - top with d_cosim
     - gain 19.935 against 19.971, AMP's gain 20.375 against 19.966
   * - step limit 500 ns
     - model, the transistor chain
     - 13 % faster, channel gain 19.974 against 19.943
   * - step limit 200 ns
     - top with d_cosim
     - 8 % faster, gain 19.993 against 19.971, over a tenth of the gain row's margin
   * - step limit 200 ns
     - response
     - drop 3.2386 dB against 3.2342 dB, 12 % faster
   * - clock edges of 5 ns
     - the first 200 us of response
     - as many time steps, no faster
   * - ``option bypass=1``
     - the first 200 us of response
     - no faster
   * - no unit delay in the logic's cell models
     - the first 200 us of response
     - as many time steps
   * - the logic's clock held low once READY is high
     - response
     - as many time steps, 160,026 against 160,028
   * - reltol 1e-4 and chgtol 1e-16
     - the first 200 us of response
     - five times the time steps and four times the run time

The clock edges are not where the gate netlist's cost lies. A deck of the
first 200 us of bench response with ideal sources in place of the logic's
outputs took 7347 time steps, and the same deck with one XSPICE ADC bridge on
VDD, driving nothing, took 11,022. So any XSPICE instance in the circuit costs
about half as many time steps again, whether or not it sees an event. The
gate netlist under d_cosim still costs less than the logic's transistors,
about a third of the time per step, and it is the only way here to run the
logic in the whole channel without the solver's error.

Bench trim now solves with Sparse 1.3 in place of KLU, at trtol 28, changes
the supply through its source without a reset, starts the clock 0.1 us after
each operating point so that a reading spans the amplify phase alone, and
starts each operating point after the first from the transistor voltages of
the one before. KLU's readings scattered in the amplify phase by up to 29 uV at
the bridge from runs at reltol 1e-5 and chose other STIM codes than those runs
at ss_cold, ff_hot and tt sample 12, while Sparse agreed with them within
0.3 uV at trtol 7 and 0.7 uV at trtol 28. With KLU, AMP jittered by up to
0.4 mV from step to step in the amplify phase at positive outputs. The other
benches still solve with KLU, as the configuration's spice options set, and
were not checked for the same error. Over the 20 tt seeds the TRIM codes stayed
the same and STIM moved in 15, from 213 to 232 with KLU to 223 to 228 with
Sparse. The reference runs checked STIM at tt, tt sample 12, ss_cold and
ff_hot only. At ff_hot the old worst of 22.5 uV was KLU's error, and the
reference gave 7.0 uV at the same codes.

Three more changes to bench trim were tried and dropped. Readings that
continued in time from the one before matched the cold readings within 1 uV
at AMP with Sparse, but a clock period then cost 3934 Newton iterations
against 3650 for an operating point and one period, since the rising edge
costs as much as the falling one. Source stepping alone failed on the first
reading, and the trapezoidal method rang on the amplifier's first-stage node
from point to point. At -40 C and supplies above about 1.81 V, Newton does not
converge even when it starts from the circuit's own solution, so every
reading there falls back to gmin stepping and reaches the same solution as a
cold start, at 2200 to 8000 iterations.

A clean clone of 3b22566 then passed ``.ci/run`` with an empty HOME and both
configurations at SIGNOFF PASS in 1864 s on the same 8 cores, while one other
simulation shared the machine for part of the run. Its spec runs added up to
201.5 core-minutes against 321.0, 63 %, and its longest run, top at ss_cold,
took 21.6 minutes against 32.7. The README gives the table by bench. So the
aim of a third is not met. Benches top and response ran about 1.6 times as
long in this run as alone beside a few other runs, 20 and 16 minutes against
15 and 9, and the decks of model, stability and current, which did not change,
took 10.2, 8.6 and 2.8 core-minutes against 7.6, 6.2 and 2.2, so eight
simulations at once slow each one down. Bench top is the one run that no lever
here brings near 11 minutes. It needs 1.2 ms for the wake-up reading and 1 ms
more for the filter's tail before the balanced reading, and every clock edge
costs about 105 time steps under d_cosim against 44 with the logic's
transistors, which make the solver err.

The table gives every figure of the channel configuration before and after,
from the clean-clone runs of d7866ea and 3b22566. The tt columns hold the tt
run, or the worst of the 20 tt seeds for a row with samples. The last column
is the larger move of the two, at tt and at the worst corner, over the margin
of the worst figure before.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt before, worst seed
     - tt after, worst seed
     - Worst before
     - Worst after
     - Margin before
     - Largest move / margin
   * - dnl
     - LSB
     - 0.30319
     - 0.30319
     - 0.32573 (ss_cold sample 5)
     - 0.32573 (ss_cold sample 5)
     - 0.67427
     - 0.000
   * - inl
     - LSB
     - 0.4086
     - 0.40855
     - 0.42245 (ss_cold sample 5)
     - 0.42245 (ss_cold sample 5)
     - 0.57755
     - 0.000
   * - dnl_half
     - LSB
     - 0.30319
     - 0.30319
     - 0.32573 (ss_cold sample 5)
     - 0.32573 (ss_cold sample 5)
     - 0.17427
     - 0.000
   * - fullscale
     - uA
     - 510.21
     - 510.21
     - 559.51 (ff_hot)
     - 559.51 (ff_hot)
     - no limit
     - -
   * - settle
     - %
     - 0.25104
     - 0.027277
     - 0.25104 (tt)
     - 0.027277 (tt)
     - 0.74896
     - 0.299
   * - gain_typical
     - V/V
     - 19.96
     - 19.971
     - 19.96 (tt)
     - 19.971 (tt)
     - 0.15966
     - 0.069
   * - gain
     - V/V
     - 19.96
     - 19.971
     - 19.955 (ff_hot)
     - 19.957 (ff_hot)
     - 0.55477
     - 0.020
   * - response
     - dB
     - 3.2336
     - 3.2344
     - 3.2336 (tt)
     - 3.2344 (tt)
     - 0.26644
     - 0.003
   * - offset_trimmed
     - uV
     - 76.672
     - 81.468
     - 76.672 (tt sample 12)
     - 81.468 (tt sample 12)
     - 173.33
     - 0.028
   * - offset_trimmed_corners
     - uV
     - 16.891
     - 14.936
     - 22.487 (ff_hot)
     - 21.43 (ff_hot)
     - 227.51
     - 0.009
   * - offset_trimmed_fine
     - uV
     - 76.672
     - 81.468
     - 76.672 (tt sample 12)
     - 81.468 (tt sample 12)
     - 23.328
     - 0.206
   * - offset_untrimmed
     - uV
     - -951.01
     - -970.9
     - -951.01 (tt sample 3)
     - -970.9 (tt sample 3)
     - no limit
     - -
   * - trim_span
     - mV
     - 12.354
     - 12.355
     - 12.336 (ff_hot)
     - 12.335 (ff_hot)
     - 2.3358
     - 0.001
   * - trim_monotonic
     - uV
     - 307.48
     - 307.48
     - 307.48 (tt sample 16)
     - 307.48 (tt sample 16)
     - 307.48
     - 0.000
   * - active_current
     - uA
     - 311.49
     - 311.49
     - 311.49 (tt)
     - 311.49 (tt)
     - 188.51
     - 0.000
   * - powerdown_current
     - uA
     - 0.054933
     - 0.054933
     - 0.054933 (tt)
     - 0.054933 (tt)
     - 0.94507
     - 0.000
   * - pm_stimulus
     - deg
     - 89.419
     - 59.55
     - 83.379 (ff_hot)
     - 55.358 (ff_hot)
     - 38.379
     - 0.778
   * - pm_trim
     - deg
     - 82.639
     - 82.519
     - 79.069 (ff_hot)
     - 78.983 (ff_hot)
     - 19.069
     - 0.006
   * - pm_amplifier
     - deg
     - 74.763
     - 73.942
     - 70.761 (ff_hot)
     - 70.026 (ff_hot)
     - 10.761
     - 0.076
   * - pm_filter
     - deg
     - 77.418
     - 75.718
     - 70.344 (ff_hot)
     - 68.831 (ff_hot)
     - 10.344
     - 0.164
   * - model_agreement
     - %
     - 0.0711
     - 0.0711
     - 0.0885 (ss_cold)
     - 0.0885 (ss_cold)
     - 1.9115
     - 0.000
   * - model_gain
     - V/V
     - 19.957
     - 19.957
     - 19.94 (ff_hot)
     - 19.94 (ff_hot)
     - 0.54036
     - 0.000
   * - logic_bench
     - -
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - 0
     - 0.000
   * - logic_reset
     - -
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - 0
     - 0.000
   * - route_violations
     - -
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - 0
     - 0.000
   * - setup_slack
     - ns
     - 9.239
     - 9.239
     - 9.239 (tt)
     - 9.239 (tt)
     - 9.239
     - 0.000
   * - hold_slack
     - ns
     - 0.1267
     - 0.1267
     - 0.1267 (tt)
     - 0.1267 (tt)
     - 0.1267
     - 0.000
   * - rewake_ready
     - -
     - 190
     - 190
     - 190 (tt)
     - 190 (tt)
     - 0
     - 0.000
   * - rewake_sequence
     - -
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - 0
     - 0.000

Four rows moved by more than a tenth of their margin, and in each the new
figure is the better one. The settling error fell from 0.251 % to 0.027 %,
since the old figure held the solver's error with the logic's transistors, and
the same deck at tight tolerances read 0.032 %. The stimulus servo's margin
fell from 83.4 to 55.4 degrees and the biquad's from 70.3 to 68.8 degrees at
ff_hot, since bench stability now refers each margin to the nearest multiple
of 180 degrees and loads AMP with its wire, as the design review's rows A1 and
A6 say. The worst trimmed offset rose from 76.7 to 81.5 uV at tt sample 12,
since bench trim now solves with Sparse 1.3, whose readings agree with runs at
reltol 1e-5 where KLU's did not. The rows of the logic, the flow and rewake
have a margin of zero and did not move.
