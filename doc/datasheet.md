# DERSA datasheet

Written by `make datasheet` (the module `dersa.datasheet`) from the CI run of `.ci/run` on a clean clone of commit 6ec5c93. Every figure below comes from that run unless its line names another. Change the generator, never this file.

DERSA is a 5-bit biphasic current-stimulator DAC in SKY130 for the electrodes of a cortical visual prosthesis. It drives 3.125 uA steps up to 96.875 uA into each electrode in both phases. A multibias generator, shared by every channel of an array, turns a 25 uA reference into five gate voltages (VB0 to VB4) at which five equal nfet_01v8 units carry 0.78125, 1.5625, 3.125, 6.25 and 12.5 uA. Each channel holds those five units with their gate switches, one cascode, a driver whose cascoded 1:4 mirrors source the anodic phase and sink the cathodic phase, and a shorting switch. A pulse sequencer orders the cathodic, interphase, anodic and short phases. There is no trim, so every figure is untrimmed.

```
 IREF 25 uA
     |
 +---v------------+ IARR, PC +-----------------+
 | bias_reference |--------->| multibias_array |
 +---+-----+----+-+          +--------+--------+
     |VCD  |VPC |VNC                  | VB0..VB4        shared lines, to every channel
 ====|=====|====|=====================|=================================================
     |     |    |                     |                  one channel
     |     |    |              +------v------+
     +-----|----|------------->| channel_dac |<--------- B[4:0]
           |    |              +------+------+
           |    |                     | IDAC (sink, 0 to 24.2 uA)
           |    |             +-------v-------+
           +----+------------>| output_driver |--- ELEC ---+--- 9.88 kOhm --- VMID
                              +---^-------^---+            |
                        CATH_H    |       | ANOD_H  +------+-------+
                                  |       |         | short_switch |--- VMID
                            +-----+-------+--+      +------^-------+
 CATH, ANOD, SHORT -------->| level_shifter x3|-------------+ SHORT_H
                            +-----------------+
```

Sign-off verdicts of that run: dersa PASS, multibias_array OPEN, channel_dac PASS. Items still open are listed under Open items.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VDDH | supply | 3.0 to 3.6 V | driver supply |
| VSS | supply | 0 V | ground of the driver, level shifters and shorting switch |
| VSSA | supply | 0 V | quiet return of the channel units and the generator diodes |
| IREF | input | about 0.8 V | 25 uA reference, sourced from VDD |
| VMID | input | VDDH/2 | return electrode |
| ELEC | output | 0.45 V to VDDH - 0.45 V | electrode |
| B0 to B4 | input | core logic | code, gated by the sequencer |
| CATH, ANOD, SHORT | input | core logic | phase enables, at most one high |
| VB0 to VB4, VCD, VPC, VNC | output | bias | shared lines to the further channels |

The shared lines are brought out because one generator serves every channel. In the benches each carries the gates of 1023 further channels and 2 pF of line (estimated).

## Operating conditions

| condition | value |
|---|---|
| core supply VDD | 1.62 to 1.98 V |
| driver supply VDDH | 3.0 to 3.6 V |
| temperature | 0 to 70 C |
| reference IREF | 25 uA |
| load | 9.88 kOhm to VMID = VDDH/2, 2 pF of pad |
| sequencer clock | 1 MHz |

Every figure is given at the three corners below. Mismatch figures use the kit's statistical models with the sign-off tool's fixed seeds.

| corner | process, temperature, supplies |
|---|---|
| tt | tt, 27 C, VDD 1.8 V, VDDH 3.3 V |
| slow_cold | ss, 0 C, VDD 1.62 V, VDDH 3.0 V |
| fast_hot | ff, 70 C, VDD 1.98 V, VDDH 3.6 V |

## Electrical characteristics

Where a row has mismatch samples, a cell gives their mean, sigma and worst value. A dash marks a corner at which the row is not run. The column from says whether the figure comes from the extracted core (both drawn cells extracted, every other cell as its schematic), an extracted cell alone, or the schematic.

