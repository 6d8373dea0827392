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

    * driver PMOS, on in both phases
    let m_mpi = abs(@m.xh_mpi.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpi.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpci = abs(@m.xh_mpci.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpci.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m_mpa = abs(@m.xh_mpa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    compose driver values m_mpi m_mpci m_mpa
    print m_mpi m_mpci m_mpa

    * driver path of the phase: the steering cascode to ELEC, or the NMOS mirror
    if $phase = 1
      let m_mpce = abs(@m.xh_mpce.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpce.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      compose output values m_mpce
      print m_mpce
    else
      let m_mpcn = abs(@m.xh_mpcn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let m_mpx = abs(@m.xh_mpx.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh_mpx.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let m_mnci = abs(@m.xh_mnci.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh_mnci.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let m_mnd = abs(@m.xh_mnd.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh_mnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let m_mnk = abs(@m.xh_mnk.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh_mnk.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let m_mnce = abs(@m.xh_mnce.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh_mnce.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      compose output values m_mpcn m_mpx m_mnci m_mnd m_mnk m_mnce
      print m_mpcn m_mpx m_mnci m_mnd m_mnk m_mnce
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
