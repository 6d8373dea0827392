# Corner crossings

The three corners of the specification pair slow process with low supplies and cold, and fast process with high supplies and hot. The crossings below take the other combinations that the ranges allow, and each block's shortest bench, with the whole circuit's fullscale, headroom and pulse benches, was run once at each of them. multibias_array and channel_dac are simulated as their extractions and every other cell as its schematic, as in CI. The runs are `signoff sim CONFIG BENCH --corner CORNER --at ...` on commit 00328f5, one crossing at a time:

| crossing | process, temperature | VDD, VDDH | command options |
|---|---|---|---|
| slow, cold, high driver supply | ss, 0 C | 1.62 V, 3.6 V | `--corner slow_cold --at vddh=3.6` |
| fast, hot, low supplies | ff, 70 C | 1.62 V, 3.0 V | `--corner fast_hot --at vdd=1.62 --at vddh=3.0` |
| slow, hot, low supplies | ss, 70 C | 1.62 V, 3.0 V | `--corner slow_cold --at temp=70` |

The generator array does not use VDDH, so its bench takes only `--at vdd=1.62` at the fast crossing and has no separate run at the first one, which equals slow_cold (2.25%).

## Results

| block | bench, figure | limit | ss 0 C 1.62 / 3.6 V | ff 70 C 1.62 / 3.0 V | ss 70 C 1.62 / 3.0 V |
|---|---|---|---|---|---|
| multibias_array | bit_weights, worst bit-weight error | at most 2.5 % | 2.25 % | 2.47 % | 2.53 %, missed |
| channel_dac | dac_fullscale, sink current at code 31 | 22 to 26.5 uA | 23.65 uA | 23.87 uA | 23.89 uA |
| short_switch | short_switch, on-resistance at VMID | at most 2000 Ohm | 493 Ohm | 677 Ohm | 955 Ohm |
| level_shifter | level_shift, worse delay | at most 20 ns | 2.11 ns | 2.07 ns | 2.67 ns |
| output_driver | driver_ratio, sigma of the ratio error, 10 samples | at most 0.9 % | 0.66 % | 0.57 % | 0.56 % |
| bias_reference and the whole circuit | headroom, least vds minus vdsat | at least 0 mV | 75.9 mV | 79.1 mV | 71.6 mV |
| whole circuit | fullscale, anodic and cathodic | 88 to 106 uA | 94.48, 94.77 uA | 95.18, 95.34 uA | 95.19, 95.31 uA |
| whole circuit | pulse, worst phase charge error at code 21 | at most 10 % | 2.26 % | 1.42 % | 1.40 % |

Every block works at every crossing. The one miss is the generator's bit-weight row at ss, 70 C, where bit 4 is 2.53% low against its binary share. The bit weights share one systematic term: each generator diode has its drain at its own gate (VB4 is 0.77 V), while the channel unit's drain sits at the summing node, held at 0.35 V in the bench, and channel-length modulation of the L = 4 um unit over that difference takes 1.6 to 2.5% from every bit. The term is nearly common to the five bits, so full scale moves (94.5 uA at worst above) and linearity hardly does. The mend is to hold each diode's drain at the summing node's level with a cascode at VCD, which adds a port and five devices to multibias_array and changes the architecture, so it waits for a design review. The case is listed in `signoff/pending` as bit_weight_crossing.

The passive crossing has nothing to vary. The IP holds no kit resistor or capacitor, and the extracted wiring capacitance is the same netlist at every corner in these runs, so no passive corner can be set against the transistors. It was not run.