| parameter | condition | tt | slow_cold | fast_hot | limit | from |
|---|---|---|---|---|---|---|
| full-scale current, anodic, uA | code 31 | 95.0 | 94.2 | 95.9 | 88 to 106 uA | extracted core |
| full-scale current, cathodic, uA | code 31 | 95.3 | 94.2 | 96.3 | 88 to 106 uA | extracted core |
| channel DAC sink current, uA | code 31, IDAC at 1.75 V | 23.8 | 23.6 | 24.0 | 22 to 26.5 uA | extracted channel_dac |
| generator bit-weight error, % | worst bit, against its binary share of IARR | 2.19 | 2.60 | 1.68 | at most 2.5 % | extracted multibias_array |
| charge imbalance, pC | code 31, 20 us phases, 10 samples | 14.6 ± 8.5, worst 26.2 | 13.2 ± 9.5, worst 31.1 | 16.1 ± 7.9, worst 26.7 | at most 94 pC | extracted core |
| charge imbalance on a shared return, pC | as above, VSS on 0.45 Ohm shared with 99 channels | 28.8 ± 13, worst 44.6 | 26.3 ± 12, worst 41.8 | 30.3 ± 14, worst 46.1 | at most 94 pC | extracted core |
| charge error of a co-simulated pulse, % | code 21, worse phase | 1.63 | 2.46 | 0.762 | at most 10 % | extracted core |
| settling of a full-scale step, ns | to 1 LSB, worse phase | - | 319 | - | at most 1000 ns | extracted core |
| power, both supplies, uW | code 31, worse phase | 652 | - | - | at most 1300 uW | extracted core |
| idle channel current, nA | both supplies (stretch) | - | - | 21.5 | at most 100 nA | extracted core |
| least saturation margin, mV | vds - vdsat, codes 15, 16, 31 | 81.0 | 72.4 | 89.4 | at least 0 mV | extracted core |
| driver anodic-to-cathodic ratio error, % | sigma of 30 samples | 0.798 | 0.831 | - | at most 0.9 % | extracted multibias_array |
| shorting switch on-resistance, Ohm | ELEC at VMID | - | 894 | - | at most 2000 Ohm | schematic |
| level shifter delay, ns | worse edge, one phase switch | 1.90 | 2.38 | 1.64 | at most 20 ns | schematic |
| model against transistors, LSB | largest error, 32 codes | 0.00359 | 0.00469 | 0.00311 | at most 0.3 LSB | extracted core |

## Linearity and the model

DNL and INL use the endpoint LSB, (I31 - I0)/31, in each phase. The specification asks that at least 38 of 40 mismatch samples at slow_cold have DNL within 0.8 LSB in both phases and both full scales within 88 to 106 uA. In the run, the share was 1.000 of 40 samples (limit at least 0.95), with the worst DNL 0.51 LSB and the worst INL 0.41 LSB (extracted core).

The model predicts I(code, phase) = G(phase, Idac) x Idac / (1 + 9.88 kOhm / Rout(phase, Idac)), where Idac is the sum of the enabled bit currents, each taken at the summing node's real voltage. Its parameters come from block runs of the same corner (generator with channel_dac for the bit currents, output_driver alone for G and Rout, a mismatch run of the units, diodes, array units and mirror units for the sigmas of the draws), and it is judged against a separate 32-code transistor sweep of the whole circuit.

