DERSA output driver alone, anodic-to-cathodic output ratio at full scale

.include ../spice/generator.sp
.include ../build/xschem/bias_reference.spice
.include ../build/xschem/multibias_array.spice
.include ../build/xschem/level_shifter.spice
.include surroundings.inc
.include drivers.inc

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xdriver VDDH 0 IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver
Xshiftcath VDD VDDH 0 CATH CATH_H CATH_HB level_shifter
Xshiftanod VDD VDDH 0 ANOD ANOD_H ANOD_HB level_shifter
Celec ELEC 0 50f

* full-scale DAC current (24.2 uA with the shunt), sunk through the source impedance of a cascoded DAC
Vidac IDAC idac_source 0
Idac idac_source 0 24u
Ridac idac_source 0 10meg
Cidac idac_source 0 30f

* bits and short unused, anodic 1-4 us, cathodic 5-8 us
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_source 0 0
Vb4 b4_source 0 0
Vshort short_source 0 0
Vanod anod_source 0 pwl(0 0 1u 0 1.002u {vdd} 4u {vdd} 4.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 8u {vdd} 8.002u 0)

.tran 10n 8u

.control
set num_threads=1
run
meas tran anodic_mean avg i(velec) from=3u to=4u
meas tran cathodic_mean avg i(velec) from=7u to=8u
meas tran input_mean avg i(vidac) from=3u to=8u
let anodic_ua = anodic_mean*1e6
let cathodic_ua = -cathodic_mean*1e6
let input_ua = input_mean*1e6
let ratio_error_pct = 100*(anodic_ua/cathodic_ua - 1)
print ratio_error_pct anodic_ua cathodic_ua input_ua
.endc
