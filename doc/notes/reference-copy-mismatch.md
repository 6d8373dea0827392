# Reference copy mismatch

The IREF input and the IARR sink are self-cascoded stacks of nfet_01v8 (unit W = 4 um, L = 8 um under a cascode whose gate is also at IREF), eight per side. With a W = 16 um, L = 1 um cascode the mismatch run at slow_cold (ss_mm, seeds 1 to 6) spread IARR from 24.37 to 25.29 uA, a sigma near 1.4%. The unit sits just inside triode, so the cascode's threshold moves the unit's drain and the copy nearly as much as the unit's own threshold does.

The cascode was enlarged to W = 32 um, L = 2 um at the same W/L. Over seeds 1 to 10 IARR now lies between 24.71 and 25.39 uA (sigma about 0.9%), and the IARR cascode keeps 0.23 V past vdsat at slow_cold.
