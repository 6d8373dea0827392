.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

.param starts=6 start_code=31 start_level=1 phase=20u vssa_ohm=20m active=0

* generator on the diodes' ground, every channel on one VSSA strap back to it
Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xvictim VDD VDDH 0 victim_vssa VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC channel
Xwires 0 VB0 VB1 VB2 VB3 VB4 VCD VPC VNC ELEC dersa_wires

* VSSA strap, carrying the further active channels' DAC current as copies of the victim's
Vvictim_vssa victim_vssa vssa_tiles 0
Rstrap vssa_tiles 0 {vssa_ohm}
Factive 0 vssa_tiles Vvictim_vssa {active}

* victim at code 31, short open at 1 us, cathodic from 5 us for the phase width
Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} {5u+phase} {vdd} {5.002u+phase} 0)
Vanod anod_source 0 0

* A starting channel is started as the sequencer starts a pulse: the bits rise and the short
* opens on one edge at 6 us, and the cathodic enable follows after the four setup cycles.
* Starters numbered above the count stay idle, shorted with their bits low.
.subckt starter VDD VDDH VSSA VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID params: index=1
.param level={start_level*(starts >= index)}
Vbit0 bit_source0 0 pwl(0 0 6u 0 6.002u {vdd*level*(floor(start_code/1)-2*floor(start_code/2))})
Vbit1 bit_source1 0 pwl(0 0 6u 0 6.002u {vdd*level*(floor(start_code/2)-2*floor(start_code/4))})
Vbit2 bit_source2 0 pwl(0 0 6u 0 6.002u {vdd*level*(floor(start_code/4)-2*floor(start_code/8))})
Vbit3 bit_source3 0 pwl(0 0 6u 0 6.002u {vdd*level*(floor(start_code/8)-2*floor(start_code/16))})
Vbit4 bit_source4 0 pwl(0 0 6u 0 6.002u {vdd*level*(floor(start_code/16)-2*floor(start_code/32))})
Vshort short_source 0 pwl(0 {vdd} 6u {vdd} 6.002u {vdd*(1-level)})
Vcath cath_source 0 pwl(0 0 10u 0 10.002u {vdd*level})
Vanod anod_source 0 0
Xbit0 bit_source0 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
Xbit1 bit_source1 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
Xbit2 bit_source2 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
Xbit3 bit_source3 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
Xbit4 bit_source4 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
Xcath cath_source 0 0 VDD VDD CATH sky130_fd_sc_hd__buf_2
Xanod anod_source 0 0 VDD VDD ANOD sky130_fd_sc_hd__buf_2
Xshort short_source 0 0 VDD VDD SHORT sky130_fd_sc_hd__buf_2
Xchannel VDD VDDH 0 VSSA VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC channel
Rload ELEC VMID 9.88k
Cpad ELEC 0 2p
Cwire ELEC 0 50f
.ends

Xstarter1 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=1
Xstarter2 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=2
Xstarter3 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=3
Xstarter4 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=4
Xstarter5 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=5
Xstarter6 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=6
Xstarter7 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=7
Xstarter8 VDD VDDH vssa_tiles VB0 VB1 VB2 VB3 VB4 VCD VPC VNC VMID starter index=8

* the count and the phase as nodes, for the figures below
Vstarts count 0 {starts}
Vstarters held 0 8
Vphase phase_width 0 {phase}

.save i(velec) v(VB0) v(VB1) v(VB2) v(VB3) v(VB4) v(vssa_tiles) v(count) v(held) v(phase_width)
.tran 10n {7u+phase}

* The victim's lost charge is its cathodic charge against that of a run with no start.
.control
set num_threads=1
alterparam start_level=0
reset
run
meas tran phase_end find v(phase_width) at=1u
let settled_from = phase_end + 3u
let settled_to = phase_end + 5u
meas tran quiet_charge integ i(velec) from=5u
meas tran quiet_early integ i(velec) from=5u to=25u
meas tran quiet_mean avg i(velec) from=$&settled_from to=$&settled_to
meas tran quiet_vssa avg v(vssa_tiles) from=$&settled_from to=$&settled_to
foreach line 0 1 2 3 4
  meas tran quiet_vb$line min v(VB$line) from=6u
end
alterparam start_level=1
reset
run
meas tran start_charge integ i(velec) from=5u
meas tran start_early integ i(velec) from=5u to=25u
meas tran start_count find v(count) at=1u
meas tran starters_held find v(held) at=1u
foreach line 0 1 2 3 4
  meas tran start_vb$line min v(VB$line) from=6u
end
if start_count > starters_held
  echo "error: the deck holds fewer starting channels than the count asks for"
else
  let loss_pc = 1e12*(start_charge - tran1.quiet_charge)
  let loss_per_start_pc = loss_pc/start_count
  let early_loss_pc = 1e12*(start_early - tran1.quiet_early)
  let vb0_dip_mv = 1e3*(tran1.quiet_vb0 - start_vb0)
  let vb1_dip_mv = 1e3*(tran1.quiet_vb1 - start_vb1)
  let vb2_dip_mv = 1e3*(tran1.quiet_vb2 - start_vb2)
  let vb3_dip_mv = 1e3*(tran1.quiet_vb3 - start_vb3)
  let vb4_dip_mv = 1e3*(tran1.quiet_vb4 - start_vb4)
  let least_dip_mv = vb0_dip_mv
  foreach dip vb1_dip_mv vb2_dip_mv vb3_dip_mv vb4_dip_mv
    if $dip < least_dip_mv
      let least_dip_mv = $dip
    end
  end
  let cathodic_pc = -1e12*tran1.quiet_charge
  let cathodic_ua = -1e6*tran1.quiet_mean
  let vssa_mv = 1e3*tran1.quiet_vssa
  print loss_pc loss_per_start_pc early_loss_pc vb0_dip_mv vb1_dip_mv vb2_dip_mv vb3_dip_mv vb4_dip_mv least_dip_mv cathodic_pc cathodic_ua vssa_mv
end
.endc
