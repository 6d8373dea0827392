# Channel DAC tile

`layout/channel_dac.tcl` draws channel_dac as one tile of the electrode array, 34.32 um wide and 13.2 um high (453.02 um2, the channel_dac.area_um2 figure of its sign-off). Tiles abut east to west at a pitch of 34.32 um, so the bias lines, VSSA and the rails of neighbouring channels join edge to edge. The bits enter at the south edge, where the core logic sits, and IDAC leaves at the north edge towards the output driver.

The script places five bit slices at a pitch of 5.43 um, each with its unit, transmission gate, pull-down and inverter, the g5v0d10v5 cascode east of them and the summing node capacitor MCS under the cascode. Every device comes from the kit's Magic generator. The tile is flattened before it is checked and written, so its GDS holds one cell.

## Edges

Positions are measured from the tile's south-west corner. Every through line spans the whole width, so its track is the same at both edges.

| net | layer | centre (y) | width |
|---|---|---|---|
| VDD | metal 1 | 0.45 | 0.5 |
| VSS | metal 1 | 5.0 | 0.4 |
| VB0 | metal 3 | 6.03 | 0.4 |
| VB1 | metal 3 | 6.78 | 0.4 |
| VB2 | metal 3 | 7.53 | 0.4 |
| VB3 | metal 3 | 8.28 | 0.4 |
| VB4 | metal 3 | 9.03 | 0.4 |
| VCD | metal 3 | 9.78 | 0.4 |
| VSSA | metal 3 | 11.03 | 1.4 |

| net | edge | layer | centre (x) | width |
|---|---|---|---|---|
| B0 | south | metal 2 | 1.2 | 0.26 |
| B1 | south | metal 2 | 6.63 | 0.26 |
| B2 | south | metal 2 | 12.06 | 0.26 |
| B3 | south | metal 2 | 17.49 | 0.26 |
| B4 | south | metal 2 | 22.92 | 0.26 |
| IDAC | north | metal 2 | 30.94 | 0.26 |

Every port is labelled on its metal in the top cell, in the schematic's order. SUM (metal 1 bus over the units) and G0 to G4 (metal 2 from each transmission gate to its unit's gate contact) are labelled too, so the benches find them after extraction.

## Floor plan

From south to north a slice holds the VDD rail over its n-tap, the two pfets in one n-well that spans the tile, the three nfets, the VSS rail and the unit. The transmission gate takes its bias from its own VB track through a metal 2 riser, and G joins the unit's south gate contact on metal 2. The pull-down's source joins the unit's source, which drops to the VSSA track. The unit drains rise on metal 1 across their rings to the SUM bus, which runs east to the cascode's sources. The cascode's gates are joined on its south side and rise to VCD, and its drains are joined on metal 2 and leave north as IDAC.

MCS (nfet_01v8, W 2.7 um, L 5.9 um, no guard ring) fills the corner south of the cascode and east of the last slice, between the VDD and VSS rails. The n-well ends 1 um east of the last slice's pfets to make room for it. Its gate contact is on its north side and joins the cascode's east source strap, which is SUM, on metal 2, and its source and drain join on a metal 1 bar along its south side that meets the last slice's VSSA riser. The ring of the cascode taps the substrate beside it. The design note "Summing node at turn-on from idle" gives its purpose and size.

The metal 3 band lies over the units, so the logic rows carry no bias line.

## Matching

The five units are the same generator call (nfet_01v8, W = 6 um, L = 4 um, one finger, gate contact on the south side only, guard ring) in the same orientation, with the gate poly running north to south and the drain on the west. Each sits in its own guard ring, and every unit has the same wiring over it. The diodes of multibias_array match them when drawn from the same call in the same orientation.

The units' neighbours are not all alike. Bits 1 to 3 share their east and west ring sides with other units. Bit 4 shares its west side with bit 3 and faces the tile's own cascode on its source side, with 0.4 um between its ring and the cascode's thick-oxide marker. Bit 0 shares its east side with bit 1 and its ring ends 0.39 um from the tile's west edge, so in a row it faces the cascode of the tile to its west on its drain side, at the same 0.4 um. Every tile of a row repeats this except the first at the west end, whose bit 0 faces open field.

A row of tiles therefore needs a dummy tile at its west end, with its bits tied to VSS, to give the first channel's bit 0 the same cascode beside it as every other bit 0. At the east end the last tile's units see what every other tile's units see, and only its cascode faces open field. A dummy tile is placed there too, so that both row ends are alike and the last cascode keeps a tile beside it.

## Substrate and wells

Every substrate tap is on VSS: the unit rings, whose south sides lie under the VSS rail, and the cascode's own ring. VSSA touches only the unit sources, the pull-down sources and the diffusions of MCS, because two grounds that both tap the substrate are shorted in extraction. The n-well and its tap are on VDD and end at the last slice, so each tile has a well of its own, 8.15 um from the next tile's. The cascode is a g5v0d10v5 device, and its thick-oxide marker lies 0.4 um from the implant of the nearest unit ring. The tile ends so that the first ring of the next tile keeps the same distance.

## Array use

A row of tiles carries VSSA on 1.4 um of metal 3, about 1.2 Ohm per tile (estimated). Since full scale moves about 0.9% per mV of difference between the channel's VSSA and the generator diodes' sources, an array must strap VSSA back to the generator on upper metal rather than rely on the tile's line: 32 full-scale tiles fed from one end of this line alone would lift the far tile by about 15 mV (estimated).

## Checks

`make layout` writes build/layout/channel_dac.gds and, as a check while drawing, places three tiles side by side in channel_dac_row. Magic's full DRC is run on both, and the log (build/layout/channel_dac.log) prints their error counts, which are 0. The tile is signed off on its own by `signoff run signoff/channel_dac.toml`, with its full-scale sink current at code 31 as the row.

| check | result |
|---|---|
| Magic DRC, full rules, tile and three abutted tiles | 0 errors |
| KLayout DRC of the kit | no violation |
| netgen LVS | 32 devices and 15 ports match |
| full-scale sink current at code 31, extracted, IDAC at 1.75 V | 23.80 uA (slow_cold), 23.97 uA (tt), 24.13 uA (fast_hot), CI run of commit 814ead1 |

In the whole circuit (`signoff sim signoff/dersa.toml BENCH --corner CORNER`), channel_dac is extracted and every other block is still its schematic. The table sets these figures beside the all-schematic run (`--schematic`).

| bench | corner | figure | channel_dac extracted | schematic |
|---|---|---|---|---|
| fullscale | tt | anodic, cathodic | 95.15, 95.37 uA | 95.05, 95.27 uA |
| settle | slow_cold | settling time (cathodic, anodic) | 319.3 ns (319.3, 159.4) | 325.9 ns (325.9, 158.2) |
| headroom | slow_cold | least margin (anodic output units) | 72.2 mV | 72.4 mV |
| headroom | slow_cold | channel MSB unit, least of both phases | 107.7 mV | 109.2 mV |
