# Logic row spacing in the channel DAC tile

In the first placement of the logic rows the north gate contact of the transmission gate's nfet lay 0.205 um from the p-tap of the unit's guard ring, under the 0.235 um that Magic's full rules require between a poly contact and p-diffusion (licon.9 with psdm.5a), in all five slices. The VSS rail and the unit row were moved 0.05 um north, which leaves 0.255 um.

The same check found a local-interconnect notch of 0.12 um (li.3, 0.17 um) between the bit track and the gate contact of the inverter's nfet, which met only through a riser 0.17 um wide. The notch is now filled, so the track and the contact are one shape.
