Design review
=============

The architecture was reviewed before design work by reviewers who had no part
in it. Each finding below was worked out by hand on a concrete case, and the
plan was changed before the first circuit. Two more cases came from a second
reading of the plan and the specification. The last column names the run or
test that now covers each finding and what it showed. The figures come from the
schematic netlists, in the sign-off run of ``.ci/run`` on a clean clone of
commit 8eac043, before the circuit changes of the findings further down. Those
findings name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 1
     - The trim op-amp sources the ladder's output current through Rf, up to
       35 uA at ff, 1.98 V and 125 C. A class-A output stage biased inside a
       20 uA budget runs out near code 115, so VTRIM folds back below VREFD
       and the trim range, its monotonicity and the offset search all fail.
     - serious
     - The trim op-amp's output stage is biased at 50 uA (nout = 10), from a
       60 uA budget.
     - Bench vref at 256 codes at every corner prints min_step_uv, the largest
       V(IOUT) - V(DUMP) and the smallest output-stage current. Bench
       stability prints pm_trim_deg at codes 0 and 255. Over 20 seeds at each corner the smallest step was 319 uV, V(IOUT) - V(DUMP) stayed within 4.7 mV, the output stage's source carried 48 uA or more, and pm_trim was 80 degrees or more.
   * - 2
     - A pfet_01v8 input pair needs VSG = 1.19 V at 2.5 uA at ss, 1.62 V and
       -40 C, so its input range ends near 0.3 V, below VREFD. Every op-amp
       would lose its tail current at ss_cold.
     - serious
     - Input pairs, tails and second-stage sources are pfet_01v8_lvt. The
       trim and stimulus op-amps have pairs large enough for the lvt device's
       larger threshold mismatch.
     - Bench stability at ss_cold prints each op-amp's tail VSD less its
       saturation voltage and the amplifier's open-loop gain. At ss_cold the smallest tail margin was 82 mV, in the amplifier op-amp, and the amplifier's open-loop gain was 79.4 dB against 79.3 dB at tt.
   * - 3
     - A 350 ohm completion leg 2.85 um wide is one third head resistance,
       which has no temperature coefficient and 3.7 % mismatch. The untrimmed
       bridge offset is then 0.87 mV (sigma) at STIM = 255, and its drift to
       125 C pushes the trimmed offset past 250 uV.
     - serious
     - Each leg is 16 pieces 5.73 um wide in a 4 x 4 series-parallel array.
       Rf and Rd are ladder pieces. The trim bench runs at STIM = 255.
     - Bench trim over 20 seeds prints V(SIG) - V(MID) at 27 C and 125 C
       beside the trimmed offset. Over the 20 seeds V(SIG) - V(MID) was 78 uV rms at 27 C and moved by at most 12.5 uV at 125 C, and the trimmed offset stayed within 163 uV.
   * - 4
     - The 1:16 mirror's ratio error changes from weak to strong inversion,
       so its INL peaks near code 100. With 50 um2 units half of all 20-seed
       runs hold a seed beyond 1 LSB.
     - serious
     - Mirror units of 200 um2 with L = 2 um, the servo compensated for the
       30 pF gate.
     - Bench dac over 20 seeds at every corner prints INL at POSST. The worst INL over the 60 runs was 0.65 LSB, at ss_cold, and the worst DNL 0.28 LSB.
   * - 5
     - An IREF pin that the macro opens in power-down leaves the reference
       source nowhere to go. The pin rises until it clamps, and the
       power-down current reads wrong.
     - serious
     - IREF is shorted to VSS inside while the bias is off, and the chip
       disables the reference source with EN.
     - Bench current prints V(IREF) and the currents of VDD, VREFD and IREF
       in power-down, and the bias nodes' error 40 us after EN. In power-down V(IREF) was 3 nV and the current 0.055 uA, and 40 us after EN the bias nodes had reached their final values.
   * - 6
     - Choosing STIM after the offset search changes the bridge's own offset,
       which scales with the excitation, by up to 120 uV (sigma).
     - serious
     - The procedure picks STIM first, from the difference of a balanced
       reading and a known step at TRIM 128, in which the offset cancels,
       and searches for the offset code only at the chosen STIM.
     - The trim procedure's tests (tests/trim.test) include a plant whose
       offset scales with STIM, where the final code, 113, differs from the
       code nearest zero at STIM 255, 103, and is right for the chosen STIM.
       The test passes.
   * - 7
     - The plan's benches cost about 342 core-minutes, 43 minutes on 8 cores.
     - minor
     - The DC sweep of VTRIM is a bench of its own (vref), and the amplifier
       readings run only in the trim search, from an operating point.
     - The whole sign-off run, timed on 8 cores, is recorded in the README.
   * - 8
     - DUMP sags at low codes, so the trim span is -11.5 / +12.4 mV, and a
       plain sign search leaves up to one whole step of offset.
     - minor
     - Rf = Rd = 1.70 kohm. The search keeps the nearer of the two codes
       around the sign change.
     - Bench trim prints span_mv at every corner. The procedure's tests with
       a known plant check the nearer code on both sides.
   * - 9
     - The stimulus servo's loop gain carries gm Z_IOUT, which is largest near
       codes 32 to 96, not at codes 1 or 255, while the IOUT pole falls to
       near the crossing. A margin taken at codes 1 and 255 passes while the
       excitation rings.
     - serious
     - The servo is compensated for its worst code, and its margin is taken
       at codes 1, 31, 32 and every thermometer boundary to 255.
     - Bench stability at every corner prints the margin at codes 1, 31, 32,
       64, 96, 128, 160, 192, 224 and 255, and pm_stimulus_deg as the lowest.
       The lowest margin was at code 32 at every corner: 59.6 degrees at
       tt, 59.2 at ss_cold and 55.4 at ff_hot, against 85 to 86 at code 1
       and 72 to 84 at code 255, from bench stability run alone with
       ``signoff sim`` on the schematic. The servo's phase at 10 Hz is
       already 25 to 30 degrees past its DC value, from the op-amp's
       dominant pole, so the margins of 83 to 89 degrees read before A1
       below were about 30 degrees high.
   * - 10
     - READY stays high after a change of TRIM or STIM, so a tester that waits
       on READY reads a stale output, and the search drifts to a wrong code.
     - serious
     - READY covers the wake-up only. The trim procedure cycles EN after
       every change of TRIM, STIM or the bridge and reads once READY is high
       again.
     - The trim procedure's tests run against a plant that keeps its old
       reading until it is woken, and end at the right code. The test passes.

