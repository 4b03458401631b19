Design failures
===============

Each note gives the symptom, its cause, the fix and the run that showed it.
Figures before a fix come from short decks of the block alone on the schematic,
which were not kept. Figures after a fix come from the schematic benches of the
sign-off run of commit 8eac043 unless the note names another run.

Op-amp headroom and gain
------------------------

The first op-amp used pfet_01v8 current sources, whose diode sat 1.2 V below
VDD at ss, 1.62 V and -40 C. That left the bias block's NMOS cascodes about
0.4 V and the loop gain near 75 dB. The bias diode, tail and second-stage
source are now pfet_01v8_lvt of W/L 20 with L = 3 um, and the input pair has
L = 2 um. Bench stability shows 77.6 to 79.4 dB of open-loop gain for the
amplifier op-amp over the corners, and at ss_cold every tail has 82 mV or more
of VSD above its saturation voltage.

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

With CLK edges of 5 ns, ngspice stepped across the sequencer's buffered clock
edge in about 1 ns and its flops took their neighbours' new values, so READY
rose cycles early or never. With 0.1 ns edges a first wake happened to count
right, but with EN dropped from 301.2 to 321.2 us READY rose 0.929 ms after the
second rise at tt instead of 0.949 ms. A run of the sequencer alone at tt
showed that repeating PULSE and PWL sources lost the breakpoint at the end of
some rising edges, so that one step of 2.8 to 3.2 ns switched the clock buffer,
the masters and the slaves at once. The clock is now one PWL source from
benches/clock.tcl that lists every edge, and the sequencer alone then counted
right at tt, ss_cold and ff_hot in both wakes. The 0.1 ns edges stay, since
with 5 ns edges the counter still raced. Bench rewake keeps the dropped wake-up
as a sign-off row at every corner.

Slow clock generator in transient runs
--------------------------------------

The first clock generator made its non-overlap and early phases with chains of
four long-channel inverters, and each clock edge cost ngspice about 500 time
points. The non-overlap now comes from the cross-coupled latch, and one
long-channel inverter in each chain sets 0.3 ns of non-overlap and puts the
early phases 0.9 ns ahead of the late ones in a deck of the clock generator
alone at tt. That halved the run time of
a whole-channel transient.

Operating points only by gmin stepping
--------------------------------------

The op-amp's minimum-length power-down pull-up on the bias gate stopped Newton
converging, so every operating point with an op-amp fell back to gmin stepping.
With a pull-up of L = 0.5 um and a clamp of L = 1 um, an op-amp follower alone
converges in 7 iterations. The stimulus and trim servos still need gmin
stepping, so the DAC benches skip the direct attempt with ``noopiter``. In the
stimulus servo the cause lies in the mirror, since one mirror unit alone fails
plain Newton at ss_cold in mismatch sample 8. Source stepping failed in one
sign-off run at 39 codes of that sample, and the transient operating point that
ngspice fell back to gave a DNL of 243 LSB, so the linearity measure refuses a
log in which ngspice started one. The DAC, trim and stability benches hold the
decoders alone, as the module durtrim_decoders, since the whole logic block's
flops made each operating point take about a second.

Stimulus servo near oscillation at code 32
------------------------------------------

A first servo (ntail 1, nout 3, wc 60, lz 30) had 3.5 degrees of margin at code
32. The loop gain peaks where a single thermometer leg conducts, since Z_IOUT
is then 2R and the mirror is in weak inversion, and there the IOUT pole and the
30 pF gate pole both sit near 1 to 2 MHz. The op-amp now has a 1.25 uA tail, a
17.5 uA output stage and a 12.8 pF Miller capacitor with 10 kohm, which puts
the zero on the output pole.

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
that stage then pulled against the mirror's pull-up, and the power-down current
read 92 uA. The clamp pulls the first-stage output to VSS while EN is low, and
the power-down current is 0.055 uA at tt.

Vias shrunk off the layout grid
-------------------------------

The first ladder core script placed via1 at head centres such as 83.4175 um,
between points of Magic's 5 nm grid. Magic snapped each box inward and its via
generator refused the result as under 0.26 um, so the drops from the heads had
no vias. The script now snaps every via centre and every drawn edge to the grid
before it paints.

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

