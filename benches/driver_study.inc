* output driver block run: the DAC current of the code turns on as SETUP turns the bits on 4 us
* before the cathodic phase, then a 1 us interphase and the anodic phase, 4 us each

.include ../spice/generator.sp
.include surroundings.inc
.include drivers.inc

.param code=31

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xshiftcath VDD VDDH 0 CATH CATH_H CATH_HB level_shifter
Xshiftanod VDD VDDH 0 ANOD ANOD_H ANOD_HB level_shifter
Ccathh CATH_H 0 20f
Ccathhb CATH_HB 0 20f
Canodh ANOD_H 0 20f
Canodhb ANOD_HB 0 20f
Celec ELEC 0 50f

* the driver's own supplies through their own meters
Vdriver_vddh VDDH driver_vddh 0
Vdriver_vss driver_vss 0 0

* DAC current, through a cascoded DAC's source impedance
Vidac IDAC idac_source 0
Idac idac_source 0 pwl(0 0 1u 0 1.01u {code*0.78125u} 14u {code*0.78125u} 14.01u 0)
Ridac idac_source 0 100meg
Cidac idac_source 0 30f

* bits and short unused, cathodic 5-9 us, anodic 10-14 us
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_source 0 0
Vb4 b4_source 0 0
Vshort short_source 0 0
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 9u {vdd} 9.002u 0)
Vanod anod_source 0 pwl(0 0 10u 0 10.002u {vdd} 14u {vdd} 14.002u 0)

* steps of at most 20 ns, so a turn-on peak of a few tens of nanoseconds is resolved
.tran 5n 15u 0 20n

.control
set num_threads=1
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata turn_on.dat i_elec cath anod

* settled currents, supplies and ground return in each phase
meas tran cathodic_mean avg i(velec) from=8.5u to=9u
meas tran anodic_mean avg i(velec) from=13.5u to=14u
meas tran vss_cathodic avg i(vdriver_vss) from=7u to=9u
meas tran vss_anodic avg i(vdriver_vss) from=12u to=14u
meas tran vddh_cathodic avg i(vdriver_vddh) from=7u to=9u
meas tran vddh_anodic avg i(vdriver_vddh) from=12u to=14u
meas tran vddh_between avg i(vdriver_vddh) from=9.3u to=9.9u
let ratio_error_pct = 100*(anodic_mean/(-cathodic_mean) - 1)
let vss_cathodic_ua = 1e6*vss_cathodic
let vss_anodic_ua = 1e6*vss_anodic
let vddh_cathodic_ua = 1e6*vddh_cathodic
let vddh_anodic_ua = 1e6*vddh_anodic
let vddh_interphase_ua = 1e6*vddh_between
let power_uw = vddh_cathodic_ua*v(vddh_source)[0]
if vddh_anodic_ua > vddh_cathodic_ua
  let power_uw = vddh_anodic_ua*v(vddh_source)[0]
end
print ratio_error_pct vss_cathodic_ua vss_anodic_ua vddh_cathodic_ua vddh_anodic_ua vddh_interphase_ua power_uw
.endc
