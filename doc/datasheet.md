# DERSA datasheet

Written by `make datasheet` (the module `dersa.datasheet`) from the CI run of `.ci/run` on a clean clone of commit 2397219. Every figure below comes from that run unless its line names another. Change the generator, never this file.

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

Sign-off verdicts of that run: dersa PASS, multibias_array PASS, channel_dac PASS. Items still open are listed under Open items.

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
| full-scale current, anodic, uA | code 31 | 95.6 | 94.8 | 96.5 | 88 to 106 uA | extracted core |
| full-scale current, cathodic, uA | code 31 | 95.8 | 94.8 | 96.9 | 88 to 106 uA | extracted core |
| channel DAC sink current, uA | code 31, IDAC at 1.75 V | 24.0 | 23.8 | 24.1 | 22 to 26.5 uA | extracted channel_dac |
| generator bit-weight error, % | worst bit, against its binary share of IARR | 1.52 | 1.86 | 1.10 | at most 2.5 % | extracted multibias_array |
| charge imbalance, pC | code 31, 20 us phases, 10 samples | 14.7 ± 8.5, worst 26.3 | 13.2 ± 9.5, worst 31.2 | 16.2 ± 8.0, worst 26.8 | at most 94 pC | extracted core |
| charge imbalance on a shared return, pC | as above, VSS on 0.45 Ohm shared with 99 channels | 29.0 ± 13, worst 44.9 | 26.5 ± 12, worst 42.0 | 30.5 ± 14, worst 46.4 | at most 94 pC | extracted core |
| charge error of a co-simulated pulse, % | code 21, worse phase | 1.06 | 1.84 | 0.413 | at most 10 % | extracted core |
| settling of a full-scale step, ns | to 1 LSB, worse phase | - | 318 | - | at most 1000 ns | extracted core |
| power, both supplies, uW | code 31, worse phase | 655 | - | - | at most 1300 uW | extracted core |
| idle channel current, nA | both supplies (stretch) | - | - | 21.5 | at most 100 nA | extracted core |
| least saturation margin, mV | vds - vdsat, codes 15, 16, 31 | 79.9 | 71.2 | 88.3 | at least 0 mV | extracted core |
| driver anodic-to-cathodic ratio error, % | sigma of 30 samples | 0.798 | 0.831 | - | at most 0.9 % | extracted multibias_array |
| shorting switch on-resistance, Ohm | ELEC at VMID | - | 894 | - | at most 2000 Ohm | schematic |
| level shifter delay, ns | worse edge, one phase switch | 1.90 | 2.38 | 1.64 | at most 20 ns | schematic |
| model against transistors, LSB | largest error, 32 codes | 0.00435 | 0.00603 | 0.00362 | at most 0.3 LSB | extracted core |

## Linearity and the model

DNL and INL use the endpoint LSB, (I31 - I0)/31, in each phase. The specification asks that at least 38 of 40 mismatch samples at slow_cold have DNL within 0.8 LSB in both phases and both full scales within 88 to 106 uA. In the run, the share was 1.000 of 40 samples (limit at least 0.95), with the worst DNL 0.50 LSB and the worst INL 0.39 LSB (extracted core).

The model predicts I(code, phase) = G(phase, Idac) x Idac / (1 + 9.88 kOhm / Rout(phase, Idac)), where Idac is the sum of the enabled bit currents, each taken at the summing node's real voltage. Its parameters come from block runs of the same corner (generator with channel_dac for the bit currents, output_driver alone for G and Rout, a mismatch run of the units, diodes, array units and mirror units for the sigmas of the draws), and it is judged against a separate 32-code transistor sweep of the whole circuit.