After trim, the reading followed the supply by about 6.6 mV/V at AMP, 330 uV/V
at the bridge, against the architecture's budget of 40 uV across 1.62 to 1.98 V
for the CDS residual. A deck of the amplifier alone on the schematic at
reltol 1e-5, which was not kept, moved each group of devices from 1.62 to
1.98 V on a supply of its own. The table gives the change of AMP - VREFD in
phase 2 and that change referred to the bridge, at tt unless the row says
otherwise.

=======================================  ========  ========  ========  ========
Source                                   Before,   Before,   After,    After,
                                         AMP (uV)  bridge    AMP (uV)  bridge
                                                   (uV)                (uV)
=======================================  ========  ========  ========  ========
autozero NMOS and its gate drive         +2625     +131.3    +469      +23.4
autozero PMOS, its gate drive and well   -223      -11.1     -526      -26.3
plate switches, their phases and wells   -23       -1.1      -18       -0.9
op-amp supply                            +7        +0.3      -5        -0.2
bias block supply                        0         0         0         0
all together                             +2387     +119.3    -82       -4.1
all together, ss_cold                    +2050     +102.5    -97       -4.9
all together, ff_hot                     +2857     +142.8    -39       -2.0
=======================================  ========  ========  ========  ========

The autozero NMOS's gate falls from VDD, so the half channel that it leaves on
the 100 fF Cf grows with VDD, and the PMOS half cannot cancel it. A dummy of
half the width, driven by the opposite phase, now sits beside each half of the
2 um switch. The two autozero rows of the after columns exceed what the halves
leave together, since moving one half's drive alone also moves its clock edges.
The offset at AMP without mismatch fell from 5.34 to 0.23 mV at tt, from 4.35
to 0.11 mV at ss_cold and from 6.03 to 0.74 mV at ff_hot.

Bench trim on the schematic gave the figures below, in uV at the bridge. Before
the fix, the run at tt is from commit 9bb9042 and the others are from the
sign-off run of commit 8eac043. After the fix, the runs are of the circuit with
the op-amp of the gain note below.

==========================  ========  =====
Run                         Before    After
==========================  ========  =====
tt, without mismatch        127.5     58.7
ss_cold, without mismatch   178.2     67.9
ff_hot, without mismatch    not run   27.3
tt, worst of 20 seeds       163.3     215.5
==========================  ========  =====

The worst seed after the fix, sample 15 at -40 C and 1.98 V, is the error of
the next note, and the figures before the fix were read at the same tolerance.
At reltol 1e-5 the 100 readings of the 20 seeds stay within 60.7 uV.

Trim readings at the default tolerance
--------------------------------------

With the dummies in place, bench trim on the schematic read -156 uV in tt
sample 1 at -40 C and 1.98 V, while its other readings stayed within 41 uV. A
deck that repeated the reading read -12 uV at reltol 1e-5. ngspice ends a
Newton iteration once each node moves by less than reltol times its voltage,
0.6 mV on the 0.6 V summing node at the default reltol of 1e-3, and the error
stays on that floating node as charge, which Cs + Cr + Cf multiply by 31 at
AMP. A plain option line of reltol 1e-5 or 1e-4 made an operating point at
-40 C fall back to a transient one, which the bench rejects. The options were
then set from the control block of a deck that took one reading at tt without
mismatch, at TRIM 129 and STIM 227, as the bench does. The table gives the
reading at the bridge in uV, and its last row stands as the reference.

======================================  =======  =======  =======  ============
Options                                 -40 C,   -40 C,   27 C,    Run time at
                                        1.62 V   1.98 V   1.8 V    -40 C (s)
======================================  =======  =======  =======  ============
defaults                                not run  513.9    not run  13
chgtol 1e-18                            18.5     3.2      6.6      17
reltol 1e-4                             not run  85.0     not run  not timed
reltol 1e-4, chgtol 1e-16               13.8     4.9      5.0      19
reltol 1e-4, chgtol 1e-18               14.3     9.7      6.4      27
reltol 1e-5, chgtol 1e-17, 10 ns steps  15.5     12.2     5.9      not timed
======================================  =======  =======  =======  ============

