# Model bits measured alone

The first model took each bit current from a run with that bit alone and the summing node left where the bit's own current put it. In development runs of the model bench at tt (`signoff sim signoff/dersa.toml model --corner tt`) it then read up to 0.14 LSB above the transistor sweep, with the error growing steadily from code 16 to code 31 in both phases (0.135 LSB anodic and 0.134 LSB cathodic at code 31).

## Cause

The summing node sits at VCD less the channel cascode's gate-source voltage, which grows with the DAC current. At tt it falls from 0.51 V with bit 0 alone and 0.39 V with bit 4 alone to about 0.35 V at full scale. Each unit's drain therefore sits lower in a full code than in its own run, and the L = 4 um units lose current through their output conductance (1.3% for bit 0 and 0.3% for bit 4 between their own runs and full scale at tt). Adding up currents that were each measured at a higher drain voltage overstates every code with several bits on.

## Fix

Each bit is now measured alone while an ideal sink on the summing node, swept from 0 to 26 uA, stands for the other bits' units. This gives every bit's current against the total DAC current, and the model solves I_dac as a fixed point, each bit taken at the summing node that the whole code sets. The model's error against the sweep then fell below 0.01 LSB at tt.