| model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model against transistors, largest error, LSB | 0.00435 | 0.00603 | 0.00362 |
| bit 0 error against 0.78125 uA, % | -0.733 | -1.78 | -0.0901 |
| bit 1 error against 1.5625 uA, % | -0.825 | -1.74 | -0.0632 |
| bit 2 error against 3.125 uA, % | -0.885 | -1.70 | -0.105 |
| bit 3 error against 6.25 uA, % | -0.976 | -1.71 | -0.215 |
| bit 4 error against 12.5 uA, % | -1.19 | -1.88 | -0.447 |
| driver gain G, anodic, code 31 | 4.00 | 4.00 | 4.01 |
| driver gain G, cathodic, code 31 | 4.02 | 4.02 | 4.03 |
| output resistance Rout, anodic, code 31, MOhm | 2.89 | 2.50 | 3.13 |
| output resistance Rout, cathodic, code 31, MOhm | 1.70 | 1.37 | 2.09 |
| share of 2000 draws with DNL within 1 LSB | 1.00 | 1.00 | 1.00 |
| predicted DNL, median, LSB | 0.165 | 0.176 | 0.152 |
| predicted DNL, 95th percentile, LSB | 0.349 | 0.367 | 0.323 |
| predicted DNL, worst of 2000, LSB | 0.586 | 0.601 | 0.543 |

The specification holds the model within at most 0.3 LSB of the transistors at every corner, and its predicted DNL within 1 LSB in at least 0.99 of 2000 draws (stretch).

![Model over transistors](datasheet/transfer.png)

Transfer curve of the transistors and the model at tt (cathodic current negative), and the model's error at every code and corner, filled for the anodic phase and open for the cathodic phase.

![DNL and INL of the 40 samples](datasheet/dnl_inl.png)

DNL and INL by code of the 40 mismatch samples at slow_cold, both phases, with the DNL limit of 0.8 LSB dashed.

![Worst DNL, samples and model draws](datasheet/dnl_spread.png)

Worst DNL of each channel at slow_cold: the model's 2000 draws (median 0.176, 95th percentile 0.367 LSB) beside the 40 transistor samples (median 0.175, largest 0.500 LSB). The samples come from the sign-off tool's mismatch draws of the whole circuit, the model's from the measured sigmas.

## Biphasic pulse

