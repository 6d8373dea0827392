# DERSA

DERSA is a 5-bit biphasic current-stimulator DAC for a cortical visual-prosthesis chip in SKY130. It drives 3.125 uA steps up to 96.9 uA into each electrode. A shared multibias generator turns a 25 uA reference into five gate voltages, VB0 to VB4, at which five equal nfet_01v8 units carry 0.78125, 1.5625, 3.125, 6.25 and 12.5 uA. Each electrode channel therefore holds only those five units, their gate switches, one g5v0d10v5 cascode and a capacitor on their summing node, followed by a driver whose cascoded mirrors source four times the DAC current in the anodic phase and sink it in the cathodic phase, and a shorting switch. A SystemVerilog sequencer orders the cathodic, interphase, anodic and short phases. The multibias principle follows "Microelectronics Circuits for Neuronal Sensing and Stimulation: Multibias DAC Stimulator", section 2.1.

```
 bench 25 uA
     |
 +---v------------+ IARR, PC +-----------------+
 | bias_reference |--------->| multibias_array |
 +---+-----+----+-+          +--------+--------+
     |VCD  |VPC |VNC                  | VB0..VB4        shared lines, to every channel
 ====|=====|====|=====================|=================================================
     |     |    |                     |                  one channel
     |     |    |              +------v------+
     +-----|----|------------->| channel_dac |<--------- B[4:0]  (core logic)
           |    |              +------+------+
           |    |                     | IDAC (sink, 0 to 24.2 uA)
           |    |             +-------v-------+
           +----+------------>| output_driver |--- ELEC ---+--- 9.88 kOhm --- VMID
                              +---^-------^---+            |
                        CATH_H    |       | ANOD_H  +------+-------+
                                  |       |         | short_switch |--- VMID
                            +-----+-------+--+      +------^-------+
 CATH, ANOD, SHORT -------->| level_shifter x3|-------------+ SHORT_H
 (core logic)               +-----------------+
```

## Results

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 814ead1, which ran `signoff run` on the six configurations in `signoff/` (tables in `build/signoff/NAME/spec/table.md`). Every drawn cell, the generator's multibias_array and the whole channel (channel_dac, output_driver, short_switch and three level_shifter), is simulated there as its Magic extraction with wiring capacitance, and the generator's bias_reference and the kit's buffers as their schematics. signoff marks a whole-circuit row "met on the schematic" because bias_reference is not drawn. In the column "from", "extracted channel" means a run with every drawn cell extracted, "extracted CELL" a block row of that cell's own configuration, and "RTL" or "routed" the sequencer's testbench and flow. Mismatch rows use the kit's statistical models with the tool's fixed seeds. The datasheet, `doc/datasheet.md`, gives the same rows at each corner.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| full scale, anodic | 88 to 106 uA | 94.91 uA | slow_cold (96.67 at fast_hot) | extracted channel | met |
| full scale, cathodic | 88 to 106 uA | 94.38 uA | slow_cold (96.74 at fast_hot) | extracted channel | met |
| linearity, share of 40 samples | at least 0.95 | 1.00 | slow_cold, 40 samples | extracted channel | met |
| charge balance, code 31, 20 us phases | at most 94 pC | 33.9 pC | slow_cold sample 10, 30 samples over 3 corners | extracted channel | met |
| settling of a full-scale step | at most 1000 ns | 120 ns | slow_cold | extracted channel | met |
| power, both supplies, in either phase | at most 1300 uW | 577 uW | tt | extracted channel | met |
| model against transistors | at most 0.3 LSB | 0.0080 LSB | slow_cold (0.0053 at tt, 0.0043 at fast_hot) | model against the extracted channel | met |
| model DNL yield (stretch) | at least 0.99 | 1.000 | every corner, 2000 draws | model | met |
| idle channel current (stretch) | at most 100 nA | 22.2 nA | fast_hot | extracted channel | met |
| function at tt, code 21 | at most 10 % | 1.07 % | tt | extracted channel | met |
| function at every corner, code 21 | at most 10 % | 1.93 % | slow_cold | extracted channel | met |
| logic bench | 0 failures | 0 of 140,425 checks, 0 lint warnings | | RTL | met |
| reset test | 0 unknown outputs | 0 | | RTL | met |
| flow violations | 0 | 0 | | routed | met |
| flow setup slack, 5% derate | at least 0 ns | 792.9 ns | slow | routed | met |
| flow hold slack, 5% derate | at least 0 ns | 0.149 ns | fast | routed | met |