Findings from the first circuit
-------------------------------

A reading of the first circuit's netlists, benches and run logs found four
more faults, each shown by a run before it was mended. The figures in the last
column come from the sign-off run of ``.ci/run`` on a clean clone of commit
14fa4c5, on the schematic netlists with the ladder core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 11
     - The trimmed reading followed the supply by about 390 uV/V at the
       bridge, so the offset used 178 uV of its 250 uV at ss_cold without
       mismatch. The autozero switch's NMOS gate falls from VDD, and the half
       channel that it leaves on the 100 fF Cf grows with VDD.
     - serious
     - A half-width dummy beside each half of the autozero switch, driven by
       the opposite phase, takes that charge back. A deck that moved each
       group of devices to its own supply showed the cause, and the residual
       across 1.62 to 1.98 V fell from 119 to 4 uV at the bridge.
     - Bench trim reads the trimmed offset at -40 and 125 C by 1.62 and
       1.98 V. Over the 20 seeds at tt the trimmed offset stayed within 86.5 uV,
       and without mismatch it was 13.6 uV at tt, 22.0 uV at ss_cold and
       34.0 uV at ff_hot.
   * - 12
     - Every bridge bench held plain 350 ohm resistors, so no bench stated its
       imbalance as the sensor's temperature, and the trim procedure's known
       step was a bare fraction.
     - minor
     - One bench model of the sensor, 350 ohm at 0 C with 3.85e-3 /K at a
       temperature of its own, beside a matched external leg with a stated
       coefficient of 0 /K, held by every bridge bench. The procedure's known
       step is 10 K.
     - Benches dac, trim, top, response, current and stability hold
       ``benches/sensor.sp``. In the clean-clone run of 5def763 at tt the
       bridge gave 169.8 uV/K at STIM 255, and the channel 2.93 mV/K at OUT
       at the chosen STIM 225.
   * - 13
     - The untrimmed gain read 19.863 at tt, 0.7 % low. The phase-2 loop
       crossed at 370 kHz and left 0.3 % unsettled, the op-amp's 79 dB cost
       0.33 %, and the top bench read its balanced output while the filter
       still held 0.36 mV of the 300 mV step.
     - serious
     - The amplifier has an op-amp of its own with a cascoded load and a
       shorter driver, 82 dB with the phase-2 crossing near 620 kHz. The
       top bench holds the balanced bridge for 1 ms, after which the
       filter's time constant of 112 us leaves about 0.06 mV of its tail.
     - Bench top at every corner. The gain read 19.959 at tt, 19.968 at ss_cold and
       19.962 at ff_hot, within 0.21 % of 20.
   * - 14
     - With EN dropped from 301.2 to 321.2 us and raised again, READY rose
       0.929 ms after the second rise at tt instead of 0.949 ms. ngspice lost
       the end of some edges of the repeating clock source and stepped across
       the flops' switching in one step, so the counter raced. The benches
       passed only because a first wake happened to count right.
     - serious
     - The benches' clock is one PWL source that lists every edge, with
       0.1 ns edges. With 5 ns edges the counter still raced.
     - Bench rewake wakes the sequencer's cell transistors, drops EN at
       301.2 us and wakes them again, at every corner. READY rose at
       clock edge 190, 0.949 ms after the second rise, at every corner,
       with no wrong step of the sequence.

