# durtrim

durtrim is a duty-cycled resistive temperature-sensor channel, a hard macro on SKY130 at 1.8 V for the remote sensor interface ASIC of a spacecraft. A current DAC excites a quarter bridge, a correlated-double-sampling switched-capacitor amplifier with a gain of 20 subtracts a trim reference, and a second-order switched-capacitor Butterworth filter follows. A small logic block sequences the wake-up, so that the output is settled and trimmed 1 ms after EN rises, and the channel powers down between readings. Offset is trimmed by a written Tcl procedure.

```
 STIM[7:0] ─► stim_dac ─► mirror16 1:16 ─► POSST ──┬───────────────┬──
 VREFD ─────► (dac_core, opamp)              │     ext 350 Ω     bridge 350 Ω
                                             │       SIG ●          ● MID
                                             │     sensor 350 Ω  bridge 350 Ω
                                             │       NEGST ─────────┴── VSS
 TRIM[7:0] ─► trim_dac ── VTRIM ──┐       SIG, MID
             (dac_core, opamp,    ▼          ▼
              Rf, Rd)          cds_amp ×20 ── AMP ──► biquad 2 kHz ──► OUT
 IREF ─► bias        CLK ─► clockgen (φ1, φ2)        EN ─► logic ─► READY
```

The circuits are hand-written SPICE in `spice/`, one block a file. The logic is one SystemVerilog module in `rtl/`, synthesised to sky130_fd_sc_hd cells and turned into a SPICE subcircuit of the kit's cell transistors, which every bench that needs it simulates. The design and its budgets follow the durtrim architecture. The review of that plan is in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures.rst`.

## Results

RESULTS_TABLE

## Setting up and running

The project needs the machine's own tools: ngspice 45, Yosys with read_slang, Icarus Verilog, Tcl 8.6 with tcllib, and `signoff`, the sign-off command that judges every row of the specification. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, and each of them stands in `signoff/pending`. The kit must be at `$PDK_ROOT/sky130A`.

On a fresh machine these two commands do all the set-up, each building what it needs from source:

| Command | What it does |
|---|---|
| `make top` | Builds the logic netlist and runs the whole channel at the typical corner: wake-up from power-down, +15 mV across the bridge, then balanced. It prints the reading, the settling error 1 ms after wake-up and the gain. |
| `make test` | Builds the logic netlist and runs the unit tests of the trim procedure, its bench driver, the logic netlist generator and the linearity measure, and the Icarus bench of the logic. |

`make signoff` runs the whole sign-off configuration, and `.ci/run` does what CI does: it installs the Debian packages it uses, builds from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails unless every verdict is PASS or OPEN. CI_TIME

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high: active; low: power-down and asynchronous reset of the sequencer |
| CLK | input | 200 kHz clock; φ1 is its high phase, φ2 its low phase |
| STIM[7:0] | input | excitation code, 2 uA per LSB |
| TRIM[7:0] | input | offset trim code, 128 gives no trim |
| IREF | input | 5 uA reference current into the pin, shorted to VSS inside while the bias is off |
| VREFD | input | 0.60 V reference, analog ground of the amplifier and filter and the DACs' dump potential |
| POSST | output | excitation into the bridge top |
| SIG | input | midpoint of the external half of the bridge |
| NEGST | input | bridge return, strapped to VSS inside |
| OUT | output | channel output, referred to VREFD, read at the end of φ2 |
| READY | output | high from 0.95 ms after EN rises until EN falls |

READY covers the wake-up only. It does not fall when TRIM, STIM or the bridge changes, so the trim procedure cycles EN after every change and reads once READY is high again.
