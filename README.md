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

The circuits are hand-written SPICE in `spice/`, one block a file. The logic is the SystemVerilog module durtrim_logic in `rtl/`, which holds the wake-up sequencer and instantiates the module durtrim_decoders for the two thermometer decoders. Yosys synthesises both to sky130_fd_sc_hd cells, keeps the decoders as a module of their own, and writes them with its `write_spice` as two SPICE subcircuits of the kit's cell transistors. Benches top and response run the logic's gate netlist in Icarus through ngspice's d_cosim, benches current and rewake simulate durtrim_logic on transistors, and the DAC, trim and stability benches hold durtrim_decoders alone. `scripts/cell_ports.tcl` gives Yosys each cell's pins in the order of the kit's SPICE library, and `scripts/logic_spice.tcl` ties the cells' supply pins to the subcircuits' vdd and vss. The timed real-number model of the whole channel is `model/durtrim_model.sv`, and the reference manual is `doc/datasheet.rst`. The design and its budgets follow the durtrim architecture. The review of that plan is in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures.rst`.

The stimulus DAC's ladder core, dac_core, is also drawn. `layout/dac_core.tcl` draws it in Magic from the kit's device generators, its own configuration `signoff/dac_core.toml` judges its DRC, LVS and INL on the extracted layout, and the channel benches simulate its extracted netlist. Its floorplan and sign-off figures are in the document Ladder core layout.

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit e0516ce, as ngspice simulated the netlists. The benches dac, vref, trim, top and response hold the ladder core as extracted from its layout, with wire capacitance only, and every other block as its schematic. So the rows of DNL, INL, excitation, settling, gain, response, offset, trim range and VREF step come from the extracted core, although signoff's status column calls every such run "on the schematic". Rows with samples hold 20 mismatch seeds at each of their corners. The model rows come from the model bench, which simulates its blocks on transistors and runs the model in Icarus, so signoff's column calls them "on the schematic" too. The logic rows come from the RTL bench around the model and the flow rows from the routed layout of the logic block. The last three rows are the project's own, two for the wake-up with EN dropped and one for the gap between the clock phases. Bench stability loads OUT with its wire and the next stage's 1 pF, and bench current counts the reference current into IREF once.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stimulus DAC DNL, worst code | at most 1 | 0.32573 | LSB | ss_cold sample 5 | 0.034653 | 0.32573 | met on the schematic |
| Stimulus DAC INL, worst code, endpoint line | at most 1 | 0.42245 | LSB | ss_cold sample 5 | 0.03471 | 0.42245 | met on the schematic |
| Stimulus DAC DNL, stretch | at most 0.5 | 0.32573 | LSB | ss_cold sample 5 | 0.034653 | 0.32573 | met on the schematic (stretch) |
| Excitation at code 255, reported | no limit | 510.21 | uA | tt | 464.6 | 559.51 | measured on the schematic (stretch) |
| Output error 1 ms after wake-up, share of the final step | at most 1 | 0.025735 | % | tt | 0.025205 | 0.025735 | met on the schematic |
| Untrimmed bridge-to-output gain at typical | at least 19.8, at most 20.2 | 19.961 | V/V | tt | 19.961 | 19.961 | met on the schematic |
| Untrimmed bridge-to-output gain at every corner | at least 19.4, at most 20.6 | 19.961 | V/V | ff_hot | 19.961 | 19.974 | met on the schematic |
| Response at 2 kHz below the DC gain | at least 2.5, at most 3.5 | 3.2325 | dB | ff_hot | 3.2046 | 3.2325 | met on the schematic |
| Bridge-referred offset after trim at 27 C and 1.8 V, worst over -40 to 125 C and 1.62 to 1.98 V | at most 250 | 72.406 | uV | tt sample 3 | 14.64 | 72.406 | met on the schematic |
| Bridge-referred offset after trim, process corners without mismatch | at most 250 | 19.79 | uV | ss_cold | 18.912 | 19.79 | met on the schematic |
| Bridge-referred offset after trim, stretch | at most 100 | 72.406 | uV | tt sample 3 | 14.64 | 72.406 | met on the schematic (stretch) |
| Bridge-referred offset before trim, reported | no limit | 41.782 | uV | tt sample 1 | -961.82 | 765.42 | measured on the schematic (stretch) |
| Trim range referred to the bridge, smaller of the two directions | at least 10 | 12.335 | mV | ff_hot | 12.335 | 12.366 | met on the schematic |
| Smallest VREF step between adjacent trim codes | at least 0 | 307.48 | uV | tt sample 16 | 307.48 | 369.2 | met on the schematic |
| Active current excluding the excitation, STIM = 255 | at most 500 | 306.61 | uA | tt | 306.61 | 306.61 | met on the schematic |
| Power-down current, EN low | at most 1 | 0.059883 | uA | tt | 0.059883 | 0.059883 | met on the schematic |
| Phase margin of the stimulus DAC servo, worst code | at least 45 | 55.358 | deg | ff_hot | 55.358 | 59.55 | met on the schematic |
| Phase margin of the trim DAC loop, worst code | at least 60 | 78.983 | deg | ff_hot | 78.983 | 86.126 | met on the schematic |
| Phase margin of the CDS amplifier, worse of its two phases | at least 60 | 70.026 | deg | ff_hot | 70.026 | 75.604 | met on the schematic |
| Phase margin of the biquad op-amps, worst op-amp and phase | at least 60 | 65.144 | deg | ff_hot | 65.144 | 79.382 | met on the schematic |
| Model channel gain against the transistors | at most 2 | 0.082 | % | ff_hot | 0.0376 | 0.082 | met on the schematic |
| Model channel gain from block parameters at the corner | at least 19.4, at most 20.6 | 19.94 | V/V | ff_hot | 19.94 | 19.961 | met on the schematic |
| Failures of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 percent derate | at least 0 | 9.239 | ns | tt | 9.239 | 9.239 | met |
| Worst hold slack, slow and fast corners, 5 percent derate | at least 0 | 0.1267 | ns | tt | 0.1267 | 0.1267 | met |
| Clock edge of READY after EN is dropped during the wake-up and raised again | at least 190, at most 190 | 190 |  | tt | 190 | 190 | met on the schematic |
| Wrong steps of the sequence in the first and the second wake, and outputs left high while EN is low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least gap between one phase's switches turning off and the other's early switches turning on, both pairs and both directions | at least 100 | 259.84 | ps | ff_hot | 259.84 | 397.34 | met on the schematic |