| model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model against transistors, largest error, LSB | 0.00359 | 0.00469 | 0.00311 |
| bit 0 error against 0.78125 uA, % | -1.38 | -2.45 | -0.724 |
| bit 1 error against 1.5625 uA, % | -1.39 | -2.33 | -0.613 |
| bit 2 error against 3.125 uA, % | -1.40 | -2.24 | -0.598 |
| bit 3 error against 6.25 uA, % | -1.50 | -2.27 | -0.696 |
| bit 4 error against 12.5 uA, % | -1.86 | -2.63 | -1.03 |
| driver gain G, anodic, code 31 | 4.00 | 4.00 | 4.01 |
| driver gain G, cathodic, code 31 | 4.02 | 4.02 | 4.03 |
| output resistance Rout, anodic, code 31, MOhm | 2.95 | 2.55 | 3.18 |
| output resistance Rout, cathodic, code 31, MOhm | 1.73 | 1.39 | 2.12 |
| share of 2000 draws with DNL within 1 LSB | 1.00 | 1.00 | 1.00 |
| predicted DNL, median, LSB | 0.167 | 0.177 | 0.153 |
| predicted DNL, 95th percentile, LSB | 0.353 | 0.368 | 0.326 |
| predicted DNL, worst of 2000, LSB | 0.593 | 0.613 | 0.546 |

The specification holds the model within at most 0.3 LSB of the transistors at every corner, and its predicted DNL within 1 LSB in at least 0.99 of 2000 draws (stretch).

![Model over transistors](datasheet/transfer.png)

Transfer curve of the transistors and the model at tt (cathodic current negative), and the model's error at every code and corner, filled for the anodic phase and open for the cathodic phase.

![DNL and INL of the 40 samples](datasheet/dnl_inl.png)

DNL and INL by code of the 40 mismatch samples at slow_cold, both phases, with the DNL limit of 0.8 LSB dashed.

![Worst DNL, samples and model draws](datasheet/dnl_spread.png)

Worst DNL of each channel at slow_cold: the model's 2000 draws (median 0.177, 95th percentile 0.368 LSB) beside the 40 transistor samples (median 0.185, largest 0.514 LSB). The samples come from the sign-off tool's mismatch draws of the whole circuit, the model's from the measured sigmas.

## Biphasic pulse

