* code 31 with setup 1-5 us, cathodic 5-25 us, interphase 5 us, anodic 30-50 us, no short

Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0)
Vanod anod_source 0 pwl(0 0 30u 0 30.002u {vdd} 50u {vdd} 50.002u 0)