The drawn ladder core has its own configuration, and in the same run it met its row on the extracted layout with zero DRC errors and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ladder core INL at IOUT, worst code, endpoint line, extracted | at most 1 | 0.090951 | LSB | ss_cold sample 2 | 0.022047 | 0.090951 | met |

At the typical corner without mismatch, the bridge gave 169.7 uV/K at STIM 255 and TRIM 128, and the trim procedure chose STIM 225 for its target of 150 uV/K at the bridge, and then TRIM 129. At ss_cold and ff_hot it read 159.8 and 182.2 uV/K and chose STIM 239 and 210, against 236 and 209 before the trim bench moved from KLU to Sparse 1.3, whose readings agree with runs at reltol 1e-5.

## Benches

| Bench | What it runs |
|---|---|
| dac | settled current of the stimulus DAC, mirror, bridge and decoders at each of the 256 STIM codes, stepped up in one backward-Euler transient from the operating point at code 0, 5 us a code and longer below code 32, with DNL and INL from `benches/linearity.tcl` |
| vref | settled output of the trim DAC and decoders at each of the 256 TRIM codes, stepped up every 4 us in one backward-Euler transient from the operating point at code 0 |
| trim | the production trim procedure in `trim/trim.tcl`, run by `trim/bench.tcl` against one ngspice process that keeps its mismatch draw, then the trimmed offset at the four corners of temperature and supply and the trim range, about 17 simulated readings a run, each an operating point in the autozero phase and 2.45 us of transient through the amplify phase, solved with Sparse 1.3 at trtol 28. The first operating point starts with gmin stepping, and the others start Newton iterations from the transistor voltages of the one before |
| top | the whole channel from power-down with the logic as its gate netlist in Icarus through ngspice's d_cosim: the sensor at 96 C (+15 mV across the bridge) until 1.2 ms, then at 0 C (balanced) until 2.2 ms |
| response | the whole channel with the logic as its gate netlist in Icarus through ngspice's d_cosim: balanced until 0.4 ms, then a 30 K swing at 2 kHz about 96 C, read from 1.05 ms, with the DC gain and the 2 kHz gain from the samples at the end of φ2 over one period, at xtrtol 7 in place of the trtol of 1 that the logic under d_cosim sets |
| current | the whole channel at STIM = 255, then in power-down |
| stability | loop gain of every feedback loop by Middlebrook's injection, with the switches held in each phase, swept from 0.1 Hz, with OUT loaded by its wire and the next stage's 1 pF |
| phases | the clock generator, amplifier and filter with their switches, timing the gap between the phases of both pairs at the 10 % and 90 % points of the switch lines |
| rewake | the sequencer's cell transistors, woken, with EN dropped during the wake-up and raised again |
| model | block simulations at the corner that give the model's parameters (both DACs, the excitation's settling, three amplifier copies, the power-down macro, and the biquad's capacitor ratios), two transistor copies of the amplifier and filter driven 15 mV either way for the channel gain, and the model in Icarus on the top bench's stimulus, by `model/bench.tcl` |
| logic | the self-checking bench `tests/logic_bench.sv` around the model in Icarus, with EN rising at 23 phases of the clock, dropped in every state of the sequence, both decoders at all eight codes, and the reset test, once with no corner |
| flow | the logic through the kit's stock OpenROAD flow by `flow/run.tcl`, with the slack read at the slow and the fast Liberty corner, one at a time, with a 5 % derate, once with no corner |
| core | operating point of the drawn ladder core alone at each of the 256 codes, with IOUT and DUMP held at 0.6 V (configuration `signoff/dac_core.toml`) |