With chgtol alone the bench read the sensitivity at 181.0 uV/K against
170.2 uV/K from the bridge's own formula. The trim circuit now sets reltol 1e-4
and chgtol 1e-16, and with them bench trim at tt read 171.6 uV/K and kept the
trimmed offset within 79.3 uV over 20 seeds. In the clean-clone run of 14fa4c5,
after the bench came to set its codes by altering sources, the worst of the 20
seeds was 86.5 uV, at sample 12.

Amplifier gain short of 20
--------------------------

Bench top read a channel gain of 19.863 at tt and 19.874 at AMP, on the
schematic of commit 8eac043. The op-amp's 79.1 dB against a feedback factor of
1/29 explains 0.33 %, and the rest was settling, which a deck of the amplifier
alone on the schematic, not kept, read in phase 2 for a 15 mV bridge signal.

=================  ======  ======  ======  ======  ======  =======
Time into phase 2  0.3 us  1.0 us  1.5 us  2.0 us  2.4 us  2.49 us
=================  ======  ======  ======  ======  ======  =======
Gain at tt         9.960   17.913  19.293  19.734  19.859  19.874
=================  ======  ======  ======  ======  ======  =======

The phase-2 loop crossed unity at 370 kHz and left about 0.3 % of the step
after the 2.5 us phase, since the Miller capacitor had been raised to 2.5 pF
for the phase-1 margin. A deck of the amplifier's two loops alone, with the
injection of bench stability and the biquad as load, tried the changes below on
the schematic at tt. The gain is that of the deck above, and the switch is the
autozero switch.

===============================================  =======  ========  =========  ======
Change                                           Phase-1  Phase-2   Open-loop  Gain
                                                 margin   crossing  gain (dB)
                                                 (deg)    (kHz)
===============================================  =======  ========  =========  ======
none                                             74.2     370       79.1       19.874
input pair L 1 um                                72.0     473       74.7       19.893
switch 2 um, Miller 1.57 pF                      58.4     572       79.1       19.940
switch 2 um, Miller 1.57 pF, output stage 84 uA  59.6     567       79.1       19.940
switch 2 um, tail 50 uA                          66.7     507       78.4       19.929
loads L 4 um                                     61.4     369       80.5       19.883
loads L 5 um                                     48.6     367       81.4       19.888
===============================================  =======  ========  =========  ======

The second-stage driver's 180 um2 gate set the second pole, so more current and
longer devices did not help, and a shorter input pair lost open-loop gain. The
amplifier now has an op-amp of its own, cds_opamp, with a cascoded mirror load,
a driver of L = 1.5 um with a quarter of the gate area, 1.46 pF of Miller
capacitance with 8.6 kohm, and a 2 um autozero switch. The margins below are
those of bench stability, and the gain is that of the amplifier deck.

=======  ========  ========  ==========  =========
Corner   Phase-1   Phase-2   Open-loop   Gain,
         margin    crossing  gain (dB)   amplifier
         (deg)     (kHz)                 deck
=======  ========  ========  ==========  =========
tt       74.8      622       82.0        19.958
ss_cold  76.4      624       82.4        19.961
ff_hot   70.8      610       79.6        19.947
=======  ========  ========  ==========  =========

Bench top on the schematic, which had read 19.863 to 19.889 over the three
corners, now gives the figures below, and bench current gives an active current
of 311.5 uA at tt against 306.4 uA before.

=======  =======  =======  ============
Corner   Channel  Gain at  Settling
         gain     AMP      error at
                           1 ms (%)
=======  =======  =======  ============
tt       19.935   19.961   0.148
ss_cold  19.932   19.965   0.155
ff_hot   19.969   19.956   0.259
=======  =======  =======  ============

Output step when the wake-up counter stops
------------------------------------------

The first shortened response bench read a DC gain of 19.988 at tt against
19.935 from bench top, since it took its balanced reading before READY and its
swing after. A balanced deck of the whole channel at tt showed OUT step by
about 0.4 mV through the biquad after READY rose at 0.96 ms, when the
sequencer's counter stops, while AMP moved by only 5 uV. The benches then read
on one side of READY, and in the clean-clone run of 14fa4c5 bench response read
a DC gain of 19.956 and bench top a gain of 19.959 at tt.

