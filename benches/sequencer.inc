.subckt sequencer VDD VSS CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED
+ params: code=21 cathodic_width=10 interphase_width=5 anodic_width=10 short_width=10
+ code_after=0 code_change=1 code_last=0 last_change=2

* clock and controls
* in_low equals in_high so that an edge never passes through x, which the
* flops would take as a second clock edge.
acontrol [%vd(CLK VSS) %vd(RST_N VSS) %vd(START VSS) %vd(ABORT VSS)]
+ [clk_d rst_n_d start_d abort_d] sequencer_in
.model sequencer_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10

* code and widths
* Each setting bit is a 0 or 1 V source, because the values are instance
* parameters and d_cosim takes no constant inputs. The code steps from code
* to code_after at code_change and to code_last at last_change (in seconds),
* which by default fall after the end of every bench.
vcode4 code4 VSS pwl(0 {floor(code/16)-2*floor(code/32)}
+ {code_change} {floor(code/16)-2*floor(code/32)}
+ {code_change+1n} {floor(code_after/16)-2*floor(code_after/32)}
+ {last_change} {floor(code_after/16)-2*floor(code_after/32)}
+ {last_change+1n} {floor(code_last/16)-2*floor(code_last/32)})
vcode3 code3 VSS pwl(0 {floor(code/8)-2*floor(code/16)}
+ {code_change} {floor(code/8)-2*floor(code/16)}
+ {code_change+1n} {floor(code_after/8)-2*floor(code_after/16)}
+ {last_change} {floor(code_after/8)-2*floor(code_after/16)}
+ {last_change+1n} {floor(code_last/8)-2*floor(code_last/16)})
vcode2 code2 VSS pwl(0 {floor(code/4)-2*floor(code/8)}
+ {code_change} {floor(code/4)-2*floor(code/8)}
+ {code_change+1n} {floor(code_after/4)-2*floor(code_after/8)}
+ {last_change} {floor(code_after/4)-2*floor(code_after/8)}
+ {last_change+1n} {floor(code_last/4)-2*floor(code_last/8)})
vcode1 code1 VSS pwl(0 {floor(code/2)-2*floor(code/4)}
+ {code_change} {floor(code/2)-2*floor(code/4)}
+ {code_change+1n} {floor(code_after/2)-2*floor(code_after/4)}
+ {last_change} {floor(code_after/2)-2*floor(code_after/4)}
+ {last_change+1n} {floor(code_last/2)-2*floor(code_last/4)})
vcode0 code0 VSS pwl(0 {floor(code/1)-2*floor(code/2)}
+ {code_change} {floor(code/1)-2*floor(code/2)}
+ {code_change+1n} {floor(code_after/1)-2*floor(code_after/2)}
+ {last_change} {floor(code_after/1)-2*floor(code_after/2)}
+ {last_change+1n} {floor(code_last/1)-2*floor(code_last/2)})
vcw7 cw7 VSS {floor(cathodic_width/128)-2*floor(cathodic_width/256)}
vcw6 cw6 VSS {floor(cathodic_width/64)-2*floor(cathodic_width/128)}
vcw5 cw5 VSS {floor(cathodic_width/32)-2*floor(cathodic_width/64)}
vcw4 cw4 VSS {floor(cathodic_width/16)-2*floor(cathodic_width/32)}
vcw3 cw3 VSS {floor(cathodic_width/8)-2*floor(cathodic_width/16)}
vcw2 cw2 VSS {floor(cathodic_width/4)-2*floor(cathodic_width/8)}
vcw1 cw1 VSS {floor(cathodic_width/2)-2*floor(cathodic_width/4)}
vcw0 cw0 VSS {floor(cathodic_width/1)-2*floor(cathodic_width/2)}
viw7 iw7 VSS {floor(interphase_width/128)-2*floor(interphase_width/256)}
viw6 iw6 VSS {floor(interphase_width/64)-2*floor(interphase_width/128)}
viw5 iw5 VSS {floor(interphase_width/32)-2*floor(interphase_width/64)}
viw4 iw4 VSS {floor(interphase_width/16)-2*floor(interphase_width/32)}
viw3 iw3 VSS {floor(interphase_width/8)-2*floor(interphase_width/16)}
viw2 iw2 VSS {floor(interphase_width/4)-2*floor(interphase_width/8)}
viw1 iw1 VSS {floor(interphase_width/2)-2*floor(interphase_width/4)}
viw0 iw0 VSS {floor(interphase_width/1)-2*floor(interphase_width/2)}
vaw7 aw7 VSS {floor(anodic_width/128)-2*floor(anodic_width/256)}
vaw6 aw6 VSS {floor(anodic_width/64)-2*floor(anodic_width/128)}
vaw5 aw5 VSS {floor(anodic_width/32)-2*floor(anodic_width/64)}
vaw4 aw4 VSS {floor(anodic_width/16)-2*floor(anodic_width/32)}
vaw3 aw3 VSS {floor(anodic_width/8)-2*floor(anodic_width/16)}
vaw2 aw2 VSS {floor(anodic_width/4)-2*floor(anodic_width/8)}
vaw1 aw1 VSS {floor(anodic_width/2)-2*floor(anodic_width/4)}
vaw0 aw0 VSS {floor(anodic_width/1)-2*floor(anodic_width/2)}
vsw7 sw7 VSS {floor(short_width/128)-2*floor(short_width/256)}
vsw6 sw6 VSS {floor(short_width/64)-2*floor(short_width/128)}
vsw5 sw5 VSS {floor(short_width/32)-2*floor(short_width/64)}
vsw4 sw4 VSS {floor(short_width/16)-2*floor(short_width/32)}
vsw3 sw3 VSS {floor(short_width/8)-2*floor(short_width/16)}
vsw2 sw2 VSS {floor(short_width/4)-2*floor(short_width/8)}
vsw1 sw1 VSS {floor(short_width/2)-2*floor(short_width/4)}
vsw0 sw0 VSS {floor(short_width/1)-2*floor(short_width/2)}
asetting
+ [%vd(code4 VSS) %vd(code3 VSS) %vd(code2 VSS) %vd(code1 VSS) %vd(code0 VSS)
+ %vd(cw7 VSS) %vd(cw6 VSS) %vd(cw5 VSS) %vd(cw4 VSS) %vd(cw3 VSS) %vd(cw2 VSS) %vd(cw1 VSS) %vd(cw0 VSS)
+ %vd(iw7 VSS) %vd(iw6 VSS) %vd(iw5 VSS) %vd(iw4 VSS) %vd(iw3 VSS) %vd(iw2 VSS) %vd(iw1 VSS) %vd(iw0 VSS)
+ %vd(aw7 VSS) %vd(aw6 VSS) %vd(aw5 VSS) %vd(aw4 VSS) %vd(aw3 VSS) %vd(aw2 VSS) %vd(aw1 VSS) %vd(aw0 VSS)
+ %vd(sw7 VSS) %vd(sw6 VSS) %vd(sw5 VSS) %vd(sw4 VSS) %vd(sw3 VSS) %vd(sw2 VSS) %vd(sw1 VSS) %vd(sw0 VSS)]
+ [code4_d code3_d code2_d code1_d code0_d
+ cw7_d cw6_d cw5_d cw4_d cw3_d cw2_d cw1_d cw0_d
+ iw7_d iw6_d iw5_d iw4_d iw3_d iw2_d iw1_d iw0_d
+ aw7_d aw6_d aw5_d aw4_d aw3_d aw2_d aw1_d aw0_d
+ sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d]
+ sequencer_setting
.model sequencer_setting adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-10 fall_delay=1e-10

