DERSA headroom, vds minus vdsat of every device that must saturate, codes 15, 16 and 31

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc
.include headroom_replicas.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* code from one source, decoded into bits at the buffer inputs
Vcode code 0 0
Bb0 b0_source 0 V = {vdd}*(floor(V(code)+0.5) - 2*floor((V(code)+0.5)/2))
Bb1 b1_source 0 V = {vdd}*(floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
Bb2 b2_source 0 V = {vdd}*(floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
Bb3 b3_source 0 V = {vdd}*(floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
Bb4 b4_source 0 V = {vdd}*(floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
Vshort short_source 0 0

* phase 0 cathodic, 1 anodic
Vphase phase 0 0
Bcath cath_source 0 V = {vdd}*(1 - V(phase))
Banod anod_source 0 V = {vdd}*V(phase)

* Units and cascodes of one array branch share their nodes, so one replica stands for the branch.
* The lower devices of the reference's self-cascodes and of the replicas sit at the triode edge by design and are left out.
.control
let worst = 10
foreach phase 0 1
  alter vphase dc = $phase
  foreach code 15 16 31
    alter vcode dc = $code
    op
    echo "headroom at phase $phase (0 cathodic, 1 anodic), code $code"

    * generator
    let m_muin_0 = abs(@m.xh_muin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_muin.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mcin_0 = abs(@m.xh_mcin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mcin.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mu0_0 = abs(@m.xh_mu0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mu0.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mc0_0 = abs(@m.xh_mc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mc0.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mu1_0 = abs(@m.xh_mu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mu1.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mc1_0 = abs(@m.xh_mc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mc1.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mu2_0 = abs(@m.xh_mu2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mu2.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mc2_0 = abs(@m.xh_mc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mc2.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mu3_0 = abs(@m.xh_mu3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mu3.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mc3_0 = abs(@m.xh_mc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mc3.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mu4_0 = abs(@m.xh_mu4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mu4.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mc4_0 = abs(@m.xh_mc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh_mc4.msky130_fd_pr__pfet_01v8[vdsat])
    let m_mkarr_0 = abs(@m.xh_mkarr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_mkarr.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mkpc_0 = abs(@m.xdut.xgenerator.xreference.xmkpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgenerator.xreference.xmkpc.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mkvpc_0 = abs(@m.xdut.xgenerator.xreference.xmkvpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgenerator.xreference.xmkvpc.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mkmir_0 = abs(@m.xdut.xgenerator.xreference.xmkmir.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgenerator.xreference.xmkmir.msky130_fd_pr__nfet_01v8[vdsat])
    let m_msvpc = abs(@m.xdut.xgenerator.xreference.xmsvpc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xgenerator.xreference.xmsvpc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_msmir = abs(@m.xdut.xgenerator.xreference.xmsmir.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xgenerator.xreference.xmsmir.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mpnc = abs(@m.xdut.xgenerator.xreference.xmpnc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgenerator.xreference.xmpnc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpcd = abs(@m.xdut.xgenerator.xreference.xmpcd.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgenerator.xreference.xmpcd.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    compose generator values m_muin_0 m_mcin_0 m_mu0_0 m_mc0_0 m_mu1_0 m_mc1_0 m_mu2_0 m_mc2_0 m_mu3_0 m_mc3_0 m_mu4_0 m_mc4_0 m_mkarr_0 m_mkpc_0 m_mkvpc_0 m_mkmir_0 m_msvpc m_msmir m_mpnc m_mpcd
    print m_muin_0 m_mcin_0 m_mu0_0 m_mc0_0 m_mu1_0 m_mc1_0 m_mu2_0 m_mc2_0 m_mu3_0 m_mc3_0 m_mu4_0 m_mc4_0 m_mkarr_0 m_mkpc_0 m_mkvpc_0 m_mkmir_0 m_msvpc m_msmir m_mpnc m_mpcd

    * channel DAC
    let m_mu0 = abs(@m.xh_dmu0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_dmu0.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mu1 = abs(@m.xh_dmu1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_dmu1.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mu2 = abs(@m.xh_dmu2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_dmu2.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mu3 = abs(@m.xh_dmu3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_dmu3.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mu4 = abs(@m.xh_dmu4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh_dmu4.msky130_fd_pr__nfet_01v8[vdsat])
    let m_mc = abs(@m.xh_dmc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh_dmc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    compose dac values m_mu0 m_mu1 m_mu2 m_mu3 m_mu4 m_mc
    print m_mu0 m_mu1 m_mu2 m_mu3 m_mu4 m_mc

    * driver, both phases
    let m_mpi = abs(@m.xdut.xchannel.xdriver.xmpi.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpi.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpci = abs(@m.xdut.xchannel.xdriver.xmpci.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpci.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpk = abs(@m.xdut.xchannel.xdriver.xmpk.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpk.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpck = abs(@m.xdut.xchannel.xdriver.xmpck.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpck.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mni = abs(@m.xdut.xchannel.xdriver.xmni.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmni.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnci = abs(@m.xdut.xchannel.xdriver.xmnci.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnci.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    compose driver values m_mpi m_mpci m_mpk m_mpck m_mni m_mnci
    print m_mpi m_mpci m_mpk m_mpck m_mni m_mnci

    * driver output stack of the phase
    if $phase = 1
    let m_mpa0 = abs(@m.xdut.xchannel.xdriver.xmpa0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpa0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpa1 = abs(@m.xdut.xchannel.xdriver.xmpa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpa2 = abs(@m.xdut.xchannel.xdriver.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpa3 = abs(@m.xdut.xchannel.xdriver.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpca0 = abs(@m.xdut.xchannel.xdriver.xmpca0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpca0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpca1 = abs(@m.xdut.xchannel.xdriver.xmpca1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpca1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpca2 = abs(@m.xdut.xchannel.xdriver.xmpca2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpca2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpca3 = abs(@m.xdut.xchannel.xdriver.xmpca3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmpca3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      compose output values m_mpa0 m_mpa1 m_mpa2 m_mpa3 m_mpca0 m_mpca1 m_mpca2 m_mpca3
      print m_mpa0 m_mpa1 m_mpa2 m_mpa3 m_mpca0 m_mpca1 m_mpca2 m_mpca3
    else
    let m_mnk0 = abs(@m.xdut.xchannel.xdriver.xmnk0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnk0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnk1 = abs(@m.xdut.xchannel.xdriver.xmnk1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnk1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnk2 = abs(@m.xdut.xchannel.xdriver.xmnk2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnk2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnk3 = abs(@m.xdut.xchannel.xdriver.xmnk3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnk3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnck0 = abs(@m.xdut.xchannel.xdriver.xmnck0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnck0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnck1 = abs(@m.xdut.xchannel.xdriver.xmnck1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnck1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnck2 = abs(@m.xdut.xchannel.xdriver.xmnck2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnck2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let m_mnck3 = abs(@m.xdut.xchannel.xdriver.xmnck3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchannel.xdriver.xmnck3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      compose output values m_mnk0 m_mnk1 m_mnk2 m_mnk3 m_mnck0 m_mnck1 m_mnck2 m_mnck3
      print m_mnk0 m_mnk1 m_mnk2 m_mnk3 m_mnck0 m_mnck1 m_mnck2 m_mnck3
    end

    compose each values vecmin(generator) vecmin(dac) vecmin(driver) vecmin(output)
    let case_worst = vecmin(each)
    print case_worst
    if case_worst < worst
      let worst = case_worst
    end
  end
end
let min_margin_mv = 1000*worst
print min_margin_mv
.endc
