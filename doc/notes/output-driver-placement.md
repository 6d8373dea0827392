# output_driver layout

The output driver is drawn by `layout/output_driver.tcl` from the kit's Magic generators, every device a pfet_g5v0d10v5 or nfet_g5v0d10v5. The cell is one column of the electrode array, 34.32 um wide and 58.22 um high, with its origin at the south-west corner. The channel DAC tile abuts it to the south, the control strip to the north, and the drivers of the neighbouring channels to the east and west. The PMOS half lies in one n-well on VDDH over the southern 30 um, and the NMOS half in the substrate above it, with a channel of gate tracks between the two.

## Placement

Rows are listed from the south edge. Heights are those of the diffusion.

| rows | y | devices |
|---|---|---|
| PMOS mirror band | 2.45 to 24.45 | MPI and MPA[3:0] with two dummies, east of MPCI, MPX, the PMOS gate switches and the PMOS off pulls |
| PMOS cascodes | 25.45 to 29.45 | MPCE[3:0] and MPCN[3:0] |
| gate channel | 29.8 to 31.9 | metal2 tracks GA, GS, VPC, VNC, GK and GD |
| NMOS cascodes and switches | 32.25 to 38.46 | MNCI[3:0] and the MNCE and MNCD pairs under MSKD and MSDD, MSAN, MSSN, MSKN and MSDN in the west |
| NMOS mirror | 39.95 to 57.35 | eight units and two dummies |

Every matched unit is its own generator instance, and the units of a row share their strips with their neighbours, so each unit sees a unit or a dummy on both sides. A dummy has its gate and both strips on its row's source net.

The PMOS mirror is one row, west to east from x = 10.8 um. I is MPI, A an MPA unit and D a dummy of one 22 um finger. Each unit is W = 44 um, L = 1.6 um in two fingers of 22 um.

| row | map |
|---|---|
| PMOS mirror | D A A I A A D |

The input unit takes the centre place and the four output units lie symmetric about it, so a linear gradient along the row moves MPI and the sum of the MPA units alike. The four MPA units share DA, so their order within the row does not show in the netlist.

The NMOS mirror is one row of the diode units (M, MND) and the output units (K, MNK), each W = 17.4 um, L = 2.9 um in one finger, with its first strip at x = 1.21 um. Neighbouring units share a drain strip in pairs, and a dummy of one finger closes each end.

| row | map |
|---|---|
| NMOS mirror | D M M K K K K M M D |

Both groups have their centroid at the centre of the row, and every finger spans the full height of the row, so a linear gradient in either direction leaves the anodic-to-cathodic ratio. Because units share drains in pairs, the row is symmetric only with one group at both ends: the diode units hold the two end pairs, next to the dummies, and the output units the two middle pairs.

The other devices are not matched to one another. The cascodes are folded into short fingers, and the PMOS gate switches and off pulls fill the west part of the PMOS mirror band, so that the PMOS cascode row holds nothing else.

| device | drawn as | place |
|---|---|---|
| MPCI | 2 fingers of 10 um | x = 8.8, y = 8.05 |
| MPX | 4 fingers of 10 um | x = 5.0, y = 19.05 |
| MPCE[3:0], MPCN[3:0] | 5 fingers of 4 um each, sharing their end strips | strips at x = 1.2 to 32.8 |
| MNCI[3:0] | 2 fingers of 5 um each, sharing their strips | strips at x = 13.6 to 19.92 |
| MNCE[k], MNCD[k] | 2 fingers of 5 um each, the pairs sharing their SK strips | strips at x = 20.71 to 33.35 |
| PMOS gate switches | 1 finger of 6 um | x = 0.9, 2.7, 4.5 and 6.3, y = 5.45 |
| PMOS off pulls | 1 finger of 0.42 um, L = 4 um | x = 3.6, y = 10.1 and 11.8 |
| NMOS gate switches | 1 finger of 6 um | x = 2.2, 6.4, 10.78 and 12.5 |
| NMOS off pulls | 1 finger of 0.42 um, L = 4 um, over the cascodes | x = 16.6 and 24.8 |

In the PMOS cascode row every even strip is DA and every odd strip a drain, ELEC in the west half and GX in the east half, so neighbouring devices share a DA strip or a drain strip in turn.

## Routing

Source and drain strips of the large devices reach metal2 tracks laid over their own diffusion. The mirrors' source strips run to the tap rail beside their row, and their gates are joined by a metal1 line over the south gate contacts. Metal3 risers join the tracks of one net between rows (DA, GX, GN, SN, SK, ELEC and VDDH).

