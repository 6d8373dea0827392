# Generator cells with gate contacts on one side

The first level shifter script asked the generator for gate contacts on one side of each device only (topc or botc 0). Magic's full DRC then reported metal 1 and local interconnect spacing errors (met1.2, li.c2, li.3) wherever a wire or rail had been placed from the device's expected geometry. The generator centres its cell on the drawn device including its contacts, so a cell without its bottom contacts has its diffusion and strips shifted by half of the missing contact row, about 0.1 um.

Every device is now drawn with both gate contacts, so that its origin is at the centre of the gate. The inverter's spare contacts were below the least metal 1 area (met1.6, 0.083 um2) and are widened to 0.4 um with a short metal 1 bar each.
