durtrim datasheet
=================

Design
------

durtrim is a duty-cycled channel for a resistive temperature sensor, a hard macro on SKY130 at
1.8 V. An 8-bit current DAC excites a quarter bridge of 350 ohm legs through a 1:16 PMOS mirror. A
correlated-double-sampling switched-capacitor amplifier with a gain of 20 takes the bridge voltage
and subtracts a trim reference from a second DAC. A second-order switched-capacitor Butterworth
filter with a 2 kHz cutoff follows at the 200 kHz clock. A small logic block wakes the channel in
steps after EN rises and raises READY once the reading has settled. Between readings EN is low and
the channel draws well under 1 uA at the typical corner, and more at 125 C from leakage.

The circuits are hand-written SPICE on the kit's devices. The ladder core of both DACs is drawn in
Magic. The logic is SystemVerilog on sky130_fd_sc_hd. A timed real-number SystemVerilog model of the
whole channel serves chip-level simulation.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - EN
     - input
     - high for a reading, low for power-down and an asynchronous reset of the sequencer. EN must be
       low while VDD rises, since the sequencer has no power-on reset.
   * - CLK
     - input
     - 200 kHz clock, phase 1 while high and phase 2 while low
   * - STIM[7:0]
     - input
     - excitation code, 2 uA per LSB
   * - TRIM[7:0]
     - input
     - offset trim code, 128 gives no trim
   * - IREF
     - input
     - 5 uA reference current into the pin. The system switches it off while EN is low, since the pin
       is then shorted to VSS inside and a source left on flows there.
   * - VREFD
     - input
     - 0.60 V reference, the analog ground of the amplifier and filter and the DACs' dump potential.
       It must come from a source of 20 ohm or less, as in every bench, because it carries the DACs'
       dump currents, which change with the codes.
   * - POSST
     - output
     - excitation into the top of the bridge
   * - SIG
     - input
     - midpoint of the external half of the bridge, sensor below and matched leg above
   * - NEGST
     - input
     - bridge return, strapped to VSS inside
   * - OUT
     - output
     - channel output referred to VREFD, valid at the end of phase 2, rated for a load of at most 1 pF
       beside the macro's own 100 fF of wire
   * - READY
     - output
     - high from the 190th rising CLK edge after EN rises until EN falls

Wake-up sequence
----------------

EN passes through a two-flop synchroniser. The steps then follow rising CLK edges counted from EN.

.. list-table::
   :header-rows: 1

   * - Edge
     - Time after EN at 200 kHz
     - Step
   * - 2
     - 5 to 10 us
     - bias, both DACs and the op-amps on
   * - 10
     - 45 to 50 us
     - amplifier phases run
   * - 12
     - 55 to 60 us
     - filter reset released
   * - 190
     - 0.945 to 0.95 ms
     - READY high

The filter starts from its reset state, so the reading settles with the filter's own time constant
of about 112 us. At 1 ms after EN the output is within 0.36 % of its final step at every corner.

Normal operation
----------------

The system raises EN, waits for READY and reads OUT at the end of a phase 2, then drops EN. OUT minus
VREFD is 20 times the bridge voltage SIG minus the internal midpoint, less the trim term. With the
sensor's coefficient of 3.85e-3 /K and STIM 223, the reading moves 2.93 mV per kelvin at OUT at the
typical corner. A balanced bridge, with the sensor at 0 C, reads the trimmed offset.

Special cases
-------------

READY covers the wake-up only. It does not fall when TRIM, STIM or the bridge changes. After any such
change the system drops EN and raises it again, and reads once READY is high. EN dropped at any step
of the wake-up clears every step at once, and the next rise of EN runs the whole sequence again with
READY at the 190th edge. While EN is low the logic's outputs are all low and IREF is shorted to VSS.

Trim procedure
--------------