The amplifier's own op-amp
--------------------------

The op-amp that row 13 gave the amplifier, cds_opamp, changed the
architecture, so it had a review of its own by a reviewer who had no part in
it. The reviewer read the netlists, the plan and the recorded runs, and worked
by hand the headroom at the two extreme corners, the start-up of the cascode
bias and of the op-amp from power-down, the power-down current, the stability
in both phases with the real loads, the charge injection of the autozero
switch and its dummies, and the current and gain budgets. The review found no
serious fault and the six minor findings below. Its tightest case was the
mirror loads' VDS at ss_cold. The figures in the last column come from bench
stability, run alone with ``signoff sim`` at each corner on the schematic,
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - A1
     - Bench stability took each margin from the loop's phase at 10 Hz. In
       phase 2 the 1 Gohm hold resistor and the summing node's capacitance
       put a pole near 55 Hz, which has already turned the phase at 10 Hz,
       so the phase-2 margin read about 10 degrees high.
     - minor
     - The bench now refers each margin to the multiple of 180 degrees
       nearest the phase at 10 Hz and prints that phase.
     - Bench stability at tt reads the phase-2 margin at 91.6 degrees with
       the phase at 10 Hz at -9.8 degrees, against 101.4 degrees before.
       Phase 1 still sets pm_amplifier. The same change lowered the stimulus
       servo's margin by about 30 degrees, as row 9 says.
   * - A2
     - At 125 C the summing node's n+ junctions leak about 68 pA out and its
       p+ junctions about 71 pA in. The net is small only because the two
       cancel, and either alone would be 1.75 mV at AMP.
     - minor
     - The leakage budget is taken as a net one. Shared diffusions between
       the switch and its dummy would cut the drawn junctions when the
       amplifier is laid out.
     - Bench trim reads the trimmed offset at 125 C at every corner. The
       bench does not print the summing node's leakage.
   * - A3
     - The op-amp's open-loop gain at ff_hot is 79.6 dB, under the plan's
       80 dB budget, which then costs 0.30 % of gain alone.
     - minor
     - The budget takes the measured figure. The gain rows have room for it.
     - Bench stability at ff_hot prints 79.7 dB in phase 1 and 79.6 dB in
       phase 2. In the clean-clone run of 3b22566 bench top at ff_hot read a
       channel gain of 19.957 and 19.955 at AMP.
   * - A4
     - The autozero switch's comment named ss, 1.62 V and -40 C as its worst
       case, while mobility makes 125 C the likelier one, and no bench had
       run that crossing.
     - minor
     - The comment now gives about 2 kohm at ss and 1.62 V at both
       temperatures, and bench stability was run once at ss, 1.62 V and
       125 C.
     - Bench stability at ss, 1.62 V and 125 C read the phase-1 margin at
       74.5 degrees, against 75.6 at ss_cold, 73.9 at tt and 70.0 at
       ff_hot, so ff_hot stays the worst case.
   * - A5
     - No bench printed the cascode window of the op-amp, the VDS of its
       loads and cascodes less their saturation voltage, which the review
       put at 20 to 40 mV at ss_cold by hand.
     - minor
     - Bench stability prints the window of each load and cascode in both
       phases, and the smallest of each kind.
     - The smallest load window was 69.0 mV at tt, 64.8 mV at ss_cold and
       77.2 mV at ff_hot, and the smallest cascode window 196.5 mV, at
       ff_hot.
   * - A6
     - Bench stability left out the 50 fF of wire that durtrim puts on AMP,
       worth about 1 degree in phase 1.
     - minor
     - Both amplifier copies in bench stability carry the 50 fF on their
       load side.
     - The phase-1 margin read 73.9 degrees at tt and 70.0 at ff_hot,
       against 74.8 and 70.8 before. About 0.4 degrees of each fall come
       from the reference phase of A1 and the rest from the wire.