The whole circuit runs with the pulse sequencer co-simulated (Icarus through ngspice's d_cosim), its outputs reaching the analog cells through the kit's sky130_fd_sc_hd__buf_2. The pulse is code 21 with widths of 10, 5, 10 and 10 cycles at 1 MHz (cathodic, interphase, anodic, short). The charge error is each phase's charge against code times 3.125 uA times its width, and the imbalance is anodic minus cathodic charge.

| corner | cathodic charge error, % | anodic charge error, % | imbalance, pC | cathodic current, uA (turn-on peak) | anodic current, uA (turn-on peak) |
|---|---|---|---|---|---|
| tt | 1.08 | 1.63 | 3.60 | 64.7 (81.9) | 64.6 (69.7) |
| slow_cold | 2.03 | 2.46 | 2.86 | 64.1 (79.8) | 64.0 (68.2) |
| fast_hot | 0.106 | 0.762 | 4.31 | 65.3 (84.2) | 65.1 (71.9) |

The specification's limit on the worse charge error is at most 10 % at every corner. The turn-on peak lasts about 200 ns. It comes from the gate charge that the output mirror units give up when they leave triode at turn-on, as the design note "Output current overshoot at phase turn-on" describes.

![Co-simulated pulse at tt, code 21](datasheet/pulse.png)

Electrode current of the co-simulated pulse at tt, with the phase enables at the cell inputs. Cathodic current is negative.

## Settling

The bits step from 0 to 31 on the same edge as a phase enable, so the drawn cells move during the measured step. Settling runs from the 50% point of the enable to the last time the current leaves a 1 LSB band around its final value. At slow_cold the cathodic step settles in 319 ns and the anodic step in 159 ns (extracted core), against the specification's at most 1000 ns.

![Full-scale step at slow_cold](datasheet/settling.png)

Full-scale steps at slow_cold, with the 1 LSB band around the final current dashed.

## Charge balance

A full-scale pulse with 20 us phases and 5 us of interphase is integrated at the electrode over each phase, edges included, before the short. The imbalance is the magnitude of anodic minus cathodic charge, against the specification's at most 94 pC at every corner with mismatch (extracted core). A phase carries about 1,940 pC, so the limit is 4.85% of it.

| corner | samples | mean, pC | sigma, pC | worst, pC |
|---|---|---|---|---|
| tt | 10 | 14.6 | 8.5 | 26.2 |
| slow_cold | 10 | 13.2 | 9.5 | 31.1 |
| fast_hot | 10 | 16.1 | 7.9 | 26.7 |

![Charge imbalance of every sample](datasheet/charge.png)

Imbalance of every mismatch sample at each corner, with the limit dashed.

## Power and idle current

Power is drawn from both supplies by the generator and one channel at code 31, with the reference source hung from VDD. Idle current is one channel's own supply current after 20 us of idle, taken from a transient.

| figure | corner | value | limit |
|---|---|---|---|
| power, cathodic phase | tt | 339 uW |  |
| power, anodic phase | tt | 652 uW | at most 1300 uW |
| idle channel, VDD | fast_hot | 20.9 nA |  |
| idle channel, VDDH | fast_hot | 0.619 nA |  |
| idle channel, both supplies | fast_hot | 21.5 nA | at most 100 nA (stretch) |

In an array the generator's share is paid once, and every idle channel adds only its leakage.

## Pulse sequencer

The sequencer (`rtl/pulse_sequencer.sv`) runs at 1 MHz. A start runs SETUP (4 cycles, bits driven, short open), CATHODIC, INTERPHASE, ANODIC and SHORT for their programmed widths, then IDLE, where the electrode stays shorted and the bits are 0. A zero interphase or short width skips that phase.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 1 MHz, so every width is in microseconds |
| rst_n | in | 1 | asynchronous power-on reset, active low; outputs as in IDLE |
| start | in | 1 | request for one pulse, sampled on the clock |
| abort | in | 1 | ends the pulse with balanced charge, sampled on the clock |
| code | in | 5 | amplitude, sampled at the start |
| cathodic_width, interphase_width, anodic_width, short_width | in | 8 each | cycles, sampled at the start |
| bits | out | 5 | code from SETUP to the end of ANODIC, else 0 |
| cathodic, anodic, short | out | 1 each | phase enables, never two at once |
| busy | out | 1 | high from the start to the end of the short phase |
| refused | out | 1 | one-cycle pulse when a start is refused |

A start is refused when the cathodic and anodic widths differ or either is zero, because one cycle at full scale (96.9 pC) exceeds the charge-balance limit, and when it arrives while busy. An abort after n cycles of CATHODIC moves to ANODIC for exactly n cycles, then SHORT. An abort in INTERPHASE starts ANODIC at once, one in SETUP returns to IDLE, and one in ANODIC or SHORT changes nothing. rst_n is for power-on only.

The self-checking testbench, with Verilator's lint, made 140,425 checks and gave 0 failures (0 lint warnings among them) and 0 unknown output bits after reset (RTL in Icarus; limits at most 0 and at most 0). The lint waives only Verilator's warning that the port names abort and short are C++ words.

The stock OpenROAD flow on sky130hd places and routes the sequencer in 90.7 um by 90.7 um with 455 cells, fill and taps excluded. With a 5% derate on cells and nets, read on the final database with one corner loaded at a time:

| figure | slow (ss, -40 C, 1.60 V) | fast (ff, -40 C, 1.95 V) | limit |
|---|---|---|---|
| setup slack | 793 ns | 798 ns | at least 0 ns |
| hold slack | 1.04 ns | 0.149 ns | at least 0 ns |

Routing DRC and antenna violations: 0, against at most 0.

## Array use

One generator serves every channel of an array through the shared lines. A start charges the enabled unit gates of the starting channel from the VB lines, and every unit on a line then loses the same charge while the generator diode replaces it, whatever the line capacitance. The loss of a pulsing channel is therefore set by the number of starts that fall within its phase.

**Start rule.** At most 6 channels may start in any window as long as the longest phase in use, and never shorter than 20 us. Nothing on chip enforces the rule, so the system's scheduler must.

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| charge lost by a full-scale channel in its 20 us cathodic phase, 6 whole-channel starts on one edge, pC | 7.30 | 7.43 | 7.19 | at most 9.4 pC |
| least dip of the VB lines in the same runs, mV | 1.86 | 1.88 | 1.83 | at least 0.1 mV |

The loss per start at lower codes follows from the table below, `make array-record` with the array bench of commit 8ba90f8 (fast_hot bit runs on commit 5c53b46), outside CI. Each bit was started alone in eight channels in a 100 us phase, and each figure is the worst corner.

| start | first 19 us, pC | whole loss, pC |
|---|---|---|
| bit 0 | 0.206 | 0.237 |
| bit 1 | 0.247 | 0.260 |
| bit 2 | 0.279 | 0.288 |
| bit 3 | 0.313 | 0.329 |
| bit 4 | 0.358 | 0.389 |
| code 31 | 1.238 | 1.337 |

**VSSA strap.** Every active channel returns its DAC current on VSSA, and full scale falls as a channel's VSSA rises above the generator diodes' sources. The resistance from any tile to those sources must be at most 20 mOhm for phases up to 100 us, and its product with the longest phase in use at most 2 Ohm us beyond that, so VSSA must be strapped on upper metal across the array. A channel at the far end of 20 mOhm with 1023 further full-scale channels on the strap keeps a cathodic full scale of 93.6 uA at slow_cold, against 88 to 106 uA.

**Channel VSS.** The units' and diodes' bulks are on VSS, so a channel's VSS rise in its cathodic phase adds cathodic charge (3.5 to 3.8 pC per mV in nominal runs of the shared-return bench on commit 7d75919, outside CI). A channel's VSS may rise at most 6 mV above the generator's ground in its cathodic phase, from every cause. With the channel's VSS on 0.45 Ohm of return shared with 99 further full-scale channels (about 5.5 mV), the worst imbalance of 10 mismatch samples is 44.6 pC at tt, 41.8 pC at slow_cold, 46.1 pC at fast_hot, against at most 94 pC.

**Row ends.** The first tile of a row has no cascode beside its bit 0 unit, so every row of channel_dac tiles starts and ends with a dummy tile whose bits are tied to VSS.

## Layout

| cell | area | extracted wiring capacitance | sign-off | picture |
|---|---|---|---|---|
| multibias_array | 10,090 um2 | 1,802 fF | OPEN | ![multibias_array](multibias_array.png) |
| channel_dac | 453 um2 | 103 fF | PASS | ![channel_dac](channel_dac.png) |
| pulse_sequencer | 8,226 um2 |  | routed by the OpenROAD flow | ![pulse_sequencer](pulse_sequencer.png) |

multibias_array and channel_dac are drawn by Magic Tcl scripts, pass Magic's and the kit's KLayout DRC, match their schematics in netgen and are simulated as their extractions in every whole-circuit row. A sign-off of OPEN means that every failing row is listed under Open items. The other analog cells are simulated as schematics with estimated wire loads. The sequencer is placed and routed by the stock OpenROAD flow on sky130hd.

## Open items

These items of `signoff/pending` were open at the datasheet's run. Keys with colons are judged by the sign-off tool, the others are the project's own.

| item | state |
|---|---|
| `multibias_array:spec:bit_weight_error` | listed miss: 2.60% (bit 4) at slow_cold against the row's 2.5% (2.19% at tt, 1.68% at fast_hot). The term is channel-length modulation between each generator diode's drain at its own VBk and the channel units at the summing node (0.32 V at slow_cold), common to the five bits. Recorded so far: the same bench fed by an ideal 25 uA sink and cascode bias gives 2.61%, so the reference is not the cause; no circuit attempt is recorded, because the summing node cannot rise at slow_cold and the mend (each diode cascoded at the channel cascode's current density) changes the architecture and waits for the next design's review |
| `settle_ramp_miss` | listed miss: the settling measurement takes a ramp that moves less than the band over the last 5% of its window as settled (tests/test_post.py, strict xfail) |