Every bridge bench holds the same sensor model, `benches/sensor.sp`. The sensor is 350 ohm at 0 C with a coefficient of 3.85e-3 /K, and its temperature is set by the bench apart from the die temperature. The matched external leg is 350 ohm with its coefficient taken as 0 /K, so the bridge balances with the sensor at 0 C whatever the die temperature.

The whole-channel benches and rewake drive CLK through 1 kohm with 0.1 ns edges rather than the architecture's 5 ns. The clock is one PWL source that lists every edge, written by `benches/clock.tcl`. ngspice lost some edges of a repeating source and then stepped across the sequencer's flops in one step, and with 5 ns edges the flops still raced in the middle of the ramp. The failure and the runs that showed it are in `doc/failures.rst`.

## Setting up and running

The project needs the machine's own tools: ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, OpenROAD with the stock flow under `$FLOW_HOME`, Tcl 8.6 with tcllib, and `signoff`, the sign-off command that judges every row of the specification. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, and each of them stands in `signoff/pending`. The kit must be at `$PDK_ROOT/sky130A`.

On a fresh machine these two commands do all the set-up, each building what it needs from source:

| Command | What it does |
|---|---|
| `make top` | Builds the logic netlist, the bench clock and the ladder core layout, and runs the whole channel at the typical corner: wake-up from power-down with the sensor at 96 C (+15 mV across the bridge), then balanced. It prints the reading, the settling error 1 ms after wake-up and the gain. |
| `make test` | Builds what the tests need and runs the unit tests of the trim procedure, its bench driver, the logic's SPICE writing, the flow's report reader, the model bench's measures, the noise estimate, the linearity, response, top and current measures, the stability reading, the readings of the dac, vref and phases benches and the bench clock, and the Icarus bench of the logic. |

Other targets serve the design work:

| Command | What it does |
|---|---|
| `make signoff` | runs the channel's whole sign-off configuration |
| `make layout` | draws the ladder core in Magic and writes `build/layout/dac_core.gds`, which both sign-off configurations read (`make all` builds it too) |
| `make layout-png` | draws the picture of the ladder core layout in `doc/dac_core.png` from that GDS |
| `make crossings` | runs each block's shortest bench once at the four crossed corners of `crossings/durtrim.toml`, outside CI, and gathers the figures in `build/crossings/table.md` |
| `make flow` | takes the logic through the stock OpenROAD flow into `build/flow`, about two minutes |
| `make logic-bench` | runs the logic bench around the model and prints its two figures |
| `make noise` | estimates the output noise from the amplifier op-amp's .noise and the sampled kT/C charge, and writes `doc/records/noise.txt` |
| `make logic-spice-sim` | runs the logic's own checks on its transistor netlist in ngspice, about four minutes |
| `make record-trim` | reads the trim transfer over the 256 TRIM codes from the channel model at each corner's parameters and writes `doc/records/trim_CORNER.txt` |
| `make record-temperature` | reads the model's output from -40 C to 125 C at each corner's chosen STIM and writes `doc/records/temperature_CORNER.txt` |
| `make records` | does both, and first runs the `model` bench at each corner when its parameters are missing or stale, about five minutes each |
| `make plots` | draws `doc/plots/dnl_inl.png` and `doc/plots/vref.png` from the `dac` and `vref` benches at tt, and `doc/plots/response.png` and `doc/plots/wake.png` from the model at tt, with matplotlib in a venv under `build/venv` |

