# Corner crossings

The three corners of the specification pair slow process with low supplies and cold, and fast process with high supplies and hot. The crossings below take the other combinations that the ranges allow, and each block's shortest bench, with the whole circuit's fullscale, headroom and pulse benches, was run once at each of them. multibias_array and channel_dac are simulated as their extractions and every other cell as its schematic, as in CI. The runs are `signoff sim CONFIG BENCH --corner CORNER --at ...` on commit 00328f5, one crossing at a time:

| crossing | process, temperature | VDD, VDDH | command options |
|---|---|---|---|
| slow, cold, high driver supply | ss, 0 C | 1.62 V, 3.6 V | `--corner slow_cold --at vddh=3.6` |
| fast, hot, low supplies | ff, 70 C | 1.62 V, 3.0 V | `--corner fast_hot --at vdd=1.62 --at vddh=3.0` |
| slow, hot, low supplies | ss, 70 C | 1.62 V, 3.0 V | `--corner slow_cold --at temp=70` |

The generator's row was run again on commit d8f91c3, after its bench took the summing node from the channel's own cascode at VCD. That bench draws VCD and IARR from bias_reference and holds the cascode's drain on a copy of the driver's input diode, so it uses VDDH and takes the same options as the other benches.

## Results

| block | bench, figure | limit | ss 0 C 1.62 / 3.6 V | ff 70 C 1.62 / 3.0 V | ss 70 C 1.62 / 3.0 V |
|---|---|---|---|---|---|
| multibias_array | bit_weights, worst bit-weight error | at most 2.5 % | 2.43 % | 1.85 % | 1.75 % |
| channel_dac | dac_fullscale, sink current at code 31 | 22 to 26.5 uA | 23.65 uA | 23.87 uA | 23.89 uA |
| short_switch | short_switch, on-resistance at VMID | at most 2000 Ohm | 493 Ohm | 677 Ohm | 955 Ohm |
| level_shifter | level_shift, worse delay | at most 20 ns | 2.11 ns | 2.07 ns | 2.67 ns |
| output_driver | driver_ratio, sigma of the ratio error, 10 samples | at most 0.9 % | 0.66 % | 0.57 % | 0.56 % |
| bias_reference and the whole circuit | headroom, least vds minus vdsat | at least 0 mV | 75.9 mV | 79.1 mV | 71.6 mV |
| whole circuit | fullscale, anodic and cathodic | 88 to 106 uA | 94.48, 94.77 uA | 95.18, 95.34 uA | 95.19, 95.31 uA |
| whole circuit | pulse, worst phase charge error at code 21 | at most 10 % | 2.26 % | 1.42 % | 1.40 % |

Every block works and meets its row at every crossing. The generator's bit-weight error follows the summing node, which the channel's cascode holds at 0.335 V, 0.399 V and 0.415 V at the three crossings. Each generator diode has its drain at its own gate (VB4 is 0.77 to 0.82 V), while the channel unit's drain sits at the summing node, and channel-length modulation of the L = 4 um unit over that difference takes 1.0 to 2.6% from every bit. The lowest summing node is at the slow_cold corner itself (0.321 V), where the row misses with 2.60%, so the miss is listed in `signoff/pending` under that row. With the drain held at a fixed 0.35 V, the earlier bench had read 2.53% at ss, 70 C and 2.25% at slow_cold. The mend is to hold each diode's drain near the summing node with a cascode at VCD, which adds a port and five devices to multibias_array and changes the architecture, so it waits for a design review.

The passive crossing has nothing to vary. The IP holds no kit resistor or capacitor, and the extracted wiring capacitance is the same netlist at every corner in these runs, so no passive corner can be set against the transistors. It was not run.
