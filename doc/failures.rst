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
benches skip the direct attempt with ``noopiter``. The cause in the servo loops
is not found yet.

The DAC benches first held the whole logic block for its decoders, and its
flops made each operating point take about a second. The generator now also
writes the decoders' own gates as the subcircuit durtrim_decoders, which the
DAC, trim and stability benches hold.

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