`.ci/run` does what CI does: it installs the Debian packages it uses, builds from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails unless every verdict is PASS or OPEN. `.ci/run` starts the configurations at once and prints each log when all have ended. On a clean clone of commit 14fa4c5, before the model, logic and flow benches, it took 2351 s, 39.2 minutes, on this machine's 8 cores. On a clean clone of commit e4b1fb9, with those benches, it passed in 6916 s, and CI's own run of the next commit did not end within its 7200 s. On a clean clone of commit 5def763, where the trim procedure picks STIM before its one offset search and bench response runs the logic in Icarus, it passed with both configurations at SIGNOFF PASS in 6327 s, 105 minutes, on the same 8 cores. The channel configuration's spec runs took 5688 s and its four faults 626 s. So CI does not meet its aim of 40 minutes here. The spec runs added up to about 737 core-minutes, led by trim at 192, top at 164, dac at 124 and response at 120, and eight cores ended them within 3 % of that total divided by eight, so no order of the runs would end them much sooner. Bench top, whose deck did not change, took 164 core-minutes against 157 in the run of e4b1fb9. The document Design failures, sections CI beyond its time limit and CI beyond its time limit again, gives the figures. On a clean clone of commit d7866ea here, the channel configuration's spec runs took 2474 s and added up to 321 core-minutes. After the cut of the sign-off work, a clean clone of commit 3b22566 passed `.ci/run` with an empty HOME and both configurations at SIGNOFF PASS in 1864 s, 31 minutes, on the same 8 cores, while one other simulation shared the machine for part of the run. Its spec runs added up to 201.5 core-minutes, 63 % of those of d7866ea, so the cut to a third is not reached, and its longest run, top at ss_cold, took 21.6 minutes against 32.7. The document Design failures, section Sign-off work cut, gives the figures. A clean clone of commit e0516ce, where bench stability loads OUT, bench phases is new and bench response runs at xtrtol 7, passed `.ci/run` with an empty HOME and both configurations at SIGNOFF PASS in 1630 s, 27 minutes, on the same 8 cores with no other simulation on the machine. Its spec runs took 1136 s and added up to 147.3 core-minutes, and its faults took 477 s. Its longest run, top at ss_cold, took 17.1 minutes, although a `signoff sim` run of bench top at tt with fewer runs beside it took 9.1 minutes, so the runs slow one another when all eight cores are busy.

| Bench | Runs | Core-minutes, d7866ea | Core-minutes, 3b22566 | Core-minutes, e0516ce | Longest run of e0516ce (min) |
|---|---|---|---|---|---|
| top | 3 | 97.5 | 60.6 | 49.4 | 17.1 |
| response | 3 | 52.3 | 47.7 | 21.7 | 8.0 |
| trim | 23 | 70.9 | 35.4 | 27.0 | 1.5 |
| dac | 63 | 44.0 | 21.5 | 14.8 | 0.4 |
| vref | 60 | 30.9 | 6.4 | 5.4 | 0.1 |
| model | 3 | 7.6 | 10.2 | 11.9 | 4.1 |
| stability | 3 | 6.2 | 8.6 | 6.6 | 2.8 |
| rewake | 3 | 8.1 | 6.6 | 5.2 | 1.9 |
| current | 1 | 2.2 | 2.8 | 3.1 | 3.1 |
| flow | 1 | 1.2 | 1.5 | 1.5 | 1.5 |
| phases | 3 | none | none | 0.7 | 0.2 |
| logic | 1 | 0 | 0 | 0 | 0 |
| all | 167 | 321.0 | 201.5 | 147.3 | 17.1 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high: active; low: power-down and asynchronous reset of the sequencer. EN must be low while VDD rises, since the sequencer has no power-on reset. |
| CLK | input | 200 kHz clock; φ1 is its high phase, φ2 its low phase |
| STIM[7:0] | input | excitation code, 2 uA per LSB |
| TRIM[7:0] | input | offset trim code, 128 gives no trim |
| IREF | input | 5 uA reference current into the pin. The system switches it off while EN is low, since the pin is then shorted to VSS inside and a source left on flows there. |
| VREFD | input | 0.60 V reference, analog ground of the amplifier and filter and the DACs' dump potential. It must come from a source of 20 ohm or less, as in every bench, because it carries the DACs' dump currents, which change with the codes. |
| POSST | output | excitation into the bridge top |
| SIG | input | midpoint of the external half of the bridge |
| NEGST | input | bridge return, strapped to VSS inside |
| OUT | output | channel output, referred to VREFD, read at the end of φ2, for a load of at most 1 pF beside the macro's own 100 fF of wire |
| READY | output | high from 0.95 ms after EN rises until EN falls |

READY covers the wake-up only. It does not fall when TRIM, STIM or the bridge changes, so the trim procedure cycles EN after every change and reads once READY is high again.