Bench top at tt with the logic as its gate netlist in Icarus, through ngspice's
d_cosim, read a settling error of 0.027 % against 0.251 % with the logic's
transistors. A balanced deck of bench top's netlists at tt then ran to 1.4 ms.
The table gives OUT - VREFD at the end of phase 2 in mV, before READY at 0.9 ms
and after it at 1.0 and 1.4 ms, with each run's analysis time, which compares
only roughly since the machine was shared.

=======================  ===========================  ======  ======  ======  ========
Logic                    Options                      0.9 ms  1.0 ms  1.4 ms  Time (s)
=======================  ===========================  ======  ======  ======  ========
transistors              defaults, 50 ns step limit   -3.514  -3.544  -2.772  948
transistors              defaults, 500 ns step limit  -4.130  -4.157  -3.334  967
transistors              reltol 1e-4, chgtol 1e-16    -3.307  -3.305  -3.304  5971
gate netlist in d_cosim  defaults, 50 ns step limit   -3.288  -3.292  -3.286  417
gate netlist in d_cosim  reltol 1e-4, chgtol 1e-16    -3.304  -3.304  -3.303  3223
=======================  ===========================  ======  ======  ======  ========

The step is an error of the simulation. At reltol 1e-4 and chgtol 1e-16 the
deck with the logic's transistors showed no step at READY and agreed with the
gate netlist under d_cosim at the same tolerances within 3 uV. The switching of
the logic's transistors changes the solver's steps at every clock edge, and at
the default reltol each step leaves charge on the biquad's floating summing
nodes, as on the amplifier's in the note on trim readings at the default
tolerance.

The gate netlist under d_cosim came within 13 uV of the tight runs at the
default options because any XSPICE instance, the d_cosim block or an ADC bridge
alike, makes ngspice set trtol to 1 for the whole analysis, as its log states.
The deck with the logic under d_cosim therefore ran at a tighter
truncation-error tolerance than the deck with the logic's transistors at the
default trtol of 7, and the same setting accounts for the extra time steps that
an idle ADC bridge cost in the last note. ``set xtrtol=7`` in the control block
lifts it. In runs of commit 001afb7 at tt, bench top then needed 59 % of the
time and 29 % fewer time points, while its balanced output shifted by 0.8 mV,
its gain by 0.005 and its settling error from 0.027 % to 0.025 %. Bench
response needed 60 % of the time, and its drop at 2 kHz shifted by 0.014 dB.

The tight options cost six to eight times the run time, so benches top and
response run the logic under d_cosim without them. Bench top keeps the trtol of
1 that it brings, and bench response lifts it, as the note on the truncation
tolerance of the whole-channel benches says. Bench current keeps the logic's
transistors for its supply currents, and bench rewake holds only the
sequencer's transistors.

Model bench chain at 40 Newton iterations a step
------------------------------------------------

The first deck of the amplifier and filter for the model bench tied the bias
block's unused stimulus, trim and cascode outputs to VDD through 0 V sources,
and a 3 us run at ss_cold took 11,239 iterations for 308 accepted steps. With
those branches left open, as the macro leaves them once the DACs are removed,
30 us ran in 3.2 s at 3.5 iterations a step. The cause inside the tied branches
was not looked for. The same bench first averaged AMP over the last 50 ns of
phase 2, where ngspice's steps are longer, so the measure found no point and
failed. It now takes the value at the end of phase 2.

CI beyond its time limit
------------------------

The CI run of 137465d did not end within its two hours, and a clean-clone run
of it here was still in the channel configuration after 90 minutes, where the
run of 14fa4c5 with the same transistor benches had taken 39 minutes. The
benches had not become slower, but the machine had, and eight copies of one dac
deck at once took 225 to 267 s each against 130 s for one alone. The spec runs
added up to more than 1,000 core-minutes, led by dac at 291. Bench dac took a
cold operating point of about 900 gmin-stepping iterations at each code, and it
came to count the codes up in one transient. At tt it then read DNL 0.026704
and INL 0.076708 LSB against 0.026654 and 0.076708 from the operating points,
and took 69 s against 152 s. The clean-clone run of e4b1fb9 then passed in
6916 s, with its spec runs at about 810 core-minutes and bench dac at 112
against 291, still above the aim of 40 minutes.

CI beyond its time limit again
------------------------------

