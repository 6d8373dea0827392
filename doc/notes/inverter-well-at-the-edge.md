# Thin-oxide well against the next cell's pull-downs

The level shifter's 1.8 V inverter sits at the east edge of the cell, and the pull-down pair of the next level shifter starts 0.6 um past that edge. The cell alone was clean, but three abutted cells gave 12 errors "MV diffusion to LV nwell spacing < 0.825" (hvi.5 with nsd/psd.5): the inverter's n-well ended 0.72 um from the neighbour's medium-voltage p-tap ring.

The inverter column was moved 0.15 um west. Its well now ends 0.275 um inside the east edge, 0.87 um from the neighbour's ring.