The production trim is the Tcl procedure in ``trim/trim.tcl``. With the sensor at 0 C, the bridge
balanced, 27 C and 1.8 V, it first reads the channel at TRIM 128 and STIM 255, balanced and with one
known step of the sensor. The offset cancels in the difference, which gives the bridge's sensitivity,
and the procedure picks STIM for 150 uV/K. At that STIM it finds TRIM by a binary search on the sign
of the reading and keeps the nearer of the two codes about the sign change. The procedure takes
10 or 11 readings, and each reading cycles EN and waits for READY.

The procedure's reading is AMP minus VREFD, the amplifier's output ahead of the filter, where the
specification's offset rows are taken. AMP is not a pin, so the trim bench reads it from the
simulation. A tester that reads OUT instead also trims out the filter's own offset, OUT minus AMP
at balance, and the trimmed offset at AMP then differs by that amount. Bench top prints it
referred to the bridge as filter_offset_uv at each corner. In the clean-clone run of e0516ce it
read -76.3 uV at tt, -31.9 uV at ss_cold and -149.9 uV at ff_hot.

Specification
-------------

Every figure below comes from the ``signoff run`` of ``.ci/run`` on a clean clone of commit e0516ce,
which passed with both configurations at SIGNOFF PASS. The benches dac, vref, trim, top and
response hold the ladder core as extracted from its layout. Every other block is its schematic.
Benches top and response hold the logic as its gate netlist in Icarus through ngspice's d_cosim,
and every other bench that holds the logic holds its transistors. Rows with samples hold 20
mismatch seeds at each of their corners. The margin is the distance from the worst figure to the
nearer limit. Bench stability loads OUT with its 100 fF of wire and the next stage's 1 pF, and
bench current counts the reference current into IREF once. The figures of earlier runs are in the
history of this document.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin
     - Where
     - From
   * - Stimulus DAC DNL
     - at most 1 LSB
     - 0.326 LSB
     - 0.674 LSB
     - ss_cold, seed 5
     - extracted core
   * - Stimulus DAC INL, endpoint line
     - at most 1 LSB
     - 0.422 LSB
     - 0.578 LSB
     - ss_cold, seed 5
     - extracted core
   * - Excitation at code 255
     - reported
     - 510.2 uA at tt
     - none
     - 464.6 to 559.5 uA over seeds and corners
     - extracted core
   * - Output error 1 ms after wake-up
     - at most 1 %
     - 0.0257 %
     - 0.974 %
     - tt
     - extracted core
   * - Untrimmed gain at typical
     - 19.8 to 20.2
     - 19.961
     - 0.161
     - tt
     - extracted core
   * - Untrimmed gain at every corner
     - 19.4 to 20.6
     - 19.961
     - 0.561
     - ff_hot
     - extracted core
   * - Response at 2 kHz below DC
     - 2.5 to 3.5 dB
     - 3.2325 dB
     - 0.2675 dB
     - ff_hot
     - extracted core
   * - Offset after trim over temperature and supply
     - at most 250 uV
     - 72.4 uV
     - 177.6 uV
     - tt, seed 3
     - extracted core
   * - Offset after trim at the process corners
     - at most 250 uV
     - 19.8 uV
     - 230.2 uV
     - ss_cold
     - extracted core
   * - Trim range, smaller direction
     - at least 10 mV
     - 12.34 mV
     - 2.34 mV
     - ff_hot
     - extracted core
   * - Smallest VREF step
     - above 0 uV
     - 307.5 uV
     - 307.5 uV
     - tt, seed 16
     - extracted core
   * - Active current without the excitation
     - at most 500 uA
     - 306.6 uA
     - 193.4 uA
     - tt
     - schematic
   * - Power-down current
     - at most 1 uA
     - 0.060 uA
     - 0.940 uA
     - tt
     - schematic
   * - Phase margin of the stimulus servo
     - at least 45 deg
     - 55.4 deg
     - 10.4 deg
     - ff_hot
     - schematic
   * - Phase margin of the trim loop
     - at least 60 deg
     - 79.0 deg
     - 19.0 deg
     - ff_hot
     - schematic
   * - Phase margin of the amplifier
     - at least 60 deg
     - 70.0 deg
     - 10.0 deg
     - ff_hot
     - schematic
   * - Phase margin of the filter op-amps, OUT loaded
     - at least 60 deg
     - 65.1 deg
     - 5.1 deg
     - ff_hot
     - schematic
   * - Gap between the clock phases
     - at least 100 ps
     - 259.8 ps
     - 159.8 ps
     - ff_hot
     - schematic
   * - Model gain against the transistors
     - at most 2 %
     - 0.082 %
     - 1.918 %
     - ff_hot
     - model and schematic
   * - Model gain from block parameters
     - 19.4 to 20.6
     - 19.940
     - 0.540
     - ff_hot
     - model
   * - Failures of the logic bench
     - 0
     - 0
     - none
     - one run
     - RTL and model
   * - Unknown outputs after reset
     - 0
     - 0
     - none
     - one run
     - RTL and model
   * - Routing and DRC violations of the logic
     - 0
     - 0
     - none
     - one flow run
     - routed layout
   * - Setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 9.239 ns
     - 9.239 ns
     - slow, against EN's 10 ns bound
     - routed layout
   * - Hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.127 ns
     - 0.127 ns
     - fast
     - routed layout
   * - READY's edge after EN is dropped in the wake-up and raised again
     - 190
     - 190
     - none
     - tt
     - schematic
   * - Wrong steps of the sequence, and outputs high while EN is low
     - 0
     - 0
     - none
     - tt
     - schematic