The CI run of 98897d4 did not end within its 7200 s, while the clean-clone run
of e4b1fb9 here had ended in 6916 s, with the three runs of top at 3045 to
3203 s each, those of response at 3337 to 3409 s, and the 23 runs of trim at
about 245 core-minutes. The trim procedure now takes both readings of the
sensitivity at TRIM 128 and searches once at the chosen STIM, 17 readings a run
in place of 24, and at tt without mismatch its trimmed offset read 16.9 uV
against 18.5 uV. Bench response now runs the logic under d_cosim and reads
after READY, and at tt it read a drop of 3.2336 dB against 3.2254 dB in
29 minutes against about 46 with the logic's transistors. Under d_cosim the
cell models' unit delay of 0.3 plays at about a tenth of its value, which
matters only in the wake-up, long before bench response reads.

A clean-clone run of 5def763 here passed in 6327 s, with the channel
configuration's spec runs at 5688 s and its faults at 626 s. The spec runs
added up to about 737 core-minutes against 810, with trim at 192 against 246
and response at 120 against 169, while bench top, whose deck did not change,
took 164 core-minutes against 157. They ended within 3 % of their core time
divided by eight cores, so only a smaller total can bring the run towards the
aim of 40 minutes.

Sign-off work cut
-----------------

A clean clone of d7866ea on this 8-core machine ran ``signoff run
signoff/durtrim.toml`` with SIGNOFF PASS. Its spec runs took 2474 s and added
up to 321 core-minutes, against about 283 on the machine of that commit's own
CI run, and its faults took 338 s. The table gives each bench's share, from the
times of its run folders.

==============================================  ====  ============  =================
Bench                                           Runs  Core-minutes  Longest run (min)
==============================================  ====  ============  =================
top                                             3     97.5          32.7 (ff_hot)
trim                                            23    70.9          5.0
response                                        3     52.3          17.7
dac                                             63    44.0          0.9
vref                                            60    30.9          0.6
rewake, model, stability, current, flow, logic  12    25.4          2.7
==============================================  ====  ============  =================

Each change was timed against the old deck run beside it, since single runs on
the shared machine moved by a fifth with its load. Benches dac and vref now
step every code in one backward-Euler transient from the operating point at
code 0, with the truncation error left unchecked (maxord 1, trtol 1000). Each
fails if a code's reading still moves by 20 nA in bench dac, or 3 uV in bench
vref, in the last microsecond of its slot. A run at tt took 7.5 s against
37.6 s in bench dac and 7.0 s against 34.2 s in bench vref. Over all 63 runs of
bench dac no code's current moved by more than 1 nA, and over all 60 runs of
bench vref min_step_uv moved by at most 0.0007 uV.

Bench top runs the logic under d_cosim, for the reason in the note on the
output step when the wake-up counter stops. At tt it took 894 s of one core
against 1940 s with the logic's transistors in the clean-clone run of d7866ea,
and read a settling error of 0.027 % and a gain of 19.971 against 0.032 % and
19.967 at reltol 1e-4 and chgtol 1e-16. Bench response swings from 0.4 to
1.55 ms instead of 2.35 ms and takes its balanced reading from 0.355 to 0.4 ms,
before READY, where the amplifier's offset still moves by about 0.1 mV,
0.003 dB of the drop. At tt it read 3.2344 dB against 3.2342 dB from the long
deck, in 617 s against 940 s. The changes below were tried at tt and dropped.

=============================================  ============================  =============================================================================
Change                                         Bench                         Effect
=============================================  ============================  =============================================================================
step limit 500 ns                              top with d_cosim              gain 19.935 against 19.971, AMP's gain 20.375 against 19.966
step limit 500 ns                              model, the transistor chain   13 % faster, channel gain 19.974 against 19.943
step limit 200 ns                              top with d_cosim              8 % faster, gain 19.993 against 19.971, over a tenth of the gain row's margin
step limit 200 ns                              response                      drop 3.2386 dB against 3.2342 dB, 12 % faster
clock edges of 5 ns                            the first 200 us of response  as many time steps, no faster
``option bypass=1``                            the first 200 us of response  no faster
no unit delay in the logic's cell models       the first 200 us of response  as many time steps
the logic's clock held low once READY is high  response                      as many time steps, 160,026 against 160,028
reltol 1e-4 and chgtol 1e-16                   the first 200 us of response  five times the time steps and four times the run time
=============================================  ============================  =============================================================================