Rows of the project's own, in the same run:

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| headroom, least vds minus vdsat of every device that must saturate, codes 15, 16 and 31, both phases | at least 0 mV | 76 mV (the reference's PC sink cascode) | slow_cold | extracted channel | met |
| function at code 20 with a short width unlike the anodic width | at most 10 % | 1.06 % | tt | extracted channel | met |
| charge imbalance of a full-scale pulse aborted 10 us into its cathodic phase | at most 94 pC | 0.27 pC | tt | extracted channel | met |
| model's load loss against the transistors', ELEC held at VMID against 9.88 kOhm, every code and both phases | at most 0.05 LSB | 0.0080 LSB | slow_cold (0.0054 at tt, 0.0043 at fast_hot) | model against the extracted channel | met |
| delivered codes and phases that differ from the programmed code, pulses at codes 21, 10 and 4 through the co-simulated sequencer | 0 | 0 | every corner | extracted channel | met |
| worse phase's turn-on peak over its settled current, codes 1, 2 and 31 | at most 1.5 | 1.0245 | fast_hot, code 1 | extracted channel | met |
| largest drain-source voltage of the five channel units over a code 31 pulse started from the idle operating point, sequencer co-simulated | at most 1.98 V | 1.56 V (1.41 at tt, 1.26 at slow_cold) | fast_hot | extracted channel | met |
| charge imbalance with the channel's VSS on 0.45 Ohm of return shared with 99 further full-scale channels, the generator on its own ground | at most 94 pC | 54.1 pC | fast_hot sample 7, 30 samples over 3 corners | extracted channel | met |
| charge lost by a full-scale channel in its 20 us phase when 6 whole channels start on one edge, 20 mOhm of shared VSSA | at most 9.4 pC | 7.30 pC | slow_cold | extracted channel | met |
| least VB line dip in the same runs | at least 0.1 mV | 1.83 mV | fast_hot | extracted channel | met |
| cathodic full scale at the far end of 20 mOhm of VSSA with 1023 further full-scale channels | 88 to 106 uA | 93.80 uA | slow_cold | extracted channel | met |
| worse phase charge error at code 1 after 1 ms of idle | at most 10 % | 0.60 % | slow_cold | extracted channel | met |
| worse phase charge error at code 2 after 1 ms of idle | at most 10 % | 0.85 % | slow_cold | extracted channel | met |
| shorting switch on-resistance with ELEC at VMID, gates held at the rails | at most 2000 Ohm | 886 Ohm | slow_cold | extracted short_switch | met |
| level shifter delay, worse of rise and fall, loaded by one steering pair's gate switches | at most 20 ns | 3.66 ns | slow_cold | extracted level_shifter | met |
| sigma of the driver's anodic-to-cathodic ratio error, output_driver alone, 30 samples | at most 0.9 % | 0.38 % (0.35 % at tt) | slow_cold | extracted output_driver | met |
| generator bit-weight error, channel units at each VBk into the channel's own cascode, against their binary share of IARR | at most 2.5 % | 1.86 % (bit 4) | slow_cold (1.52 at tt, 1.10 at fast_hot) | extracted multibias_array | met |
| channel DAC sink current at code 31 into 1.75 V | 22 to 26.5 uA | 23.80 uA | slow_cold (24.13 at fast_hot) | extracted channel_dac | met |

The last five rows are the single-cell rows of `signoff/short_switch.toml`, `signoff/level_shifter.toml`, `signoff/output_driver.toml`, `signoff/multibias_array.toml` and `signoff/channel_dac.toml`. Each drawn cell passes Magic's full DRC and the kit's KLayout DRC with no error and matches its schematic in netgen. The level shifter and driver rows feed their cell from the other blocks' schematics (the generator, a kit buffer, two level shifters). The verdicts of that run were SIGNOFF PASS on all six configurations, with 27 of 27 rows and 6 of 6 planted faults on dersa and one planted fault each on multibias_array and output_driver.

The mismatch rows use the tool's fixed seeds over the extracted netlists. How the tool assigns its draws to devices was not checked, so a worst sample such as the charge balance's 33.9 pC is taken as a draw of the circuit's spread, not as a systematic term. Without mismatch the charge imbalance is 4.07 pC at tt, 10.87 pC at slow_cold and 1.06 pC at fast_hot (`signoff sim signoff/dersa.toml charge --samples 0`, commit 62ab824).

The model's largest error lies in its load term at every corner, so rows model_agreement and model_load read nearly alike. In the same run the transistors' largest load loss, which a model without its output resistance would miss, was 0.182 LSB at tt, 0.222 LSB at slow_cold and 0.153 LSB at fast_hot, each cathodic at code 31.

The bit-weight row holds a systematic term common to the five bits. Each generator diode has its drain at its own gate (VBk, 0.5 to 0.8 V), while the channel units sit at the summing node, and channel-length modulation of the L = 4 um unit over that difference takes 0.7 to 1.9% from each bit across the corners. The summing node follows VCD, which the VCD replica in bias_reference sets as a copy of the channel cascode standing on a triode drop. That drop was lengthened so that the node sits at 0.39 V at slow_cold, 0.43 V at tt and 0.50 V at fast_hot. At 0.32 V the row had read 2.60% at slow_cold, a miss. The note "Channel unit current against its generator diode" gives the runs. Cascoding each diode would remove the term, and it is left for the next redraw of the generator.

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints on every run. The corner crossings, run outside CI, are recorded in `doc/crossings.md`, and every block meets its row there.
## Layout

| cell | size | area | extracted wiring capacitance | drawn by | picture |
|---|---|---|---|---|---|
| multibias_array | 78.75 um by 128.125 um | 10,090 um2 | 1,802 fF | `layout/multibias_array.tcl` | `doc/multibias_array.png` |
| channel_dac | 34.32 um by 13.2 um | 453 um2 | 104 fF | `layout/channel_dac.tcl` | `doc/channel_dac.png` |
| output_driver | 34.32 um by 58.22 um | 1,998 um2 | 403 fF | `layout/output_driver.tcl` | `doc/output_driver.png` |
| short_switch | 8.58 um by 11.26 um | 97 um2 | 17.9 fF | `layout/short_switch.tcl` | `doc/short_switch.png` |
| level_shifter | 8.58 um by 11.26 um | 97 um2 | 17.3 fF | `layout/level_shifter.tcl` | `doc/level_shifter.png` |
| channel column | 34.32 um by 82.68 um | 2,838 um2 | | `layout/column/channel_column.tcl` | `doc/channel_column.png` |

Areas and wiring capacitances are the figures CELL.area_um2 and CELL.wiring_fF of each cell's own sign-off in the CI run named under Results, and the column's size is printed by `make column`. Every analog cell but the generator's bias_reference is drawn, and every cell of the channel, so the whole-circuit rows simulate an extracted channel.

The generator's 63 PMOS units and one dummy form an 8 x 8 common-centroid core inside a ring of 36 dummies, with the cascodes in three finger rows above and the five bias diodes in a row of their own. The placement map is in `doc/notes/multibias-array-placement.md`. The channel DAC is drawn as one tile of the electrode array: VB0 to VB4, VCD and VSSA run straight through on metal 3 and the rails on metal 1, so tiles abut east to west, the bits enter at the south edge and IDAC leaves at the north edge. Its tracks are given in `doc/notes/channel-dac-tile.md`. A MOS capacitor on the summing node fills the corner under the cascode and keeps the units' drains within the core range when the bits turn on from idle (design note "Summing node at turn-on from idle").

The output driver abuts the tile's north edge at the same pitch. Its PMOS mirror is one row with the input unit at the centre (D A A I A A D), and its NMOS mirror one row of the four diode and four output units, symmetric about its centre (D M M K K K K M M D), each unit its own instance and each row closed by dummies. The placement map, edges and the two drawings made against the 2,000 um2 budget are in `doc/notes/output-driver-placement.md`. Above the driver a control strip of four cells, a quarter of the pitch each, holds the ANOD, CATH and SHORT level shifters and the shorting switch, whose outputs and ELEC meet the driver's pins at its north edge.

`make column` places the leaves as one channel column, checks its joins with Magic's full rules (alone and with a second column to the east) and prints its bounding box. It is not a signed-off cell. The joins, the lines of the array row and the column's open ends are described in `doc/notes/channel-column.md`. A site of the array holds the column and, today, its own routed sequencer. The datasheet states the site's area against the budgets of the whole-channel plan: the driver at most 2,000 um2, the switch and three shifters at most 400 um2, the column at most 3,000 um2, and at most 3,800 um2 for a site after the array design, estimated as the column with the tile grown to 950 um2 and a per-channel logic cell of about 300 um2. Each is met (driver 1,998 um2, switch and shifters 386 um2, column 2,838 um2, site after the array design about 3,635 um2; with the routed sequencer of 8,226 um2 a site takes 11,063 um2 today). The pictures are made by `make pictures` (`dersa/layout_png.py`) from the built GDS.

## Output driver

The driver (`xschem/output_driver.sch`) takes IDAC, the channel DAC's sink current of up to 24.2 uA, into a cascoded PMOS input unit. Four PMOS output units copy it 1:4 and run whenever the bits are on. A pair of steering cascodes sends their current to ELEC in the anodic phase and, in every other phase, through a level-drop PMOS into four cascoded NMOS diode units. Four NMOS output units mirror the diodes 4:4. In the cathodic phase a second steering pair sends their current from ELEC, and in every other phase from VDDH through dump cascodes, so their drains never leave their level. The gain from IDAC is 4 in both phases, and both phases pass through the same PMOS output units, so their mismatch moves full scale but not the anodic-to-cathodic ratio.

| path | anodic | cathodic | SETUP and interphase |
|---|---|---|---|
| PMOS outputs, 4 x IDAC | to ELEC | to the NMOS diodes | to the NMOS diodes |
| NMOS outputs, 4 x IDAC | none (their diodes carry nothing) | from ELEC | from VDDH |
| current from VDDH | 5 x IDAC | 5 x IDAC | 9 x IDAC |
| current returned on VSS | none | 8 x IDAC | 8 x IDAC |

Each steering pair switches make-before-break: the cascode that turns on has gate switches of W 6 um, and the one that turns off is pulled to its rail by a W 0.42, L 4 um device, so no output unit enters triode at a phase edge and the phases turn on without a peak (row turn_on_peak). The driver needs no control beyond the CATH and ANOD enables and their level shifters.

The driver holds 47 devices and 956 um2 of gate (`python3 -m dersa.area build/xschem/output_driver.spice output_driver`) in a drawn cell of 1,998 um2, against 4,273 um2 of gate for the earlier driver, whose cathodic path ran through a one-unit PMOS copy into one NMOS diode. The design note "Output driver topology" compares the two on block runs at every corner (`make driver-study`), and gives the reason for each size.

## Ports of dersa

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core |
| VDDH | supply | 3.0 to 3.6 V | driver |
| VSS | supply | 0 V | ground of the driver, level shifters and shorting switch |
| VSSA | supply | 0 V | quiet return of the channel units and the generator diodes, routed beside the VB lines |
| IREF | input | about 0.8 V | 25 uA sourced from VDD |
| VMID | input | VDDH/2 | return electrode |
| ELEC | output | 0.45 V to VDDH - 0.45 V | electrode |
| B0 to B4 | input | core logic | code, gated by the sequencer |
| CATH, ANOD, SHORT | input | core logic | phase enables |
| VB0 to VB4, VCD, VPC, VNC | output | bias | shared lines to the further channels of an array |

The shared lines are brought out because one generator serves every channel of an array. In the benches they carry the gates of 1023 further channels and an estimated 2 pF of line each.

## Model

`dersa/model.py` predicts the electrode current of every code in both phases from block runs of the same corner:

I(code, phase) = G(phase, Idac) x Idac / (1 + 9.88 kOhm / Rout(phase, Idac)), with Idac = I0 + sum over the enabled bits of (Ik - I0)

I0 is the DAC's current at code 0 and Ik its current with bit k alone. Each Ik is taken at the summing node's real voltage, which the whole code's current sets, so Idac is solved by iteration. The second factor is the share of the driver's current that its output resistance loses when the load moves ELEC away from VMID.

The bench `model` (`python3 -m dersa.model_bench`) runs five decks through the sign-off header and netlist at its corner. The bits, driver and both sweep decks run side by side, one ngspice thread each, and the mismatch deck follows the fit, whose node voltages it takes:

| deck | circuit | gives |
|---|---|---|
| `benches/model_bits.sp` | generator and channel_dac, IDAC held by the driver's input diode, each bit alone with an ideal sink on the summing node swept from 0 to 26 uA | Ik against the total DAC current |
| `benches/model_driver.sp` | generator and output_driver on an ideal input current, ELEC at VMID, then swung by up to 1.2 V | G and Rout of each phase against the input current |
| `benches/model_mismatch.sp` | 100 instances each of the channel unit and the generator diode at every VB line, of the generator's PMOS unit and of the driver's PMOS and NMOS mirror units, each held at its full-scale operating point, with the kit's mismatch on and a fixed seed | the relative current sigma of each device |
| `benches/model_sweep.sp` | the whole of dersa, 32 codes in both phases, the same circuit as the linearity bench (`benches/code_sweep.inc`) | the transistor currents that the model is judged against |
| `benches/model_hold.sp` | the same sweep with ELEC held at VMID by a zero-volt source beside the load, which then carries no current | the transistors' load loss, this sweep less the one above |

No parameter comes from the last two decks, whose results are read only after the fit. The bench prints `error_lsb`, the largest magnitude of model minus transistors over the 32 codes and both phases in units of 3.125 uA, and `load_error_lsb`, the largest magnitude of the model's load loss less the transistors' in the same unit. A code's load loss is its current with ELEC at VMID less its current into 9.88 kOhm. `load_error_code` and `load_error_cathodic` (1 for the cathodic phase, 0 for the anodic) give where the worst falls, and `load_loss_lsb` is the transistors' largest load loss. The bench also prints each bit's error against its binary share of 25 uA in %, G at codes 1 and 31 and Rout at codes 16 and 31 in each phase, and the measured sigmas. The yield estimate draws 2000 channels (seed 20261): each bit takes the mean of its PMOS branch over the 32 input units, the channel unit over its generator diode, the anodic gain the mean of the four PMOS output units over the input unit, and the cathodic gain the anodic gain times the mean of the four NMOS output units over the mean of the four NMOS diodes, because the cathodic phase runs through the same PMOS units. `dnl_yield` is the share of draws whose DNL, with the endpoint LSB, is within 1 LSB in both phases, printed with the median, 95th percentile and worst DNL. The bench also writes `model_transfer.dat` and `model_dnl.dat` into its run folder for the datasheet. A failed simulation, an error line in a log or a file that cannot be read ends the bench with a non-zero exit status. It took about 3 minutes a corner on one core before the held sweep was added, which takes about as long as the loaded sweep and adds about a fifth.

The loaded sweep alone says little about Rout. A model without it reads high by the whole load loss, at most 0.22 LSB (cathodic, code 31, slow_cold), which lies within the 0.3 LSB of row model_agreement. Row model_load therefore holds `load_error_lsb` within 0.05 LSB at every corner.

## Sequencer

`rtl/pulse_sequencer.sv` runs at 1 MHz, so every width is in microseconds. A start runs SETUP (4 cycles, bits driven, short open), CATHODIC, INTERPHASE, ANODIC and SHORT, then IDLE, where the electrode stays shorted and the bits are 0. A start with unequal or zero cathodic and anodic widths, or one that arrives while busy, is refused. An abort after n cycles of the cathodic phase moves to an anodic phase of exactly n cycles, then SHORT. An abort in INTERPHASE starts the anodic phase at once, and one in SETUP returns to IDLE. rst_n is for power-on only and leaves the outputs as in IDLE.

In the whole-circuit benches the sequencer is co-simulated through ngspice's d_cosim with Icarus (`rtl/sequencer_cosim.sv`, `benches/sequencer.inc`), and its outputs reach the analog cells through the kit's sky130_fd_sc_hd__buf_2. The include takes the code and the four widths as instance parameters. Its code steps to `code_after` at the time `code_change` and to `code_last` at `last_change`, which by default fall after the end of every bench.

### Delivered code

The bench `delivered_code` (`benches/delivered_code.sp`) checks the code path from the co-simulated sequencer to the electrode. It runs three pulses with 5 us phases, at codes 21, 10 and 4, and the code given to the sequencer changes halfway through each of the first two cathodic phases. The complementary codes 21 and 10 see every bit high and low and add up to full scale. The delivered code of a pulse in a phase is 31 times its charge over the sum of the charges of the pulses at 21 and 10 in that phase, rounded to the nearest integer, so the channel's gain error cancels. The figure `code_misses` counts the codes and phases whose delivered code differs from the code given, and row delivered_code holds it at 0 at every corner.

The delivered values of codes 21 and 10 add up to 31, so a miss of either appears in both. The two codes see a swap of any bit of code 21 (bits 0, 2 and 4) with any bit of code 10 (bits 1 and 3), and every bit stuck at 0 or 1 except bit 0 stuck at 0, which moves each of their delivered values by only a third of a code. Code 4 has bit 2 high and bit 4 low, so a swap of those two bits turns it into 16. The swaps that the three pulses do not see, bit 0 with bit 2 or 4 and bit 1 with bit 3, and bit 0 stuck at 0, are seen by rows function_code20, restart_code2 and restart_code1.

The figures below come from the CI run named under Results. Each entry is the delivered value before rounding, with the phase charge in pC. What remains off the code is the charge at turn-on and in the tail after each enable, under 1 pC a phase, which does not scale with the code.

| corner | misses | code 21, cathodic | code 10, cathodic | code 4, cathodic | code 21, anodic | code 10, anodic | code 4, anodic |
|---|---|---|---|---|---|---|---|
| tt | 0 | 20.967 (325.05) | 10.033 (155.54) | 4.028 (62.44) | 20.968 (323.95) | 10.032 (154.99) | 4.028 (62.22) |
| slow_cold | 0 | 20.964 (321.74) | 10.036 (154.03) | 4.028 (61.82) | 20.969 (321.25) | 10.031 (153.68) | 4.026 (61.68) |
| fast_hot | 0 | 20.971 (328.38) | 10.029 (157.05) | 4.027 (63.05) | 20.968 (326.71) | 10.032 (156.30) | 4.028 (62.76) |

### Testbench

The bench `logic` of `signoff/dersa.toml` (`python3 -m dersa.logic`, or `make logic`) lints the RTL with Verilator (`--lint-only -Wall`, with `pulse_sequencer` and `sequencer_cosim` each on top) and then runs `rtl/pulse_sequencer_tb.sv` in Icarus. Every lint warning counts as one failure and is added to the testbench's failed checks in the figure `failures`. The bench exits non-zero when a tool is missing, the testbench stops before its closing line, or a count cannot be read. The ports' names `abort` and `short` are C++ words, so the port list waives Verilator's SYMRSVDWORD warning (see `doc/notes/sequencer-lint-cpp-words.md`).

The testbench compares every pulse cycle by cycle with the expected runs of phases and with the code sampled at the start. It covers:
- widths 1, 20 and 255, with interphase and short widths of 0, 1 and 255,
- refused starts with zero widths and with widths unequal by one in both orders (1 against 2, 254 against 255), and a start on every busy edge of a pulse,
- an abort on every edge of a pulse and just after it, held aborts, and aborts in the first and last cycles of a 255-cycle cathodic phase,
- rst_n asserted in every state, both just after a clock edge and late in the cycle, held for three cycles with every input unknown, then a whole pulse after its release,
- on every clock edge and every mid-cycle point from the first reset on: CATH and ANOD never high together, SHORT never high with either, the bits at 0 outside a pulse (IDLE and SHORT), and the electrode shorted whenever the sequencer is idle.

`reset_unknowns` counts the output bits that are x or z at each of those points, every bit tested on its own, because Icarus 13 gives `$isunknown` of a concatenation as 1. In `signoff sim signoff/dersa.toml logic --corner tt` on a clean clone of commit 260cb14 the bench gave 0 failures, 0 lint warnings and 0 unknown output bits in 140,425 checks (RTL in Icarus, 1.6 s).

### Layout flow

The bench `flow` (`python3 -m dersa.flow`, or `make flow`) takes `rtl/pulse_sequencer.sv` through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on platform sky130hd, with `flow/config.mk` and `flow/constraint.sdc`, into `build/flow`, which it empties first. The flow repairs with two corners, slow (sky130_fd_sc_hd__ss_n40C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95). OpenROAD then reads `6_final.odb` once for the router's DRC check and the antenna check, and once for each corner with that corner's Liberty alone and parasitics extracted by the kit's OpenRCX rules (max for slow, min for fast). The figures `setup_slack_ns` and `hold_slack_ns` are the worse of the two corners. The bench exits non-zero when the flow fails, a report is missing or a figure cannot be read.

| constraint | value |
|---|---|
| clock | clk, 1000 ns |
| clock uncertainty | 0.25 ns |
| input delay | at most 200 ns, at least 0 ns, from the clock at a register of the block |
| output delay | at most 200 ns, at least 0 ns, from the same pin |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 10 fF |
| derate | 0.95 early and 1.05 late, on cells and nets |

The port delays count from the clock as it reaches the block's registers, because the core logic that drives and reads the ports sits on the same balanced tree (see `doc/notes/flow-hold-port-budgets.md`).

In `signoff sim signoff/dersa.toml flow --corner tt` on a clean clone of commit 260cb14 (the routed layout, extracted by OpenROAD, 110 s on two cores):

| figure | slow | fast |
|---|---|---|
| setup slack | 792.94 ns | 797.77 ns |
| hold slack | 1.038 ns | 0.149 ns |

| figure | value |
|---|---|
| routing DRC and antenna violations | 0 |
| die | 90.695 um by 90.695 um, 8,226 um2 |
| core | 7,408 um2 |
| cells, without fill and tap cells | 455 (58 flip-flops, 10 clock buffers, 156 buffers from timing repair), 4,952 um2 |

`make flow-picture` renders the routed block's metal layers into `doc/pulse_sequencer.png`.

## Array use

A start of a channel charges each enabled unit gate (about 0.13 pF) from its VB line. The generator diode of that line then carries less current until it has replaced the charge, and every unit on the line, the same device at the same gate voltage, loses the same charge whatever the line capacitance. What a pulsing channel loses is therefore set by the number of starts that fall in its phase, not by their average rate.

The array bench (`benches/array.sp`) measures that loss on a full-scale channel in its cathodic phase. The generator sits on the diodes' ground with its line loads, and the victim and eight further channels share one VSSA strap of 20 mOhm back to it. Each further channel is an instance of `channel`, whose cells are extracted as the victim's, with its own kit buffers, 9.88 kOhm load and pad, and is started as the sequencer starts a pulse: its bits rise and its short opens on one edge 1 us into the victim's phase, and its cathodic enable follows four cycles later. Channels above the count stay idle. The figure is the victim's cathodic charge at the electrode against that of a run in which every further channel stays idle, and the bench also prints the dip of each VB line. The tables come from the three `signoff sim` commands of `make array-record`, run on commit cdd2bdd.

| starts on one edge | phase | lost charge at tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 6 | 20 us | 7.20 pC | 7.24 pC | 7.14 pC |
| 6 | 100 us | 7.84 pC | 7.94 pC | 7.74 pC |
| 7 | 20 us | 8.40 pC | 8.44 pC | 8.33 pC |
| 7 | 100 us | 9.15 pC | 9.27 pC | 9.03 pC |
| 8 | 20 us | 9.60 pC | 9.65 pC | 9.52 pC |
| 8 | 100 us | 10.46 pC | 10.59 pC | 10.32 pC |

The loss is linear in the count, 1.21 pC a start in a 20 us phase and 1.32 pC over a 100 us phase at slow_cold. Each bit was measured alone with eight starts of that bit in a 100 us phase. The table gives the loss per start at the electrode, the worst of the three corners, in the first 19 us after the start and over the whole phase. VB0 recovers slowest, so part of a bit-0 loss falls after a 20 us phase. The losses are nearly equal across bits because every unit has the same gate.

| start | first 19 us | whole loss |
|---|---|---|
| bit 0 | 0.189 pC | 0.227 pC |
| bit 1 | 0.229 pC | 0.249 pC |
| bit 2 | 0.260 pC | 0.278 pC |
| bit 3 | 0.294 pC | 0.320 pC |
| bit 4 | 0.339 pC | 0.384 pC |
| code 31, from the six-start cases | 1.206 pC | 1.323 pC |

Every worst is at slow_cold. A single bit's start also carries the short and cathodic-enable edges and its channel's current on the strap, so the five bits add to 1.46 pC, a little more than a full-scale start.

At most 6 channels may start in any window as long as the longest phase in use, and never shorter than 20 us. Six full-scale starts in a phase cost a full-scale channel at most 7.24 pC in a 20 us phase and 7.94 pC over a 100 us phase (slow_cold), within 9.4 pC, a tenth of the charge-balance limit. Starts in earlier windows add what they lose more than one window after they happen. For 20 us windows that is at most 0.12 pC a start (the whole loss less its first 19 us), and for 100 us windows only the strap term of the channels still in their pulse, 0.06 pC a start, so six starts in each earlier window keep the whole loss near 7.9 pC and 8.3 pC. Seven starts cost 9.27 pC over a 100 us phase, and the strap terms of seven starts in the window before take that past 9.4 pC. Starts at lower codes can be counted by the table above. For 1000 sites the rule allows 300, 60 and 30 pulses per second a site with 20, 100 and 200 us windows.

The rule replaced an earlier limit of 0.5 starts per microsecond, which let 10 starts fall in one 20 us phase. At the rule's average of 0.3 starts per microsecond, the start_rate bench at tt (`signoff sim signoff/dersa.toml start_rate --corner tt --at start_period=3.333u`, commit 2397219) sags VB0 by 0.94 mV over 100 us and lowers bit 0 of a channel already pulsing by 1.85%.

### VSSA strap

Every active channel returns its DAC current (24.2 uA at full scale) on VSSA, and full scale falls by about 1.3% per mV of VSSA above the generator diodes' sources. The resistance from any tile to the diodes' sources must be at most 20 mOhm, with phases of at most 100 us. For longer phases the budget falls in proportion, so that its product with the longest phase stays within 2 Ohm us (8 mOhm at the sequencer's longest phase of 255 us). The tile's own VSSA line (1.4 um of metal 3, about 1.2 Ohm a tile, estimated) cannot carry this, so VSSA must be strapped to the generator on upper metal across the array.

The budget comes from the array bench. A start's DAC current on a shared strap costs the victim for as long as both are in their phase, which the same bench measured with a strap of 0.1 Ohm (`make array-record`, commit cdd2bdd):

| six starts on one edge | phase | 20 mOhm | 0.1 Ohm | per start per Ohm |
|---|---|---|---|---|
| tt | 100 us | 7.84 pC | 9.19 pC | 2.8 pC |
| slow_cold | 100 us | 7.94 pC | 9.32 pC | 2.9 pC |
| fast_hot | 100 us | 7.74 pC | 9.01 pC | 2.6 pC |
| slow_cold | 20 us | 7.24 pC | 7.50 pC | 0.54 pC |

At 20 mOhm the strap adds 0.06 pC a start to a 100 us phase, which the rule above allows for, while at 0.1 Ohm six starts alone cost 9.32 pC. With every one of 1023 further channels at full scale on the same 20 mOhm, the far tile's VSSA rises by 0.48 mV and its cathodic full scale is 93.62 uA at slow_cold, against 94.21 uA with the strap carrying only the array bench's own channels (row array_far_tile, `benches/array_far.sp`, in the CI run named under Results, and the array bench's idle case in `make array-record`).

### Channel VSS

The channel units and the generator diodes have their bulks on VSS. A channel's VSS carries its cathodic current and that of every channel sharing its return, while the generator's does not, so a VSS rise in the cathodic phase lowers the units' threshold and adds cathodic charge. The shared-return bench (`benches/charge_return.sp`) keeps the generator on its own ground and puts the channel's VSS on a return that also carries 99 further full-scale channels. Nominal runs at three return resistances (`signoff sim signoff/dersa.toml charge_return --corner tt,slow_cold,fast_hot --samples 0 --at return_ohm=0.15,0.45,1.0`, and the charge bench with `--samples 0` for the ideal ground, commit cdd2bdd). The imbalance is signed here, cathodic less anodic charge:

| shared return | VSS rise in the cathodic phase | imbalance at tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ideal | 0 | -3.6 pC | -10.6 pC | 1.4 pC |
| 0.15 Ohm | 2.9 mV | 9.5 pC | 2.7 pC | 13.8 pC |
| 0.45 Ohm | 8.7 to 8.9 mV | 36.4 pC | 29.8 pC | 39.3 pC |
| 1.0 Ohm | 19.8 to 20.2 mV | 88.3 pC | 81.8 pC | 88.3 pC |

The steered driver returns eight times the DAC current on VSS in the cathodic phase (its NMOS diodes and outputs) and almost nothing in the anodic phase, so the same return rises 60% more than it did with the earlier driver (5.5 mV at 0.45 Ohm). The rise costs 4.3 to 4.7 pC of imbalance per mV. A channel's VSS may rise at most 9.0 mV above the generator's ground in its cathodic phase, from every cause, including the cathodic currents of channels that start beside it. That is the highest rise of the case of row charge_shared_return over its 30 mismatch samples (8.5 to 9.0 mV), whose nominal imbalance is at most 39.3 pC and whose worst of 30 mismatch samples is 54.1 pC (the CI run named under Results). With the array rule's 9.4 pC that leaves about 30 pC of the 94 pC limit. Units and diodes in an isolated p-well tapped to VSSA would remove the term.

### Rows of tiles

The first channel_dac tile at the west end of a row has no cascode beside its bit 0, which every other tile's bit 0 has, so each row of tiles starts with a dummy tile with its bits tied to VSS. A dummy tile also ends each row at the east, so that both ends are alike. The design note "Channel DAC tile", section Matching, sets out which units face which neighbours.

### In CI

The tables above are from `make array-record` on commit cdd2bdd, when only channel_dac of the channel was drawn, and were not run again with the drawn channel. In the CI run named under Results, with the whole channel extracted, six starts cost 7.30 pC at slow_cold, against 7.24 pC in the record, and the far tile's full scale is 93.80 uA. Row array_starts holds six starts in a 20 us phase at every corner, row array_vb_dip holds the least VB line dip of the same runs at 0.1 mV or more, and row array_far_tile holds the far tile's full scale at slow_cold. The other cases take 140 to 550 s a run on a loaded machine and are made outside CI by `make array-record`, which writes them to `build/record`.

## Building and testing

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus shim, xschem, Magic, netgen and KLayout, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with numpy (and the klayout module for the pictures), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the layouts, builds the sequencer, and runs the whole circuit at the typical corner (full scale and the co-simulated pulse), printing its figures |
| `make layout` | runs each cell's Magic script in `build/layout`, writing its GDS |
| `make column` | places the drawn leaves as one channel column, checks its joins with Magic's full DRC and prints its bounding box |
| `make pictures` | renders the layout pictures in `doc/` from the built GDS |
| `make test` | builds the column, prints the open items, runs the pytest suite of the `dersa` package, and runs `signoff run` on every configuration in `signoff/` |
| `make -C rtl bench` | runs the sequencer's self-checking testbench in Icarus |
| `make logic` | lints the sequencer in Verilator and runs its testbench, as the bench `logic` does |
| `make flow` | takes the sequencer through the OpenROAD flow into `build/flow` and checks the final database, as the bench `flow` does |
| `make flow-picture` | renders `doc/pulse_sequencer.png` from the flow's GDS |
| `make datasheet RUN=CLONE` | writes `doc/datasheet.md` and its plots from the finished CI run of a clean clone (installs matplotlib if it is missing) |
| `make array-record` | runs the array bench's cases outside CI (6, 7 and 8 starts, each bit alone, 100 us phases, a 0.1 Ohm strap) with `signoff sim` |
| `make driver-study` | runs the driver study outside CI, the steered driver against the earlier one at codes 1, 2 and 31 and over 30 mismatch samples, into `build/record` |

`.ci/run` installs the Python packages it uses and calls `make test`.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project and its build, and must turn a passing check into a failing one.

| patch | slip | caught by | in the run above |
|---|---|---|---|
| `tests/faults/anodic_shifter_swapped.patch` | the anodic level shifter's outputs wired the wrong way round in `spice/channel.sp` | row fullscale_anodic (`signoff/dersa.toml`) | caught, anodic full scale near 0 uA at the three corners |
| `tests/faults/array_placement_slip.patch` | a bit 3 unit in a bit 4 place of the array's placement map | lvs (`signoff/multibias_array.toml`) | caught |
| `tests/faults/driver_drains_exchanged.patch` | the drains of the output driver's MNCE[0] and MNCD[0] cascodes exchanged in `layout/output_driver.tcl`, so one of the four NMOS outputs sinks from VDDH in the cathodic phase and from ELEC in every other phase (an exchange of an MND and an MNK unit would not show, because the eight units are alike) | lvs (`signoff/output_driver.toml`) | caught |
| `tests/faults/channel_bits_swapped.patch` | code bits 3 and 4 swapped at the channel DAC in `spice/channel.sp`, which leaves full scale unchanged | row model_agreement (`signoff/dersa.toml`): the block runs drive channel_dac directly, the sweep goes through the channel | caught, 7.84 to 7.98 LSB at the three corners |
| `tests/faults/abort_balance_short.patch` | an abort in the cathodic phase balanced by an anodic phase one cycle short, in `rtl/pulse_sequencer.sv` | row logic_bench (`signoff/dersa.toml`) | caught, 18 failures |
| `tests/faults/sequencer_bits_swapped.patch` | bits 0 and 1 swapped on the sequencer's output bridge in `benches/sequencer.inc`, which turns code 21 into 22 and leaves the function row within its limit (4.20 %, 3.24 % and 5.18 % at tt, slow_cold and fast_hot in `signoff sim` on a patched copy of commit c6847b4, with the earlier driver) | row delivered_code (`signoff/dersa.toml`) | caught, 4 misses at each of the three corners |
| `tests/faults/starter_bits_unconnected.patch` | the array bench's starting channels' bit buffers fed from their anodic source, so their bits never rise | row array_vb_dip (`signoff/dersa.toml`) | caught, least dip 0.0016 to 0.0031 mV at the three corners |
| `tests/faults/model_rout_dropped.patch` | the driver's output resistance left out of the model's output current in `dersa/model.py` | row model_load (`signoff/dersa.toml`): the model then reads high by the whole load loss, which row model_agreement allows | caught, 0.153 to 0.222 LSB at the three corners. Earlier, `signoff sim signoff/dersa.toml model -j 2 --corner tt,slow_cold,fast_hot` on a patched copy of commit b02ee4e showed row model_agreement passing at the same time |

## CPU

The time of every simulation in the CI run named under Results, taken from the timestamps of each run's files. Each run is one ngspice thread, or one flow of two cores, eight at a time on eight cores. A model run holds its decks side by side (bits, driver and both sweeps, then the mismatch deck), and its time is the wall time of the run. Benches of the block configurations are named with their configuration.

| bench | runs | seconds a run | seconds |
|---|---|---|---|
| linearity | 40 | 32 | 1,273 |
| charge | 30 | 32 | 971 |
| charge_return | 30 | 28 | 835 |
| array | 3 | 207 | 621 |
| driver_ratio (output_driver) | 60 | 5 | 321 |
| model | 3 | 91 | 273 |
| array_far | 1 | 216 | 216 |
| pulse | 3 | 61 | 183 |
| delivered_code | 3 | 60 | 179 |
| flow | 1 | 170 | 170 |
| turn_on | 9 | 18 | 158 |
| settle | 1 | 55 | 55 |
| fullscale | 3 | 17 | 50 |
| unit_drain | 3 | 12 | 36 |
| abort | 1 | 36 | 36 |
| pulse_code20 | 1 | 34 | 34 |
| power | 1 | 31 | 31 |
| headroom | 3 | 9 | 28 |
| restart_code2 | 1 | 22 | 22 |
| level_shift (level_shifter) | 3 | 7 | 20 |
| restart_code1 | 1 | 20 | 20 |
| idle | 1 | 11 | 11 |
| dac_fullscale (channel_dac) | 3 | 4 | 11 |
| bit_weights (multibias_array) | 3 | 1 | 3 |
| logic | 1 | 3 | 3 |
| short_switch (short_switch) | 1 | 0 | 0 |
| total | 210 | | 5,559 |

The spec check of dersa took 737 s of wall time, its six planted faults 656 s (they run side by side, and the starting-channel fault, whose array bench took 654 s at its three corners, sets the time), the block configurations 9 s or less each but output_driver, whose 60 driver_ratio runs took 45 s, and the whole of `.ci/run` 25 min 10 s on eight cores. The CI run of commit b567994 took 45 min 47 s, with 12,723 s in the same table, on a machine where each bench took two to three times as long a run, over the 30-minute aim that CI keeps (`signoff/pending`, row ci_time).

Every point of the DC sweeps (linearity and the model's decks) reaches its solution only through ngspice's dynamic gmin stepping. A shunt on every node (rshunt 1e7 to 1e12 Ohm), other abstol, vntol, itl2 and gminsteps settings, the KLU solver, the kit buffers removed and the layouts left unextracted were each tried on eight points of the linearity deck, and none removed it. On a slow_cold linearity sample the fallback stays at the first point of each sweep once the driver and the level shifters are taken out and IDAC is held by a voltage source, and returns with either of them in, so its cause lies there but is not known. The DC decks now set `noopiter` and `itl2=10`, which skip the direct Newton tries that fail before every fallback: one linearity sample at tt took 53 s against 82 s, with a byte-identical output file.

Outside CI, `make driver-study` took 18 minutes of wall time with JOBS=4 on commit af20e65, and `make array-record` took 95 minutes of wall time with JOBS=5 on commit cdd2bdd, part of it beside the crossing runs.

## Folders

| folder | contents |
|---|---|
| xschem | leaf schematics |
| spice | generator, channel and the top cell dersa |
| rtl | pulse sequencer, its d_cosim wrapper and testbench |
| layout | Magic Tcl scripts of the drawn cells, and in column/ the script that places one channel's leaves |
| flow | OpenROAD flow configuration, constraints and the final database's checks |
| benches | ngspice decks and their includes |
| dersa | Python package: measurements that the benches use, the model and its bench, the datasheet writer, layout pictures |
| signoff | configuration, the locked limits copy, open items |
| tests | pytest, with cases/ and the planted faults in faults/ |
| doc | design review, corner crossings, design notes and layout pictures |
