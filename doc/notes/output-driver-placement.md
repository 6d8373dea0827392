# output_driver layout

The output driver is drawn by `layout/output_driver.tcl` from the kit's Magic generators, every device a pfet_g5v0d10v5 or nfet_g5v0d10v5. The cell is one column of the electrode array, 34.32 um wide and 78.0 um high, with its origin at the south-west corner. The channel DAC tile abuts it to the south, the control strip to the north, and the drivers of the neighbouring channels to the east and west. The PMOS half lies in one n-well on VDDH over the southern 38 um, and the NMOS half in the substrate above it, with a channel of gate tracks between the two.

## Placement

Rows are listed from the south edge. Heights are those of the diffusion.

| rows | y | devices |
|---|---|---|
| PMOS mirror band | 3.4 to 25.4 | MPI and MPA[3:0] with two dummies, east of MPCI and MPX |
| PMOS cascodes and switches | 27.2 to 37.2 | MPCE[3:0] and MPCN[3:0] in the east, MSSP, MSAP, MSDP, MSKP, MSAU and MSSU in the west |
| gate channel | 38.3 to 44.0 | metal2 tracks GA, GS, VPC, VNC, GK, GD, ANOD_H, ANOD_HB, CATH_H and CATH_HB |
| NMOS cascodes and switches | 45.6 to 55.6 | MNCI[3:0] and the MNCE and MNCD pairs in the east, MSAN, MSSN, MSKN, MSDN, MSKD and MSDD in the west |
| NMOS mirror, row A | 57.3 to 66.0 | four units and two dummies |
| NMOS mirror, row B | 67.65 to 76.35 | four units and two dummies |

Every matched unit is its own generator instance, and the units of a row share their source strips with their neighbours, so each unit sees a unit or a dummy on both sides. A dummy has its gate and both strips on its row's source net.

The PMOS mirror is one row, west to east from x = 10.8 um. I is MPI, A an MPA unit and D a dummy. Each unit is W = 44 um, L = 1.6 um in two fingers of 22 um.

| row | map |
|---|---|
| PMOS mirror | D A A I A A D |

The input unit takes the centre place and the four output units lie symmetric about it, so a linear gradient along the row moves MPI and the sum of the MPA units alike. The four MPA units share DA, so their order within the row does not show in the netlist.

The NMOS mirror is a 2 x 4 common centroid of the diode units (M, MND) and the output units (K, MNK), each W = 17.4 um, L = 2.9 um in two fingers, west to east from x = 1.065 um.

| row | map |
|---|---|
| B (north) | D K M M K D |
| A (south) | D M K K M D |

Both groups have their centroid at the centre of the core in x and in y, so a linear gradient in either direction leaves the anodic-to-cathodic ratio. Each group holds two places at the ends of the core, next to a dummy, and two inner places.

The other devices are not matched to one another and are drawn at the schematic's sizes.

| device | drawn as | place |
|---|---|---|
| MPCI | 2 fingers of 10 um | x = 8.8, y = 9.0 |
| MPX | 4 fingers of 10 um | x = 5.0, y = 20.0 |
| MPCE[3:0], MPCN[3:0] | 2 fingers of 10 um each, sharing their DA strips | strips at x = 20.75 to 33.39 |
| MNCI[3:0] | 1 finger of 10 um each, sharing their strips | strips at x = 20.9 to 24.06 |
| MNCE[k], MNCD[k] | 1 finger of 10 um each, a pair sharing its SK strip | pairs at x = 25.64, 28.01, 30.38, 32.75 |
| gate switches | 1 finger of 6 um | x = 0.9 to 7.2 |
| off pulls | 1 finger of 0.42 um, L = 4 um | x = 10.0 to 16.4 |

## Routing

Source and drain strips of the large devices reach metal2 tracks laid over their own diffusion. The mirrors' source strips run up to the rail above their row, and their gates are joined by a metal1 line over the south gate contacts. Metal3 risers join the tracks of one net between rows (DA, GX, GN, SN, SK, ELEC and VDDH) and take MPCI's gate to VPC.

Every line into the gate channel is vertical and ends at its own track, so two lines of one layer from opposite sides must not share an x where their spans overlap. The PMOS gates come up on metal1 and the PMOS switch and pull terminals on metal3. From above, the NMOS switch terminals come down on metal1, 0.5 um beside the PMOS gate lines, and the NMOS pull drains on metal3 to GK and GD, at x where no PMOS metal3 line runs. In the east half the only lines from below are the PMOS cascode gates to GA and GS, the two lowest tracks, so the NMOS cascode gates come down on metal1 to VNC, GK and GD. The NMOS switches take their gates from a second set of pin tracks above them (y = 52.6 to 54.4 um). The four control pins come down on metal3 at their own x, with a via2 on each of the two pin tracks of their net.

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
| VDDH | metal1 | east and west | y = 1.75 um | 0.5 um |
| VDDH | metal1 | east and west | y = 26.35 um | 0.5 um |
| VPC | metal2 | east and west | y = 39.65 um | 0.3 um |
| VNC | metal2 | east and west | y = 40.25 um | 0.3 um |
| VSS | metal1 | east and west | y = 56.4 um | 0.5 um |
| VSS | metal1 | east and west | y = 66.75 um | 0.5 um |
| VSS | metal1 | east and west | y = 77.1 um | 0.5 um |

The n-well runs from y = 1.0 um to 38.1 um over the whole width and merges with the neighbours' wells, which are on VDDH too. The north edge carries no metal2 but the five pins, and no other layer reaches the north or south edge. The nearest shapes to the north edge are the pins' via2 pads, whose metal3 ends 0.43 um inside it.

The n-taps under the VDDH rails lie 0.4 um inside the east and west edges, because the n-well must enclose a thick-oxide tap by 0.33 um and the single cell's well ends at its edge. The p-taps under the VSS rails are thin-oxide taps. With thick-oxide p-taps, Magic's thick-oxide marker (HVI) around the NMOS rows grew 0.09 um past the east edge and the cell measured 34.41 um wide.

Three drivers abutted east to west pass Magic's full DRC with no error, which the layout script checks after every build.

## Size

| item | figure |
|---|---|
| cell | 34.32 um by 78.0 um |
| area (output_driver.area_um2) | 2,677 um2 |
| area budget | 2,000 um2 (58.27 um high) |
| gate area of the 47 devices | 956 um2 |
| gate area of the six dummies | 171 um2 |

The cell is 34% over its area budget. The two mirrors with their taps take about 47 um of the height, at their schematic sizes, and the cascode and switch rows each take a 10 um row of their own. Folding the cascodes into more and shorter fingers would not fit their rows in the column's width beside the switches, so a drawing within budget needs a new floor plan, with the switches beside the PMOS mirror and the cascodes folded.

## Results

`signoff run signoff/output_driver.toml` passes Magic's full DRC and the kit's KLayout DRC with no error, matches the schematic in netgen, and catches the planted fault `tests/faults/driver_drains_exchanged.patch` in LVS. The fault exchanges the drains of one MNCE and MNCD pair. An exchange of an MND and an MNK unit would not be seen by LVS, because the units are alike and only their count on SN and on SK shows in the netlist.

| figure | tt | slow_cold | limit |
|---|---|---|---|
| driver_ratio, sigma of 30 samples | 0.390% | 0.412% | at most 0.9% |
| wiring capacitance (output_driver.wiring_fF) | 437 fF | | |

The schematic gave 0.46% and 0.48%. The driver_ratio bench simulates the extracted driver with the generator and two level shifters as schematics. The 20 fF estimates on the four control nets are gone from the bench, because their wiring is now part of the extraction.