The first 200 us of bench response took 7347 time steps with ideal sources in
place of the logic's outputs and 11,022 with one idle ADC bridge on VDD.

Bench trim now solves with Sparse 1.3 at trtol 28 in place of KLU. KLU's
readings scattered by up to 29 uV at the bridge from runs at reltol 1e-5, where
Sparse agreed within 0.7 uV. At ff_hot the old worst of 22.5 uV was KLU's
error, where the reference gave 7.0 uV. The other benches still solve with KLU
and were not checked for this error.

A clean clone of 3b22566 then passed ``.ci/run`` with an empty HOME and both
configurations at SIGNOFF PASS in 1864 s on the same 8 cores, while one other
simulation shared the machine for part of the run. Its spec runs added up to
201.5 core-minutes against 321.0, 63 %, so the aim of a third is not met, and
its longest run, top at ss_cold, took 21.6 minutes against 32.7. The README
gives the table by bench. The table below gives every figure of the channel
configuration from the clean-clone runs of d7866ea and 3b22566. The tt columns
hold the tt run, or the worst of the 20 tt seeds for a row with samples. The
last column is the larger move of the two, at tt and at the worst corner, over
the margin of the worst figure before.

======================  ====  ========  ========  ==========================  ==========================  ========  =======
Row                     Unit  tt        tt        Worst before                Worst after                 Margin    Largest
                              before,   after,                                                            before    move /
                              worst     worst                                                                       margin
                              seed      seed
======================  ====  ========  ========  ==========================  ==========================  ========  =======
dnl                     LSB   0.30319   0.30319   0.32573 (ss_cold sample 5)  0.32573 (ss_cold sample 5)  0.67427   0.000
inl                     LSB   0.4086    0.40855   0.42245 (ss_cold sample 5)  0.42245 (ss_cold sample 5)  0.57755   0.000
dnl_half                LSB   0.30319   0.30319   0.32573 (ss_cold sample 5)  0.32573 (ss_cold sample 5)  0.17427   0.000
fullscale               uA    510.21    510.21    559.51 (ff_hot)             559.51 (ff_hot)             no limit  \-
settle                  \%    0.25104   0.027277  0.25104 (tt)                0.027277 (tt)               0.74896   0.299
gain_typical            V/V   19.96     19.971    19.96 (tt)                  19.971 (tt)                 0.15966   0.069
gain                    V/V   19.96     19.971    19.955 (ff_hot)             19.957 (ff_hot)             0.55477   0.020
response                dB    3.2336    3.2344    3.2336 (tt)                 3.2344 (tt)                 0.26644   0.003
offset_trimmed          uV    76.672    81.468    76.672 (tt sample 12)       81.468 (tt sample 12)       173.33    0.028
offset_trimmed_corners  uV    16.891    14.936    22.487 (ff_hot)             21.43 (ff_hot)              227.51    0.009
offset_trimmed_fine     uV    76.672    81.468    76.672 (tt sample 12)       81.468 (tt sample 12)       23.328    0.206
offset_untrimmed        uV    -951.01   -970.9    -951.01 (tt sample 3)       -970.9 (tt sample 3)        no limit  \-
trim_span               mV    12.354    12.355    12.336 (ff_hot)             12.335 (ff_hot)             2.3358    0.001
trim_monotonic          uV    307.48    307.48    307.48 (tt sample 16)       307.48 (tt sample 16)       307.48    0.000
active_current          uA    311.49    311.49    311.49 (tt)                 311.49 (tt)                 188.51    0.000
powerdown_current       uA    0.054933  0.054933  0.054933 (tt)               0.054933 (tt)               0.94507   0.000
pm_stimulus             deg   89.419    59.55     83.379 (ff_hot)             55.358 (ff_hot)             38.379    0.778
pm_trim                 deg   82.639    82.519    79.069 (ff_hot)             78.983 (ff_hot)             19.069    0.006
pm_amplifier            deg   74.763    73.942    70.761 (ff_hot)             70.026 (ff_hot)             10.761    0.076
pm_filter               deg   77.418    75.718    70.344 (ff_hot)             68.831 (ff_hot)             10.344    0.164
model_agreement         \%    0.0711    0.0711    0.0885 (ss_cold)            0.0885 (ss_cold)            1.9115    0.000
model_gain              V/V   19.957    19.957    19.94 (ff_hot)              19.94 (ff_hot)              0.54036   0.000
logic_bench             \-    0         0         0 (tt)                      0 (tt)                      0         0.000
logic_reset             \-    0         0         0 (tt)                      0 (tt)                      0         0.000
route_violations        \-    0         0         0 (tt)                      0 (tt)                      0         0.000
setup_slack             ns    9.239     9.239     9.239 (tt)                  9.239 (tt)                  9.239     0.000
hold_slack              ns    0.1267    0.1267    0.1267 (tt)                 0.1267 (tt)                 0.1267    0.000
rewake_ready            \-    190       190       190 (tt)                    190 (tt)                    0         0.000
rewake_sequence         \-    0         0         0 (tt)                      0 (tt)                      0         0.000
======================  ====  ========  ========  ==========================  ==========================  ========  =======

