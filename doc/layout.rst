Ladder core layout
==================

The stimulus DAC's ladder core, dac_core, is the one drawn block of durtrim.
A short Magic Tcl script, ``layout/dac_core.tcl``, draws it from the kit's own
device generators and plain straight wires, and ``make layout`` writes
``build/layout/dac_core.gds``. ``make layout-png`` draws the picture below from
that GDS.

.. image:: dac_core.png
   :alt: dac_core layout, switch row at the top, resistor array below

Floorplan
---------

The block is 125.91 um wide and 418.11 um tall, 52,644 um2. From the top down
it holds the switch row, the top strap channel, the resistor array and the
bottom strap channel.

The array is one generator cell of res_high_po pieces, each 1.41 um wide and
80.08 um long, in 66 columns at a pitch of 1.89 um and 4 rows at a pitch of
84.76 um. The pieces run vertically. The two middle rows hold the 128 pieces of
the 32 units, 31 working units and the dummy unit D8. The top and bottom rows
and the outer column at each end form a ring of 136 dummy pieces of the same
size, so that every working piece has the same neighbours.

Quads
-----

Each unit's four pieces lie in the four quarters of the array at the same
distance from the vertical centre line, which puts their centroid on the array
centre. Pieces a and b stand left of the line in the upper and lower row, and
pieces c and d right of it in the lower and upper row. The quad's letter counts
groups of eight columns out from the centre line and its number the column
within the group, so A1 takes the two columns next to the line and D8 the two
columns next to the dummy columns.

=============  ==========================  =======================================
Quads          Columns out from the line   Units
=============  ==========================  =======================================
A1 to A8       1 to 8                      thermometer legs 0 to 3, upper and lower
B1 to B6       9 to 14                     thermometer legs 4 to 6, upper and lower
B7, B8, C1     15 to 17                    bit 4: series R, then its 2R
C2, C3, C4     18 to 20                    bit 3: series R, then its 2R
C5, C6, C7     21 to 23                    bit 2: series R, then its 2R
C8, D1, D2     24 to 26                    bit 1: series R, then its 2R
D3, D4, D5     27 to 29                    bit 0: series R, then its 2R
D6, D7         30, 31                      termination 2R to DUMP
D8             32                          dummy unit
=============  ==========================  =======================================

Straps
------

No metal crosses the working pieces. In each column a metal1 strap joins the
two facing heads of the middle rows, which is the link from piece a to b and
from c to d. The link from b to c runs in the bottom channel, one metal3 track
for each unit, reached by metal2 drops that pass over the bottom dummy row.

The top channel has one metal3 track for each net at the top heads: REF, the
midpoints of the 2R units, the taps of the R-2R ladder, and the twelve legs and
the termination on their way to the switches. Metal2 drops come up from the
heads, and metal2 risers come down from the switches half a column pitch away
from any drop, so that the two never meet. The tracks are 0.4 um wide at a
pitch of 0.8 um, 33 at the top and 31 at the bottom.

The dummy ring and quad D8 are tied to VSS by metal1 that covers their heads,
and a metal1 strap on the left edge takes them to the VSS rail. A dummy piece
then has both ends on one net, which LVS drops.

Switch row
----------

From left to right the row holds the REF switch, the twelve leg groups for t0
to t6 and b4 to b0, and the termination switch. Every transistor comes from
the generator with its own guard ring.

A leg group stacks three two-finger cells with a shared middle strip. At the
top, the pfet pair holds the inverter and the buffer pull-ups on VDD. Below it,
the nfet pair holds their pull-downs on VSS. At the bottom, the switch pair has
the IOUT switch and the DUMP switch, 12/0.15 each, on the leg. Metal2 lines
beside each group carry the input, the inverted gate drive and the buffered
gate drive.

The REF switch has two 20/0.15 fingers in parallel around REF, with EN on both
gates. The termination switch is one 12/0.15 finger with its gate on VDD.
Metal3 rails carry VSS and VDD over the driver cells, and metal3 buses carry
IOUT and DUMP across the switch pairs.

Ports
-----

Every port is a label on metal in the top cell.

============  =======  =============================================
Port          Layer    Place
============  =======  =============================================
t0 to t6      metal2   top edge, one line for each leg group
b0 to b4      metal2   top edge, one line for each leg group
en            metal2   top edge, beside the REF switch
iout          metal3   bus across the switch pairs
dump          metal3   bus across the switch pairs and termination
vdd           metal3   rail over the pfet pairs
vss           metal3   rail over the nfet pairs
============  =======  =============================================

Sign-off results
----------------

The figures below come from ``signoff run signoff/dac_core.toml`` on commit
6a08829, which judged the GDS that ``make layout`` wrote. The INL row was
simulated on the netlist that Magic extracted from that layout, with wiring
capacitance and no wiring resistance, over 20 mismatch seeds at each corner.
The verdict was SIGNOFF PASS.

========================  ============================================================
Check                     Result
========================  ============================================================
DRC                       no violation in the kit's KLayout deck or Magic's full rules
LVS                       198 devices and 17 ports match
Wiring capacitance        1502 fF
core_inl at tt            0.0786 LSB worst, sample 2
core_inl at ss_cold       0.0910 LSB worst, sample 2
core_inl at ff_hot        0.0796 LSB worst, sample 2
Fault open_termination    caught by LVS
========================  ============================================================

Antenna and density rules were not run. The channel configuration now
simulates the extracted core in its benches. Its dac bench, run alone at tt by
``signoff sim``, gave a worst DNL of 0.303 LSB and a worst INL of 0.409 LSB
over 20 seeds, and its stability and vref benches still met their rows at tt.
The channel's whole sign-off run was not repeated with the drawn core.