The loaded output, the trim node and the phases
-----------------------------------------------

A later reading of the biquad, the clock generator, the bias, the bridge and
the amplifier's switches, with short runs on copies of the benches, found the
five faults below. Each was shown by a run before it was mended. The figures
in the last column come from the benches named there, run alone with
``signoff sim`` on the schematic of commit 8017c76, unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 15
     - Bench stability left OUT unloaded, while in the channel OUT carries
       100 fF of wire and the 1 pF of the next stage. With 1.1 pF on OUT the
       biquad's second op-amp read 56.1 degrees in phase 1 at ff_hot, so
       pm_filter, 68.8 degrees unloaded, was missed in the channel.
     - serious
     - Bench stability loads OUT with the wire and the next stage, and the
       second op-amp's Miller capacitor is 1.6 pF rather than 1.2 pF. The
       pin tables rate OUT for 1 pF beside the macro's own wire.
     - Bench stability at every corner in the clean-clone run of e0516ce.
       The second op-amp read 72.5 and 73.7
       degrees in phases 1 and 2 at tt, 79.4 and 80.3 at ss_cold and 65.1
       and 66.7 at ff_hot, where the first op-amp's 68.9 degrees is
       unchanged. pm_filter is 65.1 degrees at ff_hot.
   * - 16
     - Every loop's sweep started at 10 Hz, and bench stability referred each
       margin to the multiple of 180 degrees nearest the phase there. A loop
       whose phase had already turned by more than 90 degrees at 10 Hz would
       be referred to the wrong multiple and read high or low by 180 degrees.
     - serious
     - Every sweep starts at 0.1 Hz, below each loop's dominant pole, and a
       loop whose phase there lies more than 45 degrees from a multiple of
       180 degrees fails its row. The bench prints a loop's figure only when
       every case of it was read.
     - ``tests/stability.test`` reads known loops, with one loop starting 89
       degrees and one 108 degrees from 0 that must fail, and passes. In
       bench stability at ff_hot every loop's phase at 0.1 Hz lay within
       0.31 degrees of 0, and the stimulus servo read 55.4 degrees at code
       32, the same as from 10 Hz since row A1.
   * - 17
     - The datasheet said that the trim procedure searched on the sign of OUT
       minus VREFD, while its bench reads AMP minus VREFD, as the
       specification's offset rows do. The filter's own offset at balance,
       which a reading of OUT adds, was on no record.
     - minor
     - The datasheet names AMP as the node that the procedure reads and says
       what a reading of OUT adds. Bench top prints the filter's offset,
       OUT minus AMP at balance referred to the bridge, as
       filter_offset_uv.
     - Bench top at every corner in the clean-clone run of e0516ce, which
       read -76.3 uV at tt, -31.9 uV at ss_cold and -149.9 uV at ff_hot.
       ``tests/top.test`` checks the reading on a known
       deck.
   * - 18
     - The clock generator's non-overlap on the real switches read 100 ps
       at ff_hot between the 10 % points of the lines, against the 0.3 ns
       that a deck of the generator alone gave at tt. With the 20 fF of
       wire that each phase line carries along the switches, bench phases
       read 36 ps at ss_cold.
     - serious
     - The phase and reset lines carry their estimated wire in the amplifier
       and the biquad. Each side of the latch waits for the other side's
       PMOS line, and the early phase's first inverter is 1.5 um long.
     - Bench phases times both pairs on their switches, and its row
       nonoverlap asks for 100 ps at every corner. In the clean-clone run
       of e0516ce the smallest gap was 296.5 ps at tt, 397.3 ps at ss_cold
       and 259.8 ps at ff_hot.
       ``tests/phases.test`` checks its measures on known, reversed and
       overlapping phases and on a lost edge.
   * - 19
     - Bench current added IREF's 5 uA to the supply's branch current, which
       already holds it, so the active current read 5 uA high.
     - minor
     - The bench counts the supply's branch alone.
     - Bench current at tt read 306.6 uA in the clean-clone run of e0516ce.
       ``tests/current.test`` fails the
       old deck and passes the new one.