* Node order follows rtl/sequencer_cosim.sv. An output delay below 1 ns
* draws an impossible-delay warning from d_cosim at the first time step.
alogic
+ [clk_d rst_n_d start_d abort_d code4_d code3_d code2_d code1_d code0_d
+ cw7_d cw6_d cw5_d cw4_d cw3_d cw2_d cw1_d cw0_d
+ iw7_d iw6_d iw5_d iw4_d iw3_d iw2_d iw1_d iw0_d
+ aw7_d aw6_d aw5_d aw4_d aw3_d aw2_d aw1_d aw0_d
+ sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d]
+ [b4_d b3_d b2_d b1_d b0_d cath_d anod_d short_d busy_d refused_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1e-9

* outputs through standard-cell buffers
aout [b0_d b1_d b2_d b3_d b4_d cath_d anod_d short_d busy_d refused_d]
+ [b0_a b1_a b2_a b3_a b4_a cath_a anod_a short_a busy_a refused_a] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2e-10 t_fall=2e-10
xbuf_b0 b0_a VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_a VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_a VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_a VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
xbuf_b4 b4_a VSS VSS VDD VDD B4 sky130_fd_sc_hd__buf_2
xbuf_cath cath_a VSS VSS VDD VDD CATH sky130_fd_sc_hd__buf_2
xbuf_anod anod_a VSS VSS VDD VDD ANOD sky130_fd_sc_hd__buf_2
xbuf_short short_a VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2
xbuf_busy busy_a VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_2
xbuf_refused refused_a VSS VSS VDD VDD REFUSED sky130_fd_sc_hd__buf_2
.ends sequencer
