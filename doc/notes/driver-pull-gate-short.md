# PMOS off pull gate contact across a switch gate line

## What failed

The first drawing with the PMOS gate switches and off pulls beside the PMOS mirror passed Magic's DRC, but netgen found the ports ANOD_H and CATH_H shorted in output_driver.

## Cause

MSDP's gate took a metal1 line from its contact at x = 4.5 um straight up to a via at y = 10.6 um, above the first off pull (MSAU, centred at x = 3.6 um). The off pull's gate is 4 um long and the metal1 of its gate contact runs along it, so the line met MSAU's gate contact, which is on ANOD_H. Magic's DRC sees no error where two metal1 shapes overlap.

## Fix

Both off pulls were moved up by 0.4 um, and MSDP's gate line now stops at y = 9.63 um, below the first off pull, where a metal2 jog takes it east to the CATH_H riser. LVS then matched. Any metal1 line near an off pull must keep clear of the whole length of its gate, not only of its centre.