Four rows moved by more than a tenth of their margin, and in each the new
figure is the better one. The settling error fell because the old figure held
the solver's error with the logic's transistors. The stimulus servo's and the
biquad's margins fell because bench stability now refers each margin to the
nearest multiple of 180 degrees and loads AMP with its wire, as the design
review's rows A1 and A6 say. The worst trimmed offset rose because bench trim
now solves with Sparse 1.3, whose readings agree with runs at reltol 1e-5 where
KLU's did not.

Output op-amp's margin with OUT loaded
--------------------------------------

Bench stability left OUT unloaded, while in the channel OUT carries durtrim's
100 fF of wire and the 1 pF of the next stage. With that load on OUT the
biquad's second op-amp, which drives OUT, read 56.1 degrees in phase 1 at
ff_hot against the limit of 60, while the row read 68.8 degrees unloaded. The
load lowers the op-amp's output pole towards its crossing. Bench stability now
carries the wire and the next stage on OUT, and the second op-amp's Miller
capacitor grew from 1.2 to 1.6 pF (wc 28). A trial at ff_hot with a stronger
output stage (nout 6) gave 64 degrees for 10 uA more, so only the capacitor
changed. The table gives the margins in degrees from bench stability with the
load, run alone with ``signoff sim`` on the schematic at commits 6425c3f
(before) and 8017c76 (after).

===============  ===========  ===========  ===========  ===========  ===========  ===========
Op-amp, phase    tt before    tt after     ss_cold      ss_cold      ff_hot       ff_hot
                                           before       after        before       after
===============  ===========  ===========  ===========  ===========  ===========  ===========
first, phase 1   75.73        75.74        82.30        82.31        68.85        68.86
first, phase 2   78.55        78.55        85.44        85.44        71.18        71.18
second, phase 1  64.07        72.48        71.37        79.38        56.14        65.14
second, phase 2  65.67        73.71        72.90        80.34        58.01        66.72
===============  ===========  ===========  ===========  ===========  ===========  ===========

The capacitor draws no current. Bench current at tt read an active current of
306.6 uA at 8017c76 against 306.5 uA at e3f6b32, and the difference belongs to
the clock generator's change in the next note. Bench top at tt at 8017c76,
after both changes, read a settling error of 0.0257 % and a gain of 19.961,
against 0.0273 % and 19.971 in the clean-clone run of 3b22566.

Phases closer than the switches allow
-------------------------------------

The note on the slow clock generator gave 0.3 ns of non-overlap from a deck of
the generator alone at tt, while a deck of the review on the real switches read
100 ps at ff_hot between the 10 % points of the lines. Bench phases now times both phase pairs on the switches that
they drive in the channel, from the later of the ending phase's NMOS line
falling through 10 % and its PMOS line rising through 90 %, to the earlier of
the starting early phase's lines crossing the same levels. Its row nonoverlap
asks for at least 100 ps at every corner.

The latch started each phase from the other phase's NMOS line, while that
phase's PMOS line, the last of its four lines, was still rising. Each line
also runs about 200 um along the switches, about 20 fF of wire that no deck
held. With that wire on every phase and reset line the gap fell to 36 ps at
ss_cold. Each side of the latch now waits, through a small inverter, for the
other side's PMOS line, and the early phase's first inverter is 1.5 um long
rather than 1 um, which left 154 ps at ff_hot. The table gives the smallest gap
of either pair in ps from bench phases, run alone with ``signoff sim`` on the
schematic.

