Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and read only the specification and the plan. They worked concrete cases by hand from the kit's model files. A second reading of the plan added three cases (R1 to R3). Every finding is listed below with the fix taken and the test or run that covers it. Figures name their run. Unless stated otherwise, the run is ``signoff run signoff/dersa.toml`` in the CI run of ``.ci/run`` on a clean clone of commit 09d4410, with multibias_array and channel_dac simulated as their extractions and the other cells as schematics, and its logs are in ``build/signoff/dersa/spec``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - O1
     - serious
     - With VB4 near 0.95 V the channel unit's W/L is about 0.6 and the MSB's saturation voltage exceeds the 0.30 V summing node, so full scale falls by up to 7% and the major carry moves by up to 1.2 LSB.
     - Unit W = 6 um, L = 4 um (VB4 of 0.77 to 0.82 V). VCD comes from a replica (a diode-connected nfet_g5v0d10v5 at the channel cascode's current density over a triode nfet_01v8 whose gate is at VCD), and the channel cascode is W/L 50.
     - Row headroom: at codes 15, 16 and 31 the MSB unit keeps 108 mV past vdsat at slow_cold, 125 mV at tt and 159 mV at fast_hot. Rows fullscale_anodic and fullscale_cathodic at every corner, linearity at slow_cold (40 of 40 samples pass).
   * - O2
     - minor
     - At slow_cold with ELEC at VMID = 1.5 V the switch's NMOS has little overdrive and the PMOS is nearly off.
     - Transmission gate of two g5v0d10v5 devices, W = 10 um, L = 0.5 um each.
     - Row short_resistance: 894 Ohm at slow_cold, limit 2 kOhm.
   * - O3
     - minor
     - Stepping only the phase enable leaves the DAC cells still during the measured step.
     - The settle bench steps the bits from 0 to 31 and the phase enable on the same edge.
     - Row settling: 319 ns at slow_cold with both drawn cells extracted (326 ns on the first schematic run).
   * - L1
     - serious
     - An asynchronous reset 10 us into a full-scale cathodic phase leaves 969 pC unbalanced and drops the short.
     - rst_n is for power-on only and leaves the IDLE outputs (electrode shorted). A synchronous abort after n cathodic cycles gives an anodic phase of exactly n cycles, then SHORT.
     - Row abort_balance: a full-scale pulse aborted 10 us into its cathodic phase leaves 4.8 pC at tt. The testbench ``rtl/pulse_sequencer_tb.sv`` aborts in every state (0 failures by hand, ``make -C rtl bench``); its sign-off bench is listed in ``signoff/pending``.
   * - L2
     - minor
     - After a long idle at code 1 the driver's gate nodes take about 2 us to settle, so a one-cycle SETUP loses part of the first phase.
     - SETUP lasts 4 cycles.
     - Rows restart_code1 and restart_code2 at slow_cold, with the sequencer co-simulated and its clock and start after 1 ms of idle with the electrode shorted: the worse phase is 1.37% off at code 1 and 1.33% at code 2, limit 10%.
   * - L3
     - minor
     - Channels that start together move the shared lines by the sum of their gate charges, which the static m = 1023 load cannot show.
     - The array rule is a count of starts in any phase window, given in the README with the loss per start per bit (see C2, and D2 for the count now in force).
     - Array bench: 10, 30 and 100 full-scale starts on one edge cost a full-scale channel 11.1, 33.4 and 111.2 pC in its 20 us phase at the worst corner (``make array-record``). Row array_starts holds 7 starts at every corner.
   * - L4
     - minor
     - One cycle at full scale is 96.9 pC, above the 94 pC limit, so unequal widths or a one-cycle slip fail charge balance.
     - A start with unequal or zero cathodic and anodic widths is refused.
     - ``rtl/pulse_sequencer_tb.sv`` checks equal enable lengths at widths 1, 20 and 255 and the refusal (by hand). Rows function and function_typical print the imbalance (at most 4.4 pC, fast_hot).
   * - B1
     - serious
     - Driver mirror units of 9 to 25 um2 give an anodic-to-cathodic sigma near 2.7%, so charge balance fails on most samples.
     - PMOS units W = 106 um, L = 3.8 um and NMOS units W = 56 um, L = 6 um (403 and 336 um2), every unit its own instance.
     - Row charge_balance: worst of 30 samples 31.1 pC (slow_cold), limit 94 pC. Row driver_ratio: the ratio's sigma over 30 samples of output_driver alone is 0.80% at tt and 0.83% at slow_cold, limit 0.9%.
   * - B2
     - serious
     - pfet_01v8 has a threshold near 1.12 V at ss and 0 C. With array units at W/L 0.25 to 0.4 the IARR node falls below what its sink needs and full scale drops to about 86 uA.
     - Array PMOS units W = 8 um, L = 4 um (W/L 2, 32 um2, moderate inversion) under W = 4 um, L = 0.5 um cascodes at PC.
     - Row headroom: at slow_cold the array units keep 139 mV past vdsat, the array cascodes 491 mV and the reference's sink cascodes 76 mV. Row fullscale at slow_cold: 94.2 uA.
   * - B3
     - serious
     - The plan's estimate of 85 to 135 CPU minutes gives 45 to 70 minutes of CI on two cores.
     - The CPU time of every bench is measured and recorded. Cost is cut per run, never by dropping a row.
     - README, section CPU: 3011 s of single-thread simulation in all, 1387 s of it in the 40 linearity samples. The spec check took 394 s of wall time on eight cores, and the whole of ``.ci/run`` 7 min 22 s.
   * - B4
     - minor
     - With 16 um2 units the major-carry sigma is about 0.27 LSB once the PMOS array is counted.
     - 24 um2 NMOS units and 32 um2 PMOS array units.
     - Row linearity: 40 of 40 samples pass at slow_cold. model_dnl_yield waits for the model.
   * - R1
     - serious
     - Each start charges a unit gate of about 0.13 pF from VB0, and turn-off dumps that charge to VSS. At 10 starts per microsecond the average draw equals the whole 0.78 uA VB0 branch, so VB0 sags and bit 0 collapses in every pulsing channel.
     - The sustained-rate rule of at most 0.5 starts per microsecond is replaced by a count of at most 7 starts in any phase window of at least 20 us (see C2, and D2, which lowered it to 6), which averages 0.35 per microsecond at 20 us phases.
     - ``signoff sim signoff/dersa.toml start_rate --corner tt`` (start_period 100 ns, the deck's own) and the same with ``--at start_period=2u`` (generator with the m = 1023 line loads, one channel at code 1, a stream of starts on VB0 for 100 us). At 10 starts per microsecond VB0 sags 36 mV and bit 0 of the pulsing channel loses 53%, so the case holds. At 0.5 starts per microsecond VB0 sags 1.5 mV and bit 0 loses 2.9%, and at 0.35 (``--at start_period=2.857u``) 1.0 mV and 2.0%.
   * - R2
     - serious
     - A replica of an MSB unit at VB4 under a cascode, fed the same current, is two current sources in series, so its node is undefined and a 1% feed error moves it by about 0.25 V.
     - The replica's lower device is a triode nfet_01v8 whose gate is at VCD, sized so its drop is the MSB saturation voltage plus about 0.08 V.
     - Row headroom at every corner (MSB margin above). A block run of the generator at slow_cold with 10 mismatch seeds kept SUM 113 to 129 mV above the MSB's vdsat.
   * - R3
     - minor
     - Code 21 (10101) reads the same reversed, and the anodic and short widths are both 10, so a reversed code bus or swapped width fields pass every function row.
     - A pulse at code 20 with a short width of 3 cycles against an anodic width of 10.
     - Row function_code20: 1.61% at tt, limit 10%. By hand, a reversed bus would give code 5 and an error near 75%. Swapped anodic and short fields make the start unequal, so it is refused and the error is 100%.

Review of the first circuit
---------------------------

The first whole circuit was reviewed as it landed, from its netlists, benches, measurement code and CI waveforms. Every case below has its fix or its reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - C1
     - serious
     - With the channel units' sources on the driver's VSS, full scale moved about 1% per mV of ground difference, and 100 full-scale channels on 0.45 Ohm of shared return lift VSS by several mV, in the cathodic phase only.
     - The units, their gate pull-downs and the generator diodes return to VSSA, a port of channel_dac, multibias_array, generator, channel and dersa, apart from the VSS of the driver, shifters and switch.
     - Row charge_shared_return, with VSS on 0.45 Ohm that also carries 99 further channels (8.3 to 8.4 mV in the cathodic phase): at most 31.7 pC over 30 samples (fast_hot sample 10), where the same sample gives 26.7 pC in row charge_balance on an ideal ground. At tt full scale moves from 95.28 to 95.36 uA (cathodic) and from 95.05 to 95.08 uA (anodic) (``signoff sim`` of the bench at ``return_ohm`` 0.45 and 0). That bench still tied the generator's VSS to the shared return, which D3 corrects.
   * - C2
     - serious
     - Each start charges its unit gates from the VB lines, and every unit on a line loses the same charge while its diode replaces it, so 100 starts on one edge cost a full-scale channel more than the 94 pC limit in one phase.
     - At most 7 starts in any window as long as the longest phase in use and at least 20 us, with the loss per start per bit in the README. D2 lowered the count to 6. Removing the charge from the precision lines (gates precharged from a separate line, or generator diodes of several units at as many times the current) changes the architecture and is not taken.
     - Array bench at every corner (``make array-record``, schematic cells): about 1.11 pC per full-scale start in a 20 us phase and 1.15 pC for the whole loss, and 0.15 to 0.31 pC per start per bit. Row array_starts: 7 starts cost at most 7.79 pC (slow_cold), limit 9.4 pC.
   * - C3
     - minor
     - The other channels' off gate switches leak from every VB line, and the m = 1023 line loads, with drain and source at 0 V, draw none.
     - Each VB line also carries the off transmission gate (nfet_01v8 and pfet_01v8, W = 1 um, L = 0.15 um) of the 1023 further channels, as kit devices with m = 1023 in ``benches/vb_lines.inc``. The switches were not lengthened, because the figure stays small.
     - Row fullscale at fast_hot: 95.93 and 96.32 uA, against 96.02 and 96.41 uA without the switches (first schematic run). Row bit_weight_error at fast_hot: the leakage takes 0.50% from bit 0.
   * - C4
     - minor
     - The driver's mirrors and cascodes hold about 4,270 of the channel's 4,430 um2 of gate area.
     - None at the time. A 1024-channel array needs the charge-balance sigma far from the limit, which the large units gave. The steered driver later took the area down to 956 um2 of gate with a smaller ratio sigma (E3, F1).
     - Row driver_ratio: 0.83% at slow_cold, about 16 pC over a 1937.5 pC phase. Row charge_balance: at most 31.1 pC over 30 samples. The drawn channel DAC tile is 453 um2 (channel_dac.area_um2); the driver is not drawn.
   * - C5
     - minor
     - bias_reference and multibias_array were written by Python scripts into sheets that no designer would draw or read.
     - Both sheets are drawn by hand with vectored instance names (MUIN[31:0], MU4[15:0] and so on), which xschem expands into separate devices with their own mismatch draws. The scripts are removed.
     - ``tests/test_netlists.py`` checks that every device is its own instance, the 32, 16, 8, 4, 2 and 1 units and cascodes of the array branches, and the eight reference stacks. LVS of the drawn array matches the sheet (``signoff/multibias_array.toml``).
   * - C6
     - minor
     - The co-simulated sequencer's dac_bridge drove 1.8 V into buffers that run from VDD, 1.62 V at slow_cold.
     - The bridge's high level is the corner's VDD (``out_high={vdd}`` in ``benches/sequencer.inc``).
     - Row function at slow_cold: 2.46%.
   * - C7
     - minor
     - At the cathodic turn-on the electrode current peaks at -81.9 uA against a settled -64.7 uA (tt, code 21), and the anodic at +69.7 against +64.6 uA.
     - None. The output units leave deep triode at turn-on and hand their spare channel charge to the mirror gate, which adds 1.65 pC to the cathodic phase and 0.84 pC to the anodic phase at code 21. Every remedy found costs power, area or low-code accuracy, as the design note "Output current overshoot at phase turn-on" sets out. The steered driver later removed the cause (E4, F1).
     - Pulse bench, which prints each phase's peak beside its settled current (``signoff sim``, schematic cells): 79.8 against 64.1 uA (slow_cold) and 84.2 against 65.3 uA (fast_hot) in the cathodic phase.

Review of the drawn core
------------------------

The core was reviewed again once multibias_array and channel_dac were drawn and every row had been run with both cells extracted. The review covered the layout scripts, the placement and tile notes, the new benches and the sign-off configurations, with simulations of seven whole channels starting beside a pulsing one and of the shared-return bench with the generator on its own ground. Each figure below names its run. The array and shared-return figures come from ``signoff sim`` with both drawn cells extracted and every other cell as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - D1
     - serious
     - The array rule allows too few pulses for cortical stimulation. At most 6 full-scale starts in any window as long as the longest phase give 1000 sites 300, 60 and 30 pulses per second a site with 20, 100 and 200 us windows, against phases of 100 to 200 us at a few hundred hertz, and nothing on chip enforces the rule. A linear filter on the unit gate, dummy switches or larger generator diodes only scale the loss, which is the dip's area times gm.
     - None in this design. Keeping the start charge off the VB lines (each unit gate precharged from a low-impedance replica of its line before it joins the line) is the next design, with the isolated p-well of D3 and the cascoded diodes of D5, and it gets a review of its own. Until then the rule of D2 stands and the README states it.
     - None yet. The array bench of D2 gives the loss per start that the next design must remove: 1.34 pC for a full-scale start over a 100 us phase at slow_cold.
   * - D2
     - serious
     - The array bench's starting channels were hand copies of the channel's devices with m equal to the count, without the drawn tile, the driver, the switch or the shifters. Seven whole channels starting on one edge cost a full-scale channel 8.67 pC in a 20 us phase and 9.36 pC over a 100 us phase (slow_cold), against 7.79 pC (20 us, slow_cold) and at most 8.08 pC (100 us) from the copies, which left no room for starts in earlier windows under the rule of at most 7 starts.
     - The starters are eight instances of ``channel`` itself, each its own instance with its own buffers, load and pad, started as the sequencer starts a pulse (bits and short on one edge, cathodic enable four cycles later). The rule is re-derived from that bench: at most 6 starts in any window as long as the longest phase in use and at least 20 us.
     - Row array_starts, six starts in a 20 us phase: 7.30, 7.43 and 7.19 pC at tt, slow_cold and fast_hot, limit 9.4 pC (``signoff run`` of a configuration holding only the array benches, their rows and the fault, commit 9974087). ``make array-record`` (commit 8ba90f8): six starts cost at most 8.02 pC over a 100 us phase, and 6, 7 and 8 starts are recorded at every corner with 20 and 100 us phases.
   * - D3
     - serious
     - The channel units and the generator diodes have their sources on VSSA but their bulks on VSS. In an array the channel's VSS rises with its cathodic current and the generator's does not, but the shared-return bench tied both to the shared node, so the body term cancelled. With the generator on its own ground the nominal imbalance at 0.45 Ohm is 25.1, 21.8 and 27.5 pC (tt, slow_cold, fast_hot) against 10.1, 6.4 and 13.6 pC from the earlier bench, for a cathodic rise of 5.4 to 5.5 mV.
     - Bench: the generator and the channel are placed apart, with the estimated wire loads of dersa between them (``dersa_wires``) and only the channel's VSS on the shared return. Design: none now. Units and diodes in an isolated p-well tapped to VSSA would remove the term and come with the redraw of D1. Until then the README budgets a channel's VSS rise in the cathodic phase at 6 mV, which costs 3.5 to 3.8 pC per mV.
     - Row charge_shared_return on the corrected bench, 10 samples at each corner: worst 46.1 pC (fast_hot sample 10), limit 94 pC (``signoff sim signoff/dersa.toml charge_return --corner tt,slow_cold,fast_hot``, commit 7d75919). Nominal runs at 0.15, 0.45 and 1.0 Ohm give the budget's cost. The earlier bench (commit 3ef391e) run on the same cells gives 10.1, 6.4 and 13.6 pC.
   * - D4
     - serious
     - Every active channel returns its DAC current on VSSA, and the array figures assumed VSSA ideal. A strap shared by a pulsing channel and its starters costs the pulsing channel charge for as long as both are in their phase, and many active channels lift a far tile's VSSA and lower its full scale. The README asked for upper-metal straps with no resistance target.
     - The budget is at most 20 mOhm from any tile to the generator diodes' sources, for phases of at most 100 us, and in proportion less for longer phases (2 Ohm us). The array bench holds the victim and every starter on a 20 mOhm strap, and its far-tile deck adds 1023 further full-scale channels on that strap.
     - Row array_starts runs on the 20 mOhm strap. Row array_far_tile: 93.62 uA at slow_cold with VSSA 0.48 mV up, limit 88 to 106 uA (``signoff sim signoff/dersa.toml array_far --corner slow_cold``, commit 5c53b46). ``make array-record`` with a 0.1 Ohm strap: 2.6 to 2.9 pC per start per Ohm over a 100 us phase.
   * - D5
     - minor
     - The bit-weight bench held the unit's drain at 0.35 V, while the summing node under the channel's cascode sits at 0.32 V (slow_cold), 0.36 V (tt) and 0.42 V (fast_hot), so the row read optimistic at slow_cold and pessimistic at fast_hot.
     - The bench takes the summing node from the channel's own cascode at VCD (nfet_g5v0d10v5 as in channel_dac, VCD and IARR from bias_reference, its drain on a copy of the driver's input diode). With it the row missed at slow_cold (2.60%, bit 4, summing node 0.32 V). The VCD replica's triode drop in bias_reference was then lengthened from 5.5 to 7.5 um, which lifts the summing node to 0.39 V at slow_cold and brings the row under its limit. Generator diodes cascoded at the channel cascode's current density would remove the term, and they come with the redraw of D1.
     - Row bit_weight_error: 1.52%, 1.86% and 1.10% at tt, slow_cold and fast_hot, limit 2.5% (``signoff sim signoff/multibias_array.toml bit_weights``, commit 2397219). The crossings give 1.76%, 1.21% and 1.13% (ss 0 C with 3.6 V, ff 70 C at low supplies, ss 70 C), with the command and options of the corner crossings record.
   * - D6
     - minor
     - Row array_starts had only a maximum, so starting channels that never connect passed with no loss.
     - The array bench prints the dip of every VB line, and row array_vb_dip holds the least of them at 0.1 mV or more, a third of what one full-scale start makes.
     - Row array_vb_dip: 1.86, 1.88 and 1.83 mV at tt, slow_cold and fast_hot. The planted fault ``tests/faults/starter_bits_unconnected.patch`` feeds the starters' bit buffers from their anodic source, and the row then reads 0.0014 to 0.0030 mV and fails at every corner (the run named under D2).
   * - D7
     - minor
     - The common-centroid map cancels linear gradients only. Bits 0 to 2 sit in the middle of the core and bit 3 wholly on its outer ring, so a gradient that grows with the square of the distance from the centre moves bits 0 to 2 against bits 3, 4 and the input.
     - None now. The placement note gives each branch's mean squared distance from the centre (32 um2 for bits 0 and 1, 208 um2 for bit 2, 675 um2 for the input, 793 and 856 um2 for bits 3 and 4). A map that also balances these needs more units per low bit and is left for the redraw of D1.
     - None. No gradient of this kind is simulated.
   * - D8
     - minor
     - Bits 1 to 3 of a tile face units on both sides, bit 4 faces the tile's own cascode and bit 0 the cascode of the tile to its west, and bit 0 of the first tile of a row faces nothing.
     - The tile note says which units face which neighbours. Each row of tiles takes a dummy tile at its west end, which the first channel's bit 0 needs, and one at its east end so that both ends are alike. The README's array section states it.
     - None. The neighbours were read from the tile script, and no row of tiles is drawn.

Review of the model, the sequencer's sign-off and the datasheet
---------------------------------------------------------------

The third landing was reviewed with its model and bench, the sequencer's bench and flow in sign-off, the datasheet and the repairs of the drawn core. Unless stated otherwise, each figure below is from ``signoff run signoff/dersa.toml`` in the CI run of ``.ci/run`` on a clean clone of commit ea197c6, with multibias_array and channel_dac extracted and every other cell as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - E1
     - serious
     - Row model_agreement could not see the model's output-resistance term. Without it the cathodic prediction at code 31 moves by 0.22 LSB at slow_cold, within the row's 0.3 LSB, and the block runs share the judged sweep's load.
     - The model bench runs a second 32-code sweep of dersa with ELEC held at VMID (``benches/model_hold.sp``), and row model_load holds the largest difference between the model's load loss and the transistors' within 0.05 LSB at every corner. The fit still takes nothing from either sweep.
     - Row model_load: 0.0049, 0.0073 and 0.0039 LSB at tt, slow_cold and fast_hot, against a largest transistor load loss of 0.177, 0.216 and 0.149 LSB. The planted fault ``tests/faults/model_rout_dropped.patch`` drops the term from a copy of the model, and the row then reads 0.149 to 0.216 LSB and fails at every corner.
   * - E2
     - serious
     - The function rows run codes 21 and 20 at a 10% limit, so bits 0 and 1 swapped between the sequencer and the DAC (21 becomes 22, 4.8%) or bit 1 stuck at 0 pass, and the linearity bench drives the bits from sources.
     - Row delivered_code runs pulses at codes 21, 10 and 4 through the co-simulated sequencer and reads each pulse's code in each phase as 31 times its charge over that of the pulses at 21 and 10, so the channel's gain cancels. Code 4 was added because a swap of bits 2 and 4 leaves 21 and 10 unchanged. The slips the three pulses cannot see are caught by rows function_code20, restart_code1 and restart_code2 (README, section Delivered code).
     - Row delivered_code: 0 misses at every corner. The planted fault ``tests/faults/sequencer_bits_swapped.patch`` swaps bits 0 and 1 on the co-simulation bus, and the row then reads 4 misses at every corner while the function row stays within its limit.
   * - E3
     - serious
     - The datasheet gave no area per channel. The sequencer, one per channel, routes to 8,226 um2, and the undrawn driver held about 4,270 um2 of gate, so a site was likely over 13,000 um2 against 2,246 um2 for the dissertation's channel.
     - The driver is redesigned for area (design note "Output driver topology"): 956 um2 of gate against 4,273 um2. The datasheet gives the area of each block of a site, drawn or as gate area, says that the logic is one per channel today, and gives the plan's site budget after the array design.
     - ``python3 -m dersa.area build/xschem/output_driver.spice output_driver``: 47 devices, 956 um2. The datasheet's area section, from the CI run named at the top of this section.
   * - E4
     - serious
     - The turn-on overshoot was given at code 21 only, while at code 2, slow_cold, the cathodic peak was 3.2 times the settled current with 1.35% extra charge.
     - The steered driver keeps every output unit out of triode at the phase edges, so the peak is gone rather than shrunk. Row turn_on_peak holds the worse phase's peak over its settled current at codes 1, 2 and 31 at every corner within 1.5, and the datasheet tabulates peak, settled current and extra charge.
     - Row turn_on_peak: worst 1.0035 (fast_hot, code 1). The driver study (``make driver-study``) gives 4.07 at code 1 and 3.21 at code 2 for the earlier driver, and 1.006 for the steered one.
   * - e1
     - minor
     - The driver-ratio row was labelled "extracted multibias_array" in the datasheet while the driver is a schematic.
     - Each row of the datasheet says which blocks it simulates as drawn and which as schematics.
     - The datasheet.
   * - e2
     - minor
     - VMID had no current rating, though it sources and sinks the sum of every active channel's electrode current.
     - The pin table and the array section rate it at up to 106 uA a channel.
     - The datasheet.
   * - e3
     - minor
     - The hold slack of 0.149 ns assumes inputs launched from registers on the block's own clock tree, with the ff library at 1.95 V while the supply may reach 1.98 V, and these conditions were given only in the README.
     - The datasheet's sequencer section gives the port budgets and the libraries of its timing.
     - The datasheet.

Review of the plan for the whole channel, drawn and small
---------------------------------------------------------

The plan for the whole channel was reviewed before the driver was redesigned. The fixes below are in the steered driver, whose comparison with the earlier driver is the design note "Output driver topology" (``make driver-study``, commit d52d496). Figures name the same CI run as the section above.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - F1
     - serious
     - Smaller output units do not lower the turn-on peak, because the released charge and the mirror gate's capacitance scale together. A PMOS stage that is off before its phase still kicks IDAC as it leaves triode, and an NMOS diode starved until the cathodic edge charges from 0 V.
     - The PMOS outputs run whenever the bits are on and are steered to ELEC in the anodic phase and into the NMOS diodes in every other phase, and the NMOS outputs are steered from ELEC in the cathodic phase and from VDDH through dump cascodes otherwise. Both pairs switch make-before-break (design note "Anodic turn-on peak from the steering pair").
     - Row turn_on_peak at every corner. The driver study compares both topologies at codes 1, 2 and 31.
   * - F2
     - serious
     - The column budget of 453 + 2,000 + 400 um2 under 3,000 um2 leaves almost nothing for the spacing between high-voltage and core n-wells, and the array design grows the tile and adds a logic cell, so a site comes to about 3,600 um2.
     - The datasheet states the site budget as the array will build it (at most 3,800 um2, pads and ESD outside) beside today's column budget of 3,000 um2 with well spacings included. No area row is locked.
     - The drawn cells' areas from their sign-off, and the column's bounding box from ``make column`` (section below).
   * - F3
     - serious
     - The cathodic phase returns 8 x IDAC on the driver's VSS and the anodic phase none, so the shared-return case rises from about 5.5 to 8.7 mV and the body term adds about 16 to 20 pC.
     - Listed among the topology's costs in the design note "Output driver topology". Row charge_shared_return carries it, and the README's channel VSS budget is restated from it: at most 9.1 mV in the cathodic phase, at 4.3 to 4.7 pC per mV. The isolated p-well of D3 removes the term with the array design.
     - Row charge_shared_return: worst 58.3 pC (fast_hot sample 2) against 46.4 pC with the earlier driver. Nominal runs at 0.15, 0.45 and 1.0 Ohm: 8.7 to 8.9 mV at 0.45 Ohm (``signoff sim signoff/dersa.toml charge_return --samples 0 --at return_ohm=0.15,0.45,1.0``, commit cdd2bdd).
   * - f1
     - minor
     - The PMOS output's drain sits at the NMOS diode in the cathodic phase and at ELEC in the anodic phase, a systematic ratio term that grows as the unit shrinks.
     - A level-drop PMOS puts the diode-side steering drain near the anodic ELEC, and the units sit about 0.1 V past saturation, so the drain moves under 15 mV between phases (design note "Steered driver's phase ratio against the PMOS drain").
     - Driver study: systematic ratio error 0.17, 0.57 and -0.10% at tt, slow_cold and fast_hot. Row charge_balance: worst 24.8 pC at every corner with mismatch.
   * - f2
     - minor
     - A 30-sample sigma has about 13% spread, so a true 0.83% reads over 0.9% about one time in four.
     - The NMOS units are sized for a ratio sigma near 0.5%.
     - Row driver_ratio: 0.46% at tt and 0.48% at slow_cold.
   * - f3
     - minor
     - The sink becomes a 4:4 NMOS mirror fed by the 1:4 PMOS mirror, and VPC takes charge at both anodic edges.
     - The README and the datasheet state the structure. The array design's VPC budget must count both edges.
     - The README's section Output driver and the datasheet. The array design is not built yet.

Review of the drawn channel
---------------------------

The channel was reviewed once output_driver, short_switch and level_shifter were drawn, placed with the channel DAC tile as one column and simulated as their extractions in every whole-circuit row. The review covered the three layout scripts, the column script and its note, the placement and failure notes, the block configurations and the benches that moved to them. Unless stated otherwise, each figure is from the CI run of ``.ci/run`` on a clean clone of commit 530e2cb.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - G1
     - serious
     - The first drawing of output_driver was 78.0 um high, 2,677 um2 against its budget of 2,000 um2, and put the column at 3,516 um2 against 3,000 um2. The cascodes stood in 10 um fingers in rows of their own beside a few switches, the NMOS mirror took two rows with whole-unit dummies, and the gate channel held ten tracks.
     - The second drawing folds the cascodes into 4 and 5 um fingers, draws the NMOS mirror as one row with one-finger dummies, moves the PMOS switches and off pulls beside the PMOS mirror and takes every switch gate from its pin's riser, so the channel keeps six tracks (design note "output_driver layout", both drawings with their figures).
     - output_driver.area_um2: 1,998 um2, 58.22 um high. ``make column``: 34.32 um by 82.68 um, 2,838 um2, Magic DRC of the joins clean.
   * - G2
     - moderate
     - The one-row NMOS mirror shares drains in pairs, so it is symmetric only with the diode units at both ends (D M M K K K K M M D). Only the diode group then has a unit beside a dummy, and an edge effect on the end units moves the ratio, which the kit's mismatch model does not show.
     - None in this drawing. The dummies are one finger of the unit's own size, so the end units see the same edge as the others, and the two-row centroid of the first drawing, which gave each group two end places, cost about 9 um of height.
     - Row driver_ratio reads random mismatch only: 0.35% at tt and 0.38% at slow_cold (output_driver sign-off). No systematic edge term is simulated.
   * - G3
     - moderate
     - The bits enter the DAC tile at the column's south edge and the phase enables enter the level shifters at its north edge, so a logic cell at one end of the column must route three lines past it.
     - None here. The array design, which adds the per-channel logic cell, chooses the route or moves the control strip (design note "Channel column").
     - The column picture and note.
   * - G4
     - minor
     - The level shifters carry VMID and the switch carries VDD as unlabelled feed-through tracks, whose capacitance is in no cell's extraction.
     - Stated in the design note "Channel column". Both lines are held by low-impedance sources in every bench, so a few fF a cell do not show.
     - None.
   * - G5
     - minor
     - The first planted layout fault exchanged the drains of an MND and an MNK unit, which LVS cannot see, because the eight units are alike and only their count on SN and on SK shows in the netlist.
     - The fault exchanges the drains of MNCE[0] and MNCD[0] (ELEC and VDDH) instead.
     - Fault ``tests/faults/driver_drains_exchanged.patch``, caught by lvs in ``signoff/output_driver.toml``.
   * - G6
     - minor
     - Every point of the DC sweeps (linearity and the model's decks) falls back on dynamic gmin stepping, and the direct Newton tries before it took about a third of each sweep. On a slow_cold linearity sample the fallback stays at the first point of each sweep when the driver and the level shifters are taken out and IDAC is held by a source, and returns with either of them, but its cause is not known.
     - The DC decks set ``noopiter`` and ``itl2=10``, so the fallback starts sooner.
     - One linearity sample at tt ran in 53 s against 82 s, with a byte-identical output file (the deck of commit 6df6662 and the one before it, run side by side). The CPU table of the README.
   * - G7
     - minor
     - The joins of the column and of the control strip are checked by Magic's full rules only.
     - None. The kit's KLayout deck runs on each leaf in its sign-off.
     - ``make column``: no Magic DRC error in the column or in two columns abutted.
   * - G8
     - moderate
     - Idle SUM floats near 1.1 V; turn-on lifts it to 2.72 V (commit 8966f4b), over the units' 1.95 V.
     - MCS, 16 um2 nfet_01v8 capacitor, SUM to VSSA.
     - Row unit_drain_peak: 1.56 V at fast_hot (CI run of 814ead1).
   * - G9
     - minor
     - Power was stated without its phase; SETUP and the interphase draw more (9 x IDAC from VDDH).
     - README and datasheet state it for either phase only.
     - Row power: 577 uW at tt (CI run of 814ead1).

Headroom
--------

Least vds minus vdsat, in mV, of each group of devices that must saturate, over codes 15, 16 and 31 in the phase where each device conducts, from the headroom bench of the CI run of commit ea197c6. Units and cascodes of one array branch share their nodes, so one replica stands for each branch, and the driver's vectored units and cascodes share their nets, so one replica stands for each group. The devices of the drawn cells and of the driver are read through replicas whose terminals follow the labelled nets, because an extracted device loses its schematic name and ngspice cannot probe a vectored instance by name. The lower devices of the reference's self-cascodes and of the replicas sit at the triode edge by design and are not listed.

.. list-table::
   :header-rows: 1

   * - devices
     - tt
     - slow_cold
     - fast_hot
   * - array PMOS units
     - 150
     - 139
     - 166
   * - array PMOS cascodes
     - 671
     - 491
     - 680
   * - reference sink cascodes (IARR, PC, VPC and mirror feeds)
     - 288
     - 76
     - 510
   * - reference shields and VDDH copies
     - 971
     - 834
     - 1098
   * - channel units
     - 204
     - 181
     - 247
   * - channel cascode
     - 1588
     - 1247
     - 1918
   * - driver PMOS input unit and its cascode
     - 127
     - 120
     - 135
   * - driver PMOS output units, both phases
     - 112
     - 97
     - 127
   * - steering cascodes to ELEC, anodic
     - 251
     - 137
     - 352
   * - steering cascodes to the NMOS diodes and the level drop, cathodic
     - 440
     - 111
     - 789
   * - NMOS diode units and their cascodes, cathodic
     - 137
     - 127
     - 150
   * - NMOS output units, cathodic
     - 124
     - 108
     - 143
   * - NMOS output cascodes, cathodic
     - 246
     - 146
     - 330

The reference's PC sink cascode has the least margin at slow_cold, and the driver's PMOS output units the least of the driver, 97 mV. The VPC and VNC replicas share each stack's room between units and cascodes so that the cascodes also kept at least 50 mV at the hot crossings with low supplies, where ELEC comes nearest the rails, with the driver as a schematic. With the drawn channel the NMOS output cascodes keep 48.3 mV there (corner crossings record).
