# Corner crossings

The three corners of the specification pair slow process with low supplies and cold, and fast process with high supplies and hot. The crossings below take the other combinations that the ranges allow, and each block's shortest bench, with the whole circuit's fullscale, headroom and pulse benches, was run once at each of them. multibias_array and channel_dac are simulated as their extractions and every other cell as its schematic, as in CI. The runs are `signoff sim CONFIG BENCH --corner CORNER --at ...` on commit 00328f5, one crossing at a time:

| crossing | process, temperature | VDD, VDDH | command options |
|---|---|---|---|
| slow, cold, high driver supply | ss, 0 C | 1.62 V, 3.6 V | `--corner slow_cold --at vddh=3.6` |
| fast, hot, low supplies | ff, 70 C | 1.62 V, 3.0 V | `--corner fast_hot --at vdd=1.62 --at vddh=3.0` |
| slow, hot, low supplies | ss, 70 C | 1.62 V, 3.0 V | `--corner slow_cold --at temp=70` |

The output driver was later replaced by the steered design (design note "Output driver topology"). On commit 2f23e59 every bench that holds the driver was run again at the three crossings, with the same commands: the whole circuit's headroom, fullscale and pulse, level_shift (whose load is now one steering pair), driver_ratio (10 samples), and the new turn_on bench at codes 1, 2 and 31. bit_weights, dac_fullscale and short_switch hold no part of the driver and were not run again; the bit-weight bench's copy of the driver's input unit changed size, and its CI figures did not move.

The summing node was earlier lifted by about 0.07 V (note "Channel unit current against its generator diode"). On commit 2397219 every bench that draws VCD from bias_reference was run again at the three crossings: the generator's bit_weights, channel_dac's dac_fullscale, and the whole circuit's headroom, fullscale and pulse. The short_switch, level_shift and driver_ratio benches do not use VCD (driver_ratio feeds the driver from an ideal current), so their figures are still those of commit 00328f5.

The driver, the shorting switch and the level shifters were then drawn, and on commit f3474d1 every bench that holds one of them was run again at the three crossings with all five drawn cells extracted: the whole circuit's headroom, fullscale, pulse and turn_on (codes 1, 2 and 31), and the block benches level_shift, short_switch and driver_ratio (10 samples) in their own configurations (`signoff sim signoff/CELL.toml BENCH ...` with the same options). bit_weights and dac_fullscale hold none of the newly drawn cells and were not run again. The table below gives both sets of runs, the drawn channel's in the last three columns.

The channel DAC tile then gained its summing node capacitor (design note "Summing node at turn-on from idle"). On commit d3f72e8 channel_dac's dac_fullscale and the whole circuit's new unit_drain bench were run at the three crossings, and unit_drain also at ff, 0 C with 1.98 V and 3.6 V (`--corner fast_hot --at temp=0`). The third table gives them. The whole circuit's headroom, fullscale, pulse and turn_on were not run again at the crossings.

## Results

| block | bench, figure | limit | ss 0 C 1.62 / 3.6 V | ff 70 C 1.62 / 3.0 V | ss 70 C 1.62 / 3.0 V |
|---|---|---|---|---|---|
| multibias_array | bit_weights, worst bit-weight error | at most 2.5 % | 1.76 % | 1.21 % | 1.13 % |
| channel_dac | dac_fullscale, sink current at code 31 | 22 to 26.5 uA | 23.81 uA | 24.02 uA | 24.03 uA |
| short_switch | short_switch, on-resistance at VMID | at most 2000 Ohm | 493 Ohm | 677 Ohm | 955 Ohm |
| level_shifter | level_shift, worse delay | at most 20 ns | 2.98 ns | 2.95 ns | 3.74 ns |
| output_driver | driver_ratio, sigma of the ratio error, 10 samples | at most 0.9 % | 0.54 % | 0.45 % | 0.44 % |
| bias_reference and the whole circuit | headroom, least vds minus vdsat | at least 0 mV | 75.9 mV | 50.5 mV | 53.0 mV |
| whole circuit | fullscale, anodic and cathodic | 88 to 106 uA | 95.03, 94.94 uA | 95.65, 95.36 uA | 95.68, 95.26 uA |
| whole circuit | pulse, worst phase charge error at code 21 | at most 10 % | 1.83 % | 1.08 % | 1.05 % |
| whole circuit | turn_on, worse phase's peak over settled, codes 1, 2 and 31 | at most 1.5 | 1.003 | 1.003 | 1.002 |

