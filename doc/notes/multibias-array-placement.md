# multibias_array layout

The generator's array is drawn by `layout/multibias_array.tcl` from the kit's Magic device generators. Every PMOS unit (pfet_01v8, W = 8 um, L = 4 um) is one instance of the same drawn cell, in one orientation, on a 6.2 um by 9.4 um grid of 10 columns and 10 rows. The 63 active units and one core dummy fill the inner 8 x 8, and 36 dummies ring it, so every active unit has a unit on each side. An n-tap strip runs in every column gap, which keeps each p-diffusion within the 15 um latch-up distance and gives every unit the same tap on its left and right.

## Placement

Rows are counted from the bottom of the cell. I is the input diode, 4 to 0 are the bits and D is a dummy, whose gate, source and drain are all at VDD.

| row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 9 | D | D | D | D | D | D | D | D | D | D |
| 8 | D | I | 4 | I | 3 | 3 | I | 4 | I | D |
| 7 | D | 4 | I | 4 | I | I | 4 | I | 4 | D |
| 6 | D | I | 4 | I | 2 | 2 | I | 4 | I | D |
| 5 | D | 3 | I | I | 1 | D | I | I | 3 | D |
| 4 | D | 3 | I | I | 0 | 1 | I | I | 3 | D |
| 3 | D | I | 4 | I | 2 | 2 | I | 4 | I | D |
| 2 | D | 4 | I | 4 | I | I | 4 | I | 4 | D |
| 1 | D | I | 4 | I | 3 | 3 | I | 4 | I | D |
| 0 | D | D | D | D | D | D | D | D | D | D |

Away from its four centre places the core is symmetric about both of its centre lines, and bit 1 holds one diagonal of the centre. The centroids of the input diode and of bits 4 to 1 therefore lie exactly at the core's centre, and a linear gradient in either direction cancels in their ratios. Bit 0, a single unit, takes one place of the other diagonal, half a pitch off the centre in both directions, and the core dummy takes the mirror place.

The map cancels linear gradients only. Bits 0 and 1 hold the four centre places and bit 2 the four places just above and below them, so bits 0 to 2 sit in the middle of the core. All eight bit 3 units lie on the core's outer ring, next to the dummy ring, and half of the bit 4 units do. The input diode is spread over the whole core. A gradient that grows with the square of the distance from the centre (a radial or bowl-shaped one) moves each branch by its units' mean squared distance from the centre, which the table gives for the 6.2 um by 9.4 um grid.

| branch | units | on the core's outer ring | mean squared distance from the centre |
|---|---|---|---|
| bit 0 | 1 | 0 | 32 um2 |
| bit 1 | 2 | 0 | 32 um2 |
| bit 2 | 4 | 0 | 208 um2 |
| input diode | 32 | 12 | 675 um2 |
| bit 3 | 8 | 8 | 793 um2 |
| bit 4 | 16 | 8 | 856 um2 |

Bits 0 to 2 lie well inside the input's mean and bits 3 and 4 outside it, so such a gradient moves bits 0 to 2 against bits 3, 4 and the input, and shows in the ratios as a non-binary error. No gradient of this kind is simulated. A map that also balances the second moments needs more units per low bit, so it is left for the next redraw of the generator.

## Routing

Each unit row carries seven horizontal metal2 tracks over the units (VDD, tap_in and tap_4 to tap_0) and an IARR gate line over the upper gate contacts. A unit's drain strip has its via on its own branch's track, its source strip on VDD, and its gate on the IARR line. Every row holds every track, so every unit lies under the same metal. The VDD track also lands on each n-tap strip it crosses.

The cascodes (pfet_01v8, W = 4 um, L = 0.5 um a finger) sit in three rows above the units, inside the same n-well.

| row | devices | tracks over the fingers |
|---|---|---|
| upper | bit 2 (4 fingers), bit 1 (2), bit 0 (1) | tap_2, tap_1, tap_0, VB2, VB1, VB0 |
| middle | bit 4 (16 fingers), bit 3 (8) | tap_4, tap_3, VB4, VB3 |
| lower | input (32 fingers) | tap_in, IARR |

