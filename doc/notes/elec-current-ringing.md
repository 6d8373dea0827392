# ELEC current ringing under trapezoidal integration

## What failed

The first settle run at slow_cold showed the ELEC current swinging between +0.76 and -0.74 uA for more than a microsecond after the short switch opened, with the bits still at 0 and ELEC within 0.5 mV of VMID. The current through a zero-volt source in series with the 9.88 kOhm load and its 2 pF pad alternated sign from one time step to the next and decayed only slowly.

## Cause

The offset was not in the circuit. ngspice's default trapezoidal integration rings on the pad capacitor after the sharp edge of the switch opening, and the ringing shows in the branch current that every output, charge and settling figure is taken from.

## Fix

Transient benches that read the ELEC current set `.option method=gear`. With it the current before the step is below 1 nA and the full-scale settling time at slow_cold is 183 ns (anodic) and 318 ns (cathodic).
