# Output current overshoot at phase turn-on

With the earlier driver, in the pulse bench at tt and code 21 the electrode current peaks at -81.9 uA when the cathodic phase turns on and settles at -64.7 uA within about 200 ns. The anodic phase peaks at +69.7 uA against +64.6 uA. Both figures are the `cathodic_peak_ua`, `cathodic_settled_ua`, `anodic_peak_ua` and `anodic_settled_ua` of the pulse bench's post, where the settled value is the mean over the last 5% of the enable.

## Cause

While a phase is off, its output cascode gate sits at the rail, so the four output mirror units carry no current and their drains sit at their sources (SK at VSS for the cathodic units, DA at VDDH for the anodic ones). The units are in deep triode with a full channel under the gate. At turn-on the drain steps to its operating point (SK from 0 to 0.33 V, DA from 3.30 to 2.99 V at tt, code 21) and the units enter saturation, where the channel holds about two thirds of the charge. The gate charge that the units no longer need lands on the shared mirror gate.

A probe of the driver's nodes at tt shows GN rising by 81 mV (0.966 to 1.047 V) within 10 ns of the cathodic turn-on, and IDAC falling by 45 mV (2.113 to 2.068 V) at the anodic turn-on. Operating points of one unit at the same voltages give the charge. The nfet_g5v0d10v5 unit (W = 56 um, L = 6 um) needs 103 fC less gate charge in saturation than in triode, and the pfet_g5v0d10v5 unit (W = 106 um, L = 3.8 um) 52 fC less, so the four units put 0.41 pC onto GN and 0.21 pC onto IDAC. Only the diode (MNI or MPI) removes that charge, while the four output units carry four times the diode's extra current, so each turn-on adds about four times the charge at the electrode. That is 1.65 pC in the cathodic phase and 0.84 pC in the anodic phase, against 1.77 and 0.80 pC integrated from the probe's current. The difference, about 0.9 pC at code 21, adds to the cathodic side of the charge imbalance.

At low codes the peak is larger against the settled current, because the units run near weak inversion: 19.8 uA against 6.17 uA at code 2, slow_cold, in the restart_code2 bench, where the cathodic charge is 1.35% high.

## Fix

At first no fix was taken, because no small change to that driver removed the charge without a cost that mattered more than 1% of the charge-balance limit. A capacitor from the enable's complement onto the mirror gate injects a fixed charge while the units' charge scales with their overdrive, a dummy MOS on the mirror gate would need about 1 pF of gate per channel, and a slower cascode gate switch lowers the peak but not the charge.

The steered driver removes the cause (design note "Output driver topology"). Its PMOS outputs run whenever the bits are on and are steered between ELEC and the NMOS diodes, and its NMOS outputs are steered between ELEC and VDDH, so no output unit enters triode while its phase is off. Row turn_on_peak holds the peak at codes 1, 2 and 31 at every corner.