The stretch rows are met as well. DNL is within 0.5 LSB and the trimmed offset within 100 uV.

Supply current
--------------

The model bench reads each block's current at its corner, each block on a supply of its own. The
figures below come from its run at tt in the clean-clone run of e0516ce, with STIM 255 and the
blocks running, averaged over the last 50 us of the 0.95 ms chain run.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Budget
   * - amplifier, cds_amp
     - 91.2 uA
     - 80 uA
   * - filter, biquad
     - 70.6 uA
     - 60 uA
   * - clock generator
     - 0.2 uA
     - 10 uA
   * - stimulus DAC without the excitation
     - 61.7 uA
     - 57 uA
   * - trim DAC
     - 62.9 uA
     - 92 uA
   * - reference current into IREF
     - 5 uA
     - 5 uA
   * - dump currents into VREFD
     - 15.4 uA
     - none

Each op-amp's current holds the 5 uA of its bias branch, which the architecture books to the bias
block. The DACs' budgets add the architecture's op-amp budget and the ladder core's 32 uA. The
whole macro in the current bench drew 306.6 uA without the excitation at tt, with the reference
current counted once, in the clean-clone run of e0516ce.

Drawn core
----------

The ladder core, dac_core, is 125.91 um by 418.11 um, 52,644 um2. Its layout is described in the
document Ladder core layout.

.. image:: dac_core.png

Output noise
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise
is an estimate. ``make noise`` takes the amplifier op-amp's noise from .noise in its phase-2 loop,
integrated from 1 kHz to 100 MHz, adds the sampled kT/C charge of the summing node and of Cs and Cr,
and weighs these independent samples by the biquad's difference equations. At 27 C and 1.8 V the
estimate is about 1.8 mV rms on each AMP sample and 263 uV rms at OUT, or 13 uV rms referred to the
bridge. The filter op-amps' noise and the switches' own noise are left out.

Logic
-----

The sequencer and the two decoders take 50 sky130_fd_sc_hd cells, 560.5 um2, of which 14 are the
decoders. The logic bench, ``tests/logic_bench.sv``, checks them around the model with EN rising at
23 phases of the clock, EN dropped in every state of the sequence, READY's edge and both decoders at
all eight codes through the model's excitation and VTRIM. The stock OpenROAD flow routes the block on
a 60 um square with no violation. Its setup slack is set by the 10 ns bound on EN's release, since
paths within the clock have about 3000 ns to spare.

