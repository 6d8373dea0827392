* stand-in for the array bench's circuit: a cathodic current that the starts lower by a known step
* from 6 us to the phase end, and VB lines that dip by known amounts
.param starts=6 start_level=1 phase=20u step=1u
.param dip0=2m dip1=3m dip2=1m dip3=4m dip4=5m

Velec elec 0 0
Ielec 0 elec pwl(0 0 5u 0 5.001u -95u 6u -95u 6.001u {-95u+start_level*step} {5u+phase} {-95u+start_level*step} {5.001u+phase} 0)

Vvb0 VB0 0 pwl(0 0.6 6u 0.6 6.1u {0.6-start_level*dip0} 7u 0.6)
Vvb1 VB1 0 pwl(0 0.6 6u 0.6 6.1u {0.6-start_level*dip1} 7u 0.6)
Vvb2 VB2 0 pwl(0 0.6 6u 0.6 6.1u {0.6-start_level*dip2} 7u 0.6)
Vvb3 VB3 0 pwl(0 0.6 6u 0.6 6.1u {0.6-start_level*dip3} 7u 0.6)
Vvb4 VB4 0 pwl(0 0.6 6u 0.6 6.1u {0.6-start_level*dip4} 7u 0.6)
Vvssa vssa_tiles 0 0.5m

Vstarts count 0 {starts}
Vstarters held 0 8
Vphase phase_width 0 {phase}

.tran 10n {7u+phase}