| block | bench, figure, drawn channel | limit | ss 0 C 1.62 / 3.6 V | ff 70 C 1.62 / 3.0 V | ss 70 C 1.62 / 3.0 V |
|---|---|---|---|---|---|
| short_switch | short_switch, on-resistance at VMID | at most 2000 Ohm | 484 Ohm | 664 Ohm | 947 Ohm |
| level_shifter | level_shift, worse delay | at most 20 ns | 3.29 ns | 3.24 ns | 4.14 ns |
| output_driver | driver_ratio, sigma of the ratio error, 10 samples | at most 0.9 % | 0.37 % | 0.33 % | 0.32 % |
| bias_reference and the whole circuit | headroom, least vds minus vdsat | at least 0 mV | 75.9 mV | 48.3 mV | 51.6 mV |
| whole circuit | fullscale, anodic and cathodic | 88 to 106 uA | 95.20, 95.10 uA | 95.91, 95.58 uA | 95.87, 95.42 uA |
| whole circuit | pulse, worst phase charge error at code 21 | at most 10 % | 1.69 % | 0.89 % | 0.92 % |
| whole circuit | turn_on, worse phase's peak over settled, codes 1, 2 and 31 | at most 1.5 | 1.021 | 1.019 | 1.016 |

| block | bench, figure, with the summing node capacitor | limit | ss 0 C 1.62 / 3.6 V | ff 70 C 1.62 / 3.0 V | ss 70 C 1.62 / 3.0 V | ff 0 C 1.98 / 3.6 V |
|---|---|---|---|---|---|---|
| channel_dac | dac_fullscale, sink current at code 31 | 22 to 26.5 uA | 23.81 uA | 24.02 uA | 24.03 uA | - |
| whole circuit | unit_drain, largest drain-source voltage of the channel units, code 31 pulse from idle | at most 1.98 V | 1.27 V | 1.51 V | 1.51 V | 1.34 V |

Every block works and meets its row at every crossing, as drawn too. The least headroom at the two hot crossings is the driver's cathodic output cascodes, 50.5 and 53.0 mV, where ELEC at full scale sits lowest (VDDH 3.0 V) and the hot units' drains highest; the VPC and VNC replicas' triode drops were shortened to leave them that much, from 22.7 and 24.9 mV with the circuits of commit af20e65. The generator's bit-weight error follows the summing node, which the channel's cascode holds at 0.409 V, 0.485 V and 0.508 V at the three crossings. Each generator diode has its drain at its own gate (VB4 is 0.77 to 0.82 V), while the channel unit's drain sits at the summing node, and channel-length modulation of the L = 4 um unit over that difference takes up to 1.8% from a bit there. The lowest summing node is at the slow_cold corner itself (0.394 V, 1.86%). Before the node was lifted the same bench read 2.43%, 1.85% and 1.75% at the three crossings and 2.60% at slow_cold, a miss.

The passive crossing has nothing to vary. The IP holds no kit resistor or capacitor, and the extracted wiring capacitance is the same netlist at every corner in these runs, so no passive corner can be set against the transistors. It was not run.

With the drawn channel the least headroom at the fast, hot crossing with low supplies is again the driver's cathodic output cascodes (MNCE), 48.3 mV, 2.2 mV below the schematic's. The turn-on peak at code 1 rose from about 1.003 to at most 1.021 of the settled current. Both stay far inside their rows, and neither was studied further.
