# Summing node at turn-on from idle

The five channel units are nfet_01v8 devices, which the kit rates for 0 to 1.95 V from drain to source. Their drains meet at SUM, the source of the g5v0d10v5 channel cascode, which is there to keep the units within that range. At every pulse started from idle, SUM rose well past it for about 2 ns.

## Cause

In IDLE every bit is 0, so no unit conducts and SUM is held only by leakage, at 0.97, 1.06 and 1.16 V at slow_cold, tt and fast_hot. That is above VCD less the cascode's threshold, so the cascode is off too. When SETUP turns the bits on, the unit gates rise from VSSA to VB0 to VB4 within about 2 ns, and the units draw part of their new channel charge through their drains. SUM carried only its junctions and wiring, a few tens of fF, against about 1 pF of unit gate, so it rose by 1.0 to 1.6 V before the units pulled it down to its operating level of 0.39 to 0.50 V. The off cascode gives SUM no other path down.

No bench read a device voltage during a transient. The headroom bench reads operating points only, and the sign-off command does not check voltages across devices. Row unit_drain_peak now reads the largest voltage on SUM, which is the drain-source voltage of all five units (their sources are on VSSA), over a code 31 pulse started from the idle operating point through the co-simulated sequencer (`benches/unit_drain.sp`). On commit 8966f4b it read:

| corner | SUM in idle | peak |
|---|---|---|
| slow_cold | 0.97 V | 2.02 V |
| tt | 1.06 V | 2.40 V |
| fast_hot | 1.16 V | 2.72 V |

## Fix

MCS, an nfet_01v8 of W 2.7 um and L 5.9 um with its gate on SUM and its source and drain on VSSA, takes the charge. It is in strong inversion at the idle level, where the charge arrives, and near its threshold at the operating level, where it holds less. Its 16 um2 fill the corner under the cascode, where the n-well now ends after the last slice's pfets, so the tile keeps its 34.32 um by 13.2 um.

The size came from a first version of the same bench on the circuit of commit e64c2a7, with the capacitor added to the deck as a kit nfet_01v8 of L 4 um on the extracted tile's SUM:

| W | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | 2.40 V | 2.02 V | 2.72 V |
| 0.42 um | 2.09 V | 1.79 V | 2.35 V |
| 3 um | 1.50 V | 1.33 V | 1.65 V |
| 6 um | 1.32 V | 1.19 V | 1.46 V |
| 12 um | 1.20 V | 1.09 V | 1.32 V |

With the drawn capacitor on commit d3f72e8 the peak is 1.41, 1.26 and 1.56 V at tt, slow_cold and fast_hot. The corner crossings are in the record "Corner crossings". With the drawn capacitor a 100 ns step cap gave the same peaks as 1 ns at every corner, because the step control follows the edge.

The rows most likely to move were run once at their binding corner with the circuit of the same commit, against the CI run of commit 530e2cb:

| row | corner | without MCS | with MCS |
|---|---|---|---|
| settling | slow_cold | 118 ns | 119.9 ns |
| restart_code1 | slow_cold | 0.60 % | 0.597 % |
| restart_code2 | slow_cold | 0.85 % | 0.855 % |
| turn_on_peak, code 1 | fast_hot | 1.0244 | 1.0245 |
| fullscale, anodic and cathodic | slow_cold | 94.91, 94.38 uA | 94.91, 94.38 uA |
| headroom | slow_cold | 76 mV | 75.9 mV |
| idle_current | fast_hot | 22.2 nA | 22.24 nA |
| array_starts | slow_cold | 7.30 pC | 7.303 pC |

Settling takes longer by the time the units need to discharge MCS before the cascode conducts.

In the CI run of commit 814ead1 the worst charge-balance sample moved from 20.1 to 33.9 pC and that of the shared return from 54.7 to 54.1 pC. These are taken as new draws of the tool's fixed seeds over a netlist with one more device; how the tool assigns draws to devices was not checked. Without mismatch the charge bench gave the same imbalance with and without MCS, 4.07, 10.87 and 1.06 pC at tt, slow_cold and fast_hot (`signoff sim signoff/dersa.toml charge --samples 0` on commits e64c2a7 and 62ab824).
