# Charge lost to other channels' starts

The array bench put a full-scale channel in its 20 us cathodic phase while 100 further channels started at full scale on one edge. The channel lost 111 pC at the electrode at every corner, more than the whole 94 pC charge-balance limit, although VB0 dipped by only 28 mV and VB4 by 39 mV.

Each start charges its unit gates from the VB lines. The generator diode of a line then carries less current until it has replaced that charge, and every unit on the line, the same device at the same gate voltage, loses the same charge whatever the line capacitance. The loss is linear in the count of starts (1.11 pC per full-scale start in a 20 us phase, 1.15 pC in all) and nearly the same for every bit (0.15 to 0.31 pC per start), so the earlier rule of 0.5 starts per microsecond, an average, did not bound it.

The array rule became a count: at most 7 starts in any window as long as the longest phase in use and never shorter than 20 us, which kept the loss within 9.4 pC. Those starters were copies of the channel's DAC devices with m equal to the count. With whole channels as starters (the drawn channel_dac extracted, the driver, the shorting switch and the level shifters, each channel its own instance) and a 20 mOhm VSSA strap shared with the victim, seven starts cost 9.36 pC over a 100 us phase at slow_cold, against 8.08 pC from the copies, and left no room for starts in earlier windows. Most of the extra loss comes with the parts that the copies left out. The strap adds 0.07 pC for seven starts in a 20 us phase at tt. The count is now 6, with 8.02 pC over a 100 us phase. The figures and the rule are in the README, section Array use. Taking the start charge off the precision lines, with unit gates precharged from a separate line or generator diodes of several units at as many times the current, would remove the rule but changes the architecture.