A metal1 line joins the upper gate contacts of every finger in a row and goes to PC. Thirteen vertical metal3 buses to the left of the well join the tracks of a net across rows (tap_in, tap_4 to tap_0, IARR, PC and VB4 to VB0).

The five bias diodes (nfet_01v8, W = 6 um, L = 4 um, gate joined to drain) form one row above the well, in the order VB0 to VB4, with a dummy at each end whose terminals are all at VSS. A p-tap ring to VSS surrounds them, and it is the only substrate tap of the cell. The diodes come from the same generator call as the channel units at the same W and L, but without the units' own guard ring and south-only gate contact, so their surroundings differ. That difference is not simulated. VSSA reaches the diodes' sources alone, on its own track.

## Ports

| port | layer | place |
|---|---|---|
| VDD | metal1 | n-tap strips around and through the well |
| VSS | metal1 | p-tap ring around the diodes |
| VSSA | metal2 | left end of its track in the diode row |
| IARR, PC, VB0 to VB4 | metal3 | buses on the left edge |

The labels tap_in and tap_4 to tap_0 sit on their buses too, so the extracted netlist keeps the names that the headroom bench probes.

## Size

| item | figure |
|---|---|
| cell | 78.75 um by 128.125 um |
| area (multibias_array.area_um2) | 10,090 um2 |
| PMOS unit gate area, 100 units | 3,200 um2 |
| wiring capacitance (multibias_array.wiring_fF) | 1,802 fF |

## Results

`signoff run signoff/multibias_array.toml -j 1` on commit d8f91c3 passed Magic and KLayout DRC with no error and matched the schematic in netgen. The bench reads each VBk line as a channel unit against its binary share of the current that bias_reference draws from IARR. The five units' drains meet at a summing node under the channel's own cascode (nfet_g5v0d10v5, W = 25 um, L = 0.5 um, five fingers), whose gate is at VCD from bias_reference and whose drain sits on a copy of the driver's input diode. Its second figure, from a unit whose drain follows its own line, is the array's share of the error alone. The figures below are from `signoff sim signoff/multibias_array.toml bit_weights` on the extracted cell at each corner, on commit 2397219, after the summing node was lifted (note "Channel unit current against its generator diode").

| corner | summing node | worst bit-weight error | array share, worst bit |
|---|---|---|---|
| tt | 0.433 V | -1.52% (bit 4) | +0.08% (bit 0) |
| slow_cold | 0.394 V | -1.86% (bit 4) | +0.04% (bit 0) |
| fast_hot | 0.503 V | -1.10% (bit 4) | -0.50% (bit 0) |

The limit is 2.5%, the full-scale budget's 0.5% for the array ratios and 2% for the generator diode against the channel unit. The diode term is largest at bit 4 at slow_cold, where the diode's drain sits at VB4 (0.82 V) and the unit's at 0.39 V. Before the summing node was lifted it sat at 0.32 V there and the row read 2.60%, a miss. The array's share at fast_hot is the leakage of the further channels' off gate switches on VB0. Without those loads it is 0.01%.

The schematic gives 0.12 to 0.13% less error at bit 4 than the extraction (`--schematic`: 1.39%, 1.74% and 0.98% at tt, slow_cold and fast_hot). The difference comes from the diodes' nrd and nrs, which the sheet sets to 0.29/W while an extracted device takes the model's default of 0.14/W. With those two parameters removed from the schematic netlist, the two gave the same figures when the bench still held the drains at 0.35 V.

In the whole circuit, with the extracted array and every other cell as schematic (commit 2397219):

| run | extracted array | schematic |
|---|---|---|
| `signoff sim signoff/dersa.toml fullscale --corner tt` | 95.63 uA anodic, 95.85 uA cathodic | 95.63 uA anodic, 95.85 uA cathodic |
| `signoff sim signoff/dersa.toml headroom --corner slow_cold` | 71.2 mV | 71.2 mV |

The schematic column is the same command with `--schematic`.