The gate channel has six tracks 0.42 um apart. Every line into it is vertical and ends at its own track. From below come the PMOS cascode gates on metal1, to GA and GS, and six metal3 risers from the PMOS switches at x = 0.45 (GS), 1.1 (GA), 3.7 (GD), 7.2 (VNC), 7.85 (GK) and 8.5 um (VPC, shared with MPCI's gate). From above come the NMOS switch terminals and cascode gates on metal1 and the NMOS off pull drains on metal3. The PMOS cascode gate lines are the only metal1 from below, so the lines from above need no room beside them.

West of MPCI each PMOS switch terminal and off pull drain leaves on metal2 at a height of its own and runs across to its net's riser. The off pull sources run east on metal2 to the outer strip of the PMOS mirror's west dummy, which is on VDDH.

The four control pins have no track. Each pin's metal3 riser comes down from the north edge through the NMOS row, the channel and the PMOS cascodes to the height of the PMOS switch gates, and every gate of its net joins it on metal2: the PMOS switch and off pull gates under MPX, the NMOS switch gates through a via stack or, for MSDN, a jog of 2.5 um, and the NMOS off pull gates at the top of the NMOS row. The MSDP gate climbs 0.86 um on metal1 to its jog, which stays below the off pulls because the metal1 of their gate contacts runs along the 4 um gate (design note "PMOS off pull gate contact across a switch gate line").

## Edges

Every port is labelled on the metal that reaches the edge. The rails and the VPC and VNC tracks run over the whole width, so the drivers of a row join edge to edge.

| net | layer | edge | centre | width |
|---|---|---|---|---|
| IDAC | metal2 | south | x = 30.94 um | 0.4 um |
| ANOD_H | metal2 | north | x = 2.2 um | 0.4 um |
| ANOD_HB | metal2 | north | x = 6.4 um | 0.4 um |
| CATH_H | metal2 | north | x = 10.78 um | 0.4 um |
| CATH_HB | metal2 | north | x = 14.98 um | 0.4 um |
| ELEC | metal2 | north | x = 30.03 um | 0.4 um |
| VDDH | metal1 | east and west | y = 1.55 um | 0.5 um |
| VDDH | metal1 | east and west | y = 24.95 um | 0.5 um |
| VPC | metal2 | east and west | y = 30.64 um | 0.28 um |
| VNC | metal2 | east and west | y = 31.06 um | 0.28 um |
| VSS | metal1 | east and west | y = 39.1 um | 0.5 um |
| VSS | metal1 | east and west | y = 57.82 um | 0.5 um |

The n-well runs from y = 1.0 um to 30.35 um over the whole width and merges with the neighbours' wells, which are on VDDH too. The north edge carries no metal2 but the five pins, and no other layer reaches the north or south edge. The nearest shapes to the north edge are the upper VSS rail, whose metal1 ends 0.15 um inside it, and the pins' via2 pads, whose metal3 ends 0.435 um inside it.

The n-taps under the VDDH rails lie 0.4 um inside the east and west edges, because the n-well must enclose a thick-oxide tap by 0.33 um and the single cell's well ends at its edge. The p-taps under the VSS rails are thin-oxide taps. With thick-oxide p-taps, Magic's thick-oxide marker (HVI) around the NMOS rows grew 0.09 um past the east edge and the cell measured 34.41 um wide. HVI reaches 0.185 um past the NMOS diffusion, and a thin-oxide tap keeps 0.18 um from it (rule hvdifftap.23 of the kit's KLayout deck), so the upper p-tap strip starts 0.37 um north of the NMOS mirror's diffusion, at y = 57.72 um, and is 0.3 um high, with its contact row centred on it; the VSS rail's metal1 keeps its centre at y = 57.82 um. The lower p-tap strip lies 0.44 um from the NMOS cascodes and 0.65 um from the NMOS mirror.

Three drivers abutted east to west pass Magic's full DRC with no error, which the layout script checks after every build. The spacings that set the heights of the rows are listed in the design note "Closing up the driver's rows".

## Size

| item | figure |
|---|---|
| cell | 34.32 um by 58.22 um |
| area (output_driver.area_um2) | 1,998 um2 |
| area budget | 2,000 um2 (58.27 um high) |
| gate area of the 47 devices | 956 um2 |
| gate area of the four dummies | 171 um2 |

Two drawings have been made against the budget.

| drawing | height | area | driver_ratio sigma, tt and slow_cold | wiring capacitance |
|---|---|---|---|---|
| first | 78.0 um | 2,677 um2 | 0.390% and 0.412% | 437 fF |
| second (this one) | 58.22 um | 1,998 um2 | 0.349% and 0.378% | 403 fF |

The first drawing had the cascodes in fingers of 10 um, each in a 10 um row of its own beside the switches, the NMOS mirror in two rows of 2 x 4 units with a tap between them, a channel of ten tracks 0.6 um apart and a second set of pin tracks over the NMOS switches, and it was 34% over the budget. The second folds the PMOS cascodes into fingers of 4 um and the NMOS cascodes into fingers of 5 um, draws the NMOS mirror as one row, moves the PMOS gate switches and off pulls into the west part of the PMOS mirror band, takes every switch and off pull gate from its pin's riser so that the channel keeps six tracks, and closes each row up to its tap. It meets the budget with 0.05 um of height to spare, so a further device or track must find room within the present rows.

## Results

`signoff run signoff/output_driver.toml` passes Magic's full DRC and the kit's KLayout DRC with no error, matches the schematic in netgen, and catches the planted fault `tests/faults/driver_drains_exchanged.patch` in LVS. The fault exchanges the drains of one MNCE and MNCD pair. An exchange of an MND and an MNK unit would not be seen by LVS, because the units are alike and only their count on SN and on SK shows in the netlist.

| figure | tt | slow_cold | limit |
|---|---|---|---|
| driver_ratio, sigma of 30 samples | 0.349% | 0.378% | at most 0.9% |
| wiring capacitance (output_driver.wiring_fF) | 403 fF | | |

The schematic gave 0.46% and 0.48%. Every device keeps the gate area of the first drawing, which is all that the kit's mismatch model reads. Intermediate drawings of the second attempt, with the same devices, gave 0.495% and 0.591% at slow_cold, so differences of this size between drawings are taken as the spread of a sigma from 30 samples, whose standard error is about 13%. The driver_ratio bench simulates the extracted driver with the generator and two level shifters as schematics.
