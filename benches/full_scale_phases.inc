* code 31 with setup 1-5 us, cathodic 5-15 us, anodic 16-26 us

Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0)
Vanod anod_source 0 pwl(0 0 16u 0 16.002u {vdd} 26u {vdd} 26.002u 0)