The whole circuit runs with the pulse sequencer co-simulated (Icarus through ngspice's d_cosim), its outputs reaching the analog cells through the kit's sky130_fd_sc_hd__buf_2. The pulse is code 21 with widths of 10, 5, 10 and 10 cycles at 1 MHz (cathodic, interphase, anodic, short). The charge error is each phase's charge against code times 3.125 uA times its width, and the imbalance is anodic minus cathodic charge.

| corner | cathodic charge error, % | anodic charge error, % | imbalance, pC | cathodic current, uA (turn-on peak) | anodic current, uA (turn-on peak) |
|---|---|---|---|---|---|
| tt | 0.508 | 1.06 | 3.62 | 65.1 (82.2) | 64.9 (70.1) |
| slow_cold | 1.41 | 1.84 | 2.86 | 64.5 (80.1) | 64.4 (68.6) |
| fast_hot | 0.413 | 0.247 | 4.33 | 65.7 (84.5) | 65.5 (72.2) |

The specification's limit on the worse charge error is at most 10 % at every corner. The turn-on peak lasts about 200 ns. It comes from the gate charge that the output mirror units give up when they leave triode at turn-on, as the design note "Output current overshoot at phase turn-on" describes.

![Co-simulated pulse at tt, code 21](datasheet/pulse.png)

Electrode current of the co-simulated pulse at tt, with the phase enables at the cell inputs. Cathodic current is negative.

## Settling

The bits step from 0 to 31 on the same edge as a phase enable, so the drawn cells move during the measured step. Settling runs from the 50% point of the enable to the last time the current leaves a 1 LSB band around its final value. At slow_cold the cathodic step settles in 318 ns and the anodic step in 159 ns (extracted core), against the specification's at most 1000 ns.

![Full-scale step at slow_cold](datasheet/settling.png)

Full-scale steps at slow_cold, with the 1 LSB band around the final current dashed.

## Charge balance

A full-scale pulse with 20 us phases and 5 us of interphase is integrated at the electrode over each phase, edges included, before the short. The imbalance is the magnitude of anodic minus cathodic charge, against the specification's at most 94 pC at every corner with mismatch (extracted core). A phase carries about 1,940 pC, so the limit is 4.85% of it.

| corner | samples | mean, pC | sigma, pC | worst, pC |
|---|---|---|---|---|
| tt | 10 | 14.7 | 8.5 | 26.3 |
| slow_cold | 10 | 13.2 | 9.5 | 31.2 |
| fast_hot | 10 | 16.2 | 8.0 | 26.8 |

![Charge imbalance of every sample](datasheet/charge.png)

Imbalance of every mismatch sample at each corner, with the limit dashed.

## Power and idle current

Power is drawn from both supplies by the generator and one channel at code 31, with the reference source hung from VDD. Idle current is one channel's own supply current after 20 us of idle, taken from a transient.

| figure | corner | value | limit |
|---|---|---|---|
| power, cathodic phase | tt | 340 uW |  |
| power, anodic phase | tt | 655 uW | at most 1300 uW |
| idle channel, VDD | fast_hot | 20.9 nA |  |
| idle channel, VDDH | fast_hot | 0.621 nA |  |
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
| charge lost by a full-scale channel in its 20 us cathodic phase, 6 whole-channel starts on one edge, pC | 7.33 | 7.47 | 7.22 | at most 9.4 pC |
| least dip of the VB lines in the same runs, mV | 1.86 | 1.88 | 1.83 | at least 0.1 mV |

The loss per start at lower codes follows from the table below, `make array-record` on commit 2397219, outside CI. Each bit was started alone in eight channels in a 100 us phase, and each figure is the worst corner.

| start | first 19 us, pC | whole loss, pC |
|---|---|---|
| bit 0 | 0.206 | 0.238 |
| bit 1 | 0.247 | 0.260 |
| bit 2 | 0.279 | 0.288 |
| bit 3 | 0.313 | 0.329 |
| bit 4 | 0.360 | 0.391 |
| code 31 | 1.244 | 1.344 |

**VSSA strap.** Every active channel returns its DAC current on VSSA, and full scale falls as a channel's VSSA rises above the generator diodes' sources. The resistance from any tile to those sources must be at most 20 mOhm for phases up to 100 us, and its product with the longest phase in use at most 2 Ohm us beyond that, so VSSA must be strapped on upper metal across the array. A channel at the far end of 20 mOhm with 1023 further full-scale channels on the strap keeps a cathodic full scale of 94.2 uA at slow_cold, against 88 to 106 uA.

**Channel VSS.** The units' and diodes' bulks are on VSS, so a channel's VSS rise in its cathodic phase adds cathodic charge (3.5 to 3.8 pC per mV in nominal runs of the shared-return bench on commit 2397219, outside CI). A channel's VSS may rise at most 6 mV above the generator's ground in its cathodic phase, from every cause. With the channel's VSS on 0.45 Ohm of return shared with 99 further full-scale channels (about 5.5 mV), the worst imbalance of 10 mismatch samples is 44.9 pC at tt, 42.0 pC at slow_cold, 46.4 pC at fast_hot, against at most 94 pC.

**Row ends.** The first tile of a row has no cascode beside its bit 0 unit, so every row of channel_dac tiles starts and ends with a dummy tile whose bits are tied to VSS.

## Layout

| cell | area | extracted wiring capacitance | sign-off | picture |
|---|---|---|---|---|
| multibias_array | 10,090 um2 | 1,802 fF | PASS | ![multibias_array](multibias_array.png) |
| channel_dac | 453 um2 | 103 fF | PASS | ![channel_dac](channel_dac.png) |
| pulse_sequencer | 8,226 um2 |  | routed by the OpenROAD flow | ![pulse_sequencer](pulse_sequencer.png) |

multibias_array and channel_dac are drawn by Magic Tcl scripts, pass Magic's and the kit's KLayout DRC, match their schematics in netgen and are simulated as their extractions in every whole-circuit row. A sign-off of OPEN means that every failing row is listed under Open items. The other analog cells are simulated as schematics with estimated wire loads. The sequencer is placed and routed by the stock OpenROAD flow on sky130hd.

## Open items

These items of `signoff/pending` were open at the datasheet's run. Keys with colons are judged by the sign-off tool, the others are the project's own.

| item | state |
|---|---|
| `settle_ramp_miss` | listed miss: the settling measurement takes a ramp that moves less than the band over the last 5% of its window as settled (tests/test_post.py, strict xfail) |