Model
-----

``model/durtrim_model.sv`` has the macro's pins, with the analog ones as reals and the sensor as two
resistances. It instantiates the logic itself, so its wake-up and READY are the logic's. Its
parameters are the block figures that the model bench simulates at a corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - STIM_ZERO, STIM_FULLSCALE
     - stimulus DAC into the bridge at codes 0 and 255
   * - STIM_SETTLE_NS
     - stimulus DAC from its enable to within 1 % of its current
   * - BRIDGE_OHM
     - bridge top voltage at code 255
   * - TRIM_STEP, TRIM_CENTRE
     - trim DAC at codes 0, 128 and 255
   * - CDS_GAIN, CDS_TRIM_GAIN, CDS_OFFSET
     - three amplifier copies with the bridge at plus and minus 15 mV and 40 mV of trim
   * - FILTER_INPUT, FILTER_FEEDBACK, FILTER_COUPLING, FILTER_HOLD
     - capacitor ratios of the biquad
   * - ACTIVE_CURRENT, POWERDOWN_CURRENT
     - block supplies running, and the macro with EN low

The model bench runs the model on the top bench's stimulus and compares its gain with that of two
transistor copies of the amplifier and filter, driven 15 mV either way.

Records from the model
----------------------

Records too long for sign-off use the model with the parameters that the model bench made at each
corner. ``make records`` writes them to ``doc/records``, each file naming the command, the parameter
file and the corner on its first line.

The trim transfer covers all 256 TRIM codes. The model's trim DAC is a straight line through its end
codes, so its step is one figure per corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step of VTRIM
     - Step at the bridge
     - Range at the bridge
   * - tt, 1.8 V, 27 C
     - 403.7 uV
     - 100.9 uV
     - -13.02 to +12.71 mV
   * - ss_cold, 1.62 V, -40 C
     - 404.4 uV
     - 101.1 uV
     - -13.02 to +12.75 mV
   * - ff_hot, 1.98 V, 125 C
     - 402.2 uV
     - 100.5 uV
     - -13.00 to +12.62 mV

The transistor trim DAC at tt, in the vref bench, steps between 370.5 and 447 uV, so the model's
straight line stands about 2 mV off the bench at the end codes.

The reading against sensor temperature covers -40 to 125 C in 5 K steps at each corner's chosen STIM
and TRIM 128.

.. list-table::
   :header-rows: 1

   * - Corner
     - STIM
     - Slope of the endpoint line
     - Largest deviation from it
   * - tt
     - 223
     - 2.781 mV/K
     - 17.5 mV, 6.3 K, at 40 C
   * - ss_cold
     - 230
     - 2.755 mV/K
     - 16.5 mV, 6.0 K, at 40 C
   * - ff_hot
     - 209
     - 2.698 mV/K
     - 17.9 mV, 6.6 K, at 40 C

The deviation is the quarter bridge's own. The sensor's half carries less of the excitation as the
sensor warms, so the reading bows below a straight line. The slope near 0 C is steeper than the
endpoint line's, which is why the trim procedure, stepping about 0 C, reads 2.93 mV/K at tt.

Figures
-------

DNL and INL of the stimulus DAC at tt without mismatch, from ``signoff sim`` of the dac bench with
the extracted ladder core.

.. image:: plots/dnl_inl.png

VTRIM against TRIM code at tt without mismatch, from the vref bench with the extracted ladder core.

.. image:: plots/vref.png

Wake-up of the model at tt on the top bench's stimulus, OUT at the end of each phase 2.

.. image:: plots/wake.png

Response of the biquad's difference equations at the tt parameters, against frequency. The model
puts the -3 dB point at 1956 Hz and reads 3.20 dB down at 2 kHz, where the response bench on the
transistors reads 3.22 dB.

.. image:: plots/response.png

``make plots`` draws all four from those runs.
