# Output driver topology

The output driver multiplies the channel DAC's current IDAC by 4 in both phases. Its anodic-to-cathodic gain ratio sets the charge balance, and its mirror units held about 4,270 um2 of gate, nine times the drawn DAC tile. Two topologies were compared on block runs of the driver alone before one was chosen.

## The two topologies

The earlier driver has a cascoded PMOS input diode at IDAC, four PMOS output units that source the anodic phase, and a one-unit PMOS copy into a cascoded NMOS diode whose four NMOS output units sink the cathodic phase. Each phase is switched on its output cascode gates. The cathodic path carries the copy's and the NMOS diode's errors on top of those of its own outputs, so the ratio's sigma is near sqrt(1.25 (sp^2 + sn^2)) for unit sigmas sp and sn, and every unit had to be 336 to 403 um2.

The steered driver keeps the four PMOS output units running whenever the bits are on. A pair of steering cascodes sends their current to ELEC in the anodic phase and, in every other phase, through a level-drop PMOS into four cascoded NMOS diode units. Four NMOS output units mirror the diodes 4:4. While the cathodic phase is off their current goes through a pair of dump cascodes to VDDH, so their drain stays at its level. Both phases therefore pass through the same PMOS units, whose mismatch no longer enters the ratio, and the ratio's random sigma is near sn / sqrt(2). The gain from IDAC is 4 in both phases. The steering and dump pairs switch make-before-break, so no output unit leaves saturation at a phase edge.

## Runs

Each topology runs alone on its own cascode gate lines, fed from the generator, with the level shifters and kit buffers of the channel and the electrode load. The DAC current of the code turns on 4 us before the cathodic phase, as the sequencer's SETUP does, and the cathodic phase, a 1 us interphase and the anodic phase follow for 4 us each. The earlier driver is simulated with its own VPC and VNC replicas and line loads (`benches/driver_earlier.inc`), at its own size and with every unit shrunk to 0.85 of its area at constant W/L, which brings its ratio sigma to the driver_ratio row's 0.9% at slow_cold. The figures come from `make driver-study` (`benches/driver_steered.sp` and `benches/driver_earlier.sp` through `signoff sim`) on commit d52d496. The ratio sigmas are over 30 mismatch samples at code 31, and every other figure is from a run without mismatch. Turn-on figures are the `dersa.post turn_on` figures of each run.

| figure | earlier | earlier, shrunk to 0.85 | steered |
|---|---|---|---|
| gate area, every device | 4,273 um2 | 3,658 um2 | 956 um2 |
| ratio sigma over 30 samples, tt, slow_cold, fast_hot | 0.78, 0.81, 0.74 % | 0.85, 0.88, 0.80 % | 0.47, 0.50, 0.42 % |
| systematic ratio error, code 31, tt, slow_cold, fast_hot | -0.24, -0.04, -0.42 % | -0.25, -0.05, -0.43 % | 0.17, 0.57, -0.10 % |
| PMOS output drain, anodic less cathodic, code 31 | 34, 31, 39 mV | 34, 31, 39 mV | 7.3, -0.2, 13.9 mV |
| cathodic peak over settled, codes 1, 2, 31, worst corner | 4.07, 3.21, 1.16 | 3.83, 3.03, 1.11 | 1.006, 1.006, 1.001 |
| anodic peak over settled, codes 1, 2, 31, worst corner | 2.04, 1.79, 1.05 | 1.96, 1.73, 1.03 | 1.001, 1.001, 1.001 |
| extra cathodic charge at turn-on, code 2 | 1.55 to 1.61 pC | 1.29 to 1.35 pC | -0.17 to -0.16 pC |
| settling within 1 LSB after the enable, code 31, cathodic, anodic | 99 to 109, 37 to 83 ns | 83 to 96, 34 to 42 ns | 71 to 73, 71 to 72 ns |
| driver VSS current, code 31, cathodic, anodic | 121, 24 uA | 121, 24 uA | 193, 0.02 uA |
| driver VDDH current, code 31, cathodic, anodic, interphase | 49, 145, 49 uA | 49, 145, 49 uA | 121, 121, 218 uA |
| driver power, code 31, worse phase, tt | 479 uW | 479 uW | 400 uW |

The earlier driver's turn-on peaks are those of the design note "Output current overshoot at phase turn-on": its output units sit in deep triode while their phase is off and hand their spare channel charge to the mirror gate at the edge. Shrinking the units leaves the peak nearly as it is, because the charge and the gate node's capacitance scale together. The steered driver has no such edge, and its extra charge is the 20 ns that the load and pad take to follow the step, which is negative. Its systematic ratio error is mostly the NMOS mirror's: the output cascode's drain sits at ELEC, about 0.54 V at slow_cold, and the diode cascode's at the diodes' gate, about 1 V, so the output units' drains sit a little below the diodes'.

## Choice

The steered driver is chosen. It is a quarter of the earlier driver's gate area, its ratio spreads about 40% less, and it turns on without a peak at every code. Its costs are these:
- The cathodic phase returns 8 x IDAC on the driver's VSS (diodes and outputs) and the anodic phase almost none, against 5 x IDAC and 1 x IDAC before. Row charge_shared_return carries the larger VSS rise.
- SETUP and the interphase draw 9 x IDAC from VDDH, because the NMOS outputs dump their current there, while each phase draws 5 x IDAC. The power row is taken in the phases.
- VPC takes charge at both anodic edges, one steering gate turning on at each.
- The driver needs four more gate switches. Each level shifter drives one steering pair, which row level_shift_delay now loads.

Shrinking the earlier driver does not reach the area. At the row's edge it still holds 3,658 um2 and a 3.8 times peak at code 1, and it would leave no margin for the 30-sample estimate's spread of about 13%.

## Sizes

| group | devices | size | reason |
|---|---|---|---|
| PMOS input and outputs | MPI, MPA[3:0] | W 44, L 1.6 um (70 um2) | W/L 27.5 keeps the earlier current density, so the VPC replica still sets their drain; their 1.5% sigma moves full scale only |
| PMOS cascodes | MPCI, MPCE[3:0], MPCN[3:0] | W 20, L 0.5 um | W/L 40 per unit at the VPC replica's density |
| level drop | MPX | W 40, L 0.5 um | puts the diode-side steering drain (GX) near the anodic ELEC at full scale, so the PMOS drain moves under 15 mV between phases |
| NMOS diodes and outputs | MND[3:0], MNK[3:0] | W 17.4, L 2.9 um (50 um2) | W/L 6 for 0.86% sigma at slow_cold, which gives a ratio sigma near 0.5 to 0.6% |
| NMOS cascodes | MNCI[3:0], MNCE[3:0], MNCD[3:0] | W 10, L 0.5 um | W/L 20 per unit at the VNC replica's density |
| gate switches | MSAN, MSAP, MSSN, MSSP, MSKN, MSKP, MSDN, MSDP | W 6, L 0.5 um | turn a steering cascode on within a few nanoseconds |
| off pulls | MSAU, MSSU, MSKD, MSDD | W 0.42, L 4 um | turn a cascode off slowly, so its partner is on first |

The replicas in bias_reference follow the new densities: MPVC is W/L 5.16 and MNNC W/L 2.58 at 3.125 uA, and the triode drops MPVB (L 2.8 um) and MNNB (L 3.6 um) put about 0.1 V past saturation on the PMOS and NMOS units at slow_cold, which leaves the cascodes at least 50 mV at the hot crossings with low supplies (corner crossings record).
