# Driver output resistance against current

A single output resistance per phase, fitted at full-scale input, made the model read low at mid codes in development runs of the model bench at tt, by 0.05 LSB (anodic) and 0.08 LSB (cathodic) at code 16 at tt.

## Cause

The driver's output resistance falls steeply with its current. With ELEC swung away from VMID, the anodic side at tt gives about 53 MOhm at 4 uA of input, 12 MOhm at 13 uA and 2.2 MOhm at 25 uA, and the cathodic side 55, 7.5 and 1.4 MOhm. The full-scale value therefore takes about four times too much current out at code 16. At 25 uA of input the loss is 0.45 uA (anodic) and 0.69 uA (cathodic), 0.14 and 0.22 LSB, so the term cannot be dropped either.

## Fix

The output is swept by up to 1.2 V at input currents from 2 to 26 uA in steps of 4 uA, and each gives its own fit, the least-squares slope from VMID to a little past the swing that its current makes in the load. The model interpolates that conductance at the DAC current of each code. The fit runs only to the operating swing because the slope steepens further out, as the output devices approach the triode edge.
