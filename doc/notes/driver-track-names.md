# Two metal2 tracks under one name in the driver script

## What failed

netgen found the first extraction of output_driver unlike its schematic: 20 pfet_g5v0d10v5 in the layout against 12 in the schematic after parallel devices were merged, and 29 nets against 20. The schematic's net DA had no match in the layout.

## Cause

The layout script draws each metal2 track once all its vias are known, keyed by the track's name, and a track keeps the height of its first via. The MPA drains (y = 23.8 um) and the sources of the steering cascodes (y = 27.9 um) were both called DA, so one track was drawn at 23.8 um over both x spans. The cascodes' DA vias at 27.9 um landed on no track, which cut the MPA drains off from the cascodes and left the cascodes' source strips apart.

## Fix

The mirror's track is now DA_low, and the riser at x = 29.7 um joins it to the cascodes' DA track. Every track in the script has a name of its own, and the extraction matches the schematic uniquely.
