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
the channel draws well under 1 uA.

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
     - high for a reading, low for power-down and an asynchronous reset of the sequencer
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
     - 5 uA reference current into the pin, shorted to VSS inside while the bias is off
   * - VREFD
     - input
     - 0.60 V reference, the analog ground of the amplifier and filter and the DACs' dump potential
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
     - channel output referred to VREFD, valid at the end of phase 2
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
balanced, 27 C and 1.8 V, it finds TRIM by a binary search on the sign of OUT minus VREFD and keeps
the nearer of the two codes about the sign change. It then picks STIM for a bridge sensitivity of
150 uV/K from one known step of the sensor. Each reading cycles EN and waits for READY.

Specification
-------------

Every figure below comes from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 14fa4c5,
except the model, logic and flow rows, which come from ``signoff sim`` runs of their benches in this
tree. The benches dac, vref, trim, top and response hold the ladder core as extracted from its
layout. Every other block is its schematic. Rows with samples hold 20 mismatch seeds at each of
their corners. The margin is the distance from the worst figure to the nearer limit.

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
     - 0.358 %
     - 0.642 %
     - ff_hot
     - extracted core
   * - Untrimmed gain at typical
     - 19.8 to 20.2
     - 19.959
     - 0.159
     - tt
     - extracted core
   * - Untrimmed gain at every corner
     - 19.4 to 20.6
     - 19.959
     - 0.559
     - tt
     - extracted core
   * - Response at 2 kHz below DC
     - 2.5 to 3.5 dB
     - 3.222 dB
     - 0.278 dB
     - tt
     - extracted core
   * - Offset after trim over temperature and supply
     - at most 250 uV
     - 86.5 uV
     - 163.5 uV
     - tt, seed 12
     - extracted core
   * - Offset after trim at the process corners
     - at most 250 uV
     - 34.0 uV
     - 216.0 uV
     - ff_hot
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
     - 311.5 uA
     - 188.5 uA
     - tt
     - schematic
   * - Power-down current
     - at most 1 uA
     - 0.059 uA
     - 0.941 uA
     - tt
     - schematic
   * - Phase margin of the stimulus servo
     - at least 45 deg
     - 83.4 deg
     - 38.4 deg
     - ff_hot
     - schematic
   * - Phase margin of the trim loop
     - at least 60 deg
     - 79.1 deg
     - 19.1 deg
     - ff_hot
     - schematic
   * - Phase margin of the amplifier
     - at least 60 deg
     - 70.8 deg
     - 10.8 deg
     - ff_hot
     - schematic
   * - Phase margin of the filter op-amps
     - at least 60 deg
     - 70.3 deg
     - 10.3 deg
     - ff_hot
     - schematic
   * - Model gain against the transistors
     - at most 2 %
     - 0.089 %
     - 1.91 %
     - ss_cold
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

The stretch rows are met as well. DNL is within 0.5 LSB and the trimmed offset within 100 uV.

Supply current
--------------

The model bench reads each block's current at its corner. The figures below are its run at tt in
this tree, with STIM 255 and the blocks running. The amplifier and filter hold their phases' switch
drive and the clock generator's own current.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Budget
   * - amplifier, cds_amp
     - 91.6 uA
     - 80 uA
   * - filter, biquad
     - 71.3 uA
     - 60 uA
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

The whole macro in the current bench drew 311.5 uA without the excitation at tt.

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

Records too long for sign-off use the model with the parameters of each corner. They are kept in
``doc/records`` with the command that made them.

Figures
-------

.. image:: plots/dnl_inl.png
.. image:: plots/wake.png
.. image:: plots/response.png
.. image:: plots/vref.png