===================================================  ==========  =====  =======  ======
Circuit                                              Commit      tt     ss_cold  ff_hot
===================================================  ==========  =====  =======  ======
latch on the NMOS line, no wire on the lines         d740803     179.4  234.6    145.2
the same with 20 fF of wire on every line            ed64bc6     42.0   35.7     45.1
latch on the PMOS line, first inverter 1.5 um long   cd5c94b     296.5  397.3    259.8
===================================================  ==========  =====  =======  ======

After the change the amplifier pair's gap from phase 1 to phase 2 sets the
figure at every corner. Bench current at tt read
306.6 uA active and 0.0599 uA in power-down after the change, against 306.5 uA
and 0.0549 uA before it, from the two new inverters and the wire.

IREF counted twice in the active current
----------------------------------------

Bench current added IREF's 5 uA to the supply's branch current, but the
bench's reference source hangs on VDD, so the supply's branch already holds
it. The active current read 311.49 uA at tt where the macro drew 306.49 uA.
The bench now counts the supply's branch alone, and ``tests/current.test``
fails the old deck.

Truncation tolerance of the whole-channel benches
-------------------------------------------------

As the note on the output step says, the logic under d_cosim sets trtol to 1
for the whole analysis. ``set xtrtol=7`` lifts it. The table gives the figures
of benches top and response at tt, where the settling and response rows are
worst, and at ss_cold, each bench's slowest corner. The gain row's worst
corner, ff_hot, was not run at xtrtol 7. Each was run alone with ``signoff
sim`` on the schematic of commit e3f6b32 while the machine was shared, so the
times compare only roughly. Out is OUT - VREFD at
balance in mV, and the filter's offset is OUT - AMP at balance referred to the
bridge.

==========================  ============  ======  ==================  ===================  ==================  ==========
Bench and run               Settling (%)  Gain    Drop at 2 kHz (dB)  Out at balance (mV)  Filter offset (uV)  Time (min)
==========================  ============  ======  ==================  ===================  ==================  ==========
top tt, trtol 1             0.027277      19.971  \-                  -3.2956              -76.4               10.5
top tt, xtrtol 7            0.024462      19.966  \-                  -2.4752              -37.7               5.5
top ss_cold, trtol 1        0.027004      19.971  \-                  -2.2543              -34.1               16.3
top ss_cold, xtrtol 7       0.025804      19.965  \-                  -2.3357              -38.3               9.1
response tt, trtol 1        \-            19.957  3.2344              -3.3352              \-                  7.3
response tt, xtrtol 7       \-            19.953  3.2203              -2.5276              \-                  4.0
response ss_cold, trtol 1   \-            19.953  3.2184              -2.2770              \-                  11.1
response ss_cold, xtrtol 7  \-            19.946  3.2136              -2.3540              \-                  6.0
==========================  ============  ======  ==================  ===================  ==================  ==========

Every row's figure moved by less than a tenth of its margin. The largest move
was the drop at 2 kHz at tt, 0.014 dB against a margin of 0.266 dB. Bench
response now runs at xtrtol 7. At tt in bench top, though, the balanced output
moved by 0.8 mV and the filter's offset by half its value, while at trtol 1
a balanced deck came within 13 uV of the runs at reltol 1e-4, so bench top
keeps the trtol of 1 for the figures that the datasheet quotes at balance.

Power-down operating point after the latch change
-------------------------------------------------

After the clock generator's latch came to wait for the PMOS lines, the model
bench's power-down deck at tt failed dynamic and true gmin stepping and source
stepping, fell back to a transient operating point and did not end within
20 minutes in the clean-clone run of 98817a6. The same deck with the earlier
clock generator converged at once and read 0.015 uA. At ss_cold the operating
point converged but read 2.13 uA, a state that a transient from power-up does
not reach. The deck now ramps the supplies with EN low, runs 40 us of
transient from zero and averages the currents over the last 10 us. With the
netlists of 98817a6 that deck read 0.0177 uA at tt, 0.0012 uA at ss_cold and
12.4 uA at ff_hot, in about 20 s of one core each. The specification's
power-down row is taken at tt by bench current, and the 12.4 uA at ff, 1.98 V
and 125 C is leakage that no row limits.
