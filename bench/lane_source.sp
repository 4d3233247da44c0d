* Lane clock and word source

* Bench buffer, two kit inverters, so no signal is inverted
.subckt tb_buf2 a y vdd vss params: fins=8
N1p mid a vdd vdd pmos_lvt l=20n nfin=3 $ light load on the source resistor
N1n mid a vss vss nmos_lvt l=20n nfin=3 $ light load on the source resistor
N2p y mid vdd vdd pmos_lvt l=20n nfin={fins} $ set by the caller for its load
N2n y mid vss vss nmos_lvt l=20n nfin={fins} $ set by the caller for its load
Cmid mid vss {0.15f*wscale}
.ends

.subckt tb_lane_source p0 p45 p90 p135 p180 p225 p270 p315 ck ckb
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ st0 st1 st2 st3 st4 st5 st6 st7
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ vdd vss params: release=3n

* Sine sources, as an LC oscillator gives them, squared up by the buffers below. A sine has no
* breakpoints, so the time step follows the circuit and not the corners of a trapezoid. Each
* phase rises through VDD/2 at its slot plus 6 ps; the phase angle is -360 f t for that
* crossing, plus 180 degrees for the phases that start falling.

* 3.2 GHz phases
Vp0 p0_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -6.9120)
Vp45 p45_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -51.9120)
Vp90 p90_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -96.9120)
Vp135 p135_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -141.9120)
Vp180 p180_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 173.0880)
Vp225 p225_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 128.0880)
Vp270 p270_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 83.0880)
Vp315 p315_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 38.0880)

* 1.6 GHz word clock and its complement
Vck ck_src vss sin({vdd/2} {vdd/2} 1.6g 0 0 -3.4560)
Vckb ckb_src vss sin({vdd/2} {vdd/2} 1.6g 0 0 176.5440)

* Feed every clock through 50 ohm into its buffer
Rp0 p0_src p0_in 50
Rp45 p45_src p45_in 50
Rp90 p90_src p90_in 50
Rp135 p135_src p135_in 50
Rp180 p180_src p180_in 50
Rp225 p225_src p225_in 50
Rp270 p270_src p270_in 50
Rp315 p315_src p315_in 50
Rck ck_src ck_in 50
Rckb ckb_src ckb_in 50
Xp0 p0_in p0 vdd vss tb_buf2 fins=12
Xp45 p45_in p45 vdd vss tb_buf2 fins=12
Xp90 p90_in p90 vdd vss tb_buf2 fins=12
Xp135 p135_in p135 vdd vss tb_buf2 fins=12
Xp180 p180_in p180 vdd vss tb_buf2 fins=12
Xp225 p225_in p225 vdd vss tb_buf2 fins=12
Xp270 p270_in p270 vdd vss tb_buf2 fins=12
Xp315 p315_in p315 vdd vss tb_buf2 fins=12
Xck ck_in ck vdd vss tb_buf2 fins=16
Xckb ckb_in ckb vdd vss tb_buf2 fins=16

* Release reset at the given time
Vrst rst_src vss pwl(0 0 {release} 0 {release+15p} {vdd})

* Sample clock and reset into the logic
Aclk [ck rst_src] [ck_dig rst_dig] clock_adc
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* The logic compiles to lane_words.vvp in the run folder. The name must stay lower case,
* because ngspice lowers the case of the path. The 100 ps delay stands for the clock to
* output and route of the 2:1 stage, and puts each byte change well clear of both the ck
* edge and the p180 edge that first samples the byte. Vector bits are listed most
* significant first, as d_cosim maps them.
Alogic [ck_dig rst_dig]
+ [sc7_dig sc6_dig sc5_dig sc4_dig sc3_dig sc2_dig sc1_dig sc0_dig
+ st7_dig st6_dig st5_dig st4_dig st3_dig st2_dig st1_dig st0_dig
+ dq7_dig dq6_dig dq5_dig dq4_dig dq3_dig dq2_dig dq1_dig dq0_dig] null lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_words.vvp"] delay=100p

* Drive the bytes out with 15 ps edges
Abytes [sc7_dig sc6_dig sc5_dig sc4_dig sc3_dig sc2_dig sc1_dig sc0_dig
+ st7_dig st6_dig st5_dig st4_dig st3_dig st2_dig st1_dig st0_dig
+ dq7_dig dq6_dig dq5_dig dq4_dig dq3_dig dq2_dig dq1_dig dq0_dig]
+ [sc7_dac sc6_dac sc5_dac sc4_dac sc3_dac sc2_dac sc1_dac sc0_dac
+ st7_dac st6_dac st5_dac st4_dac st3_dac st2_dac st1_dac st0_dac
+ dq7_dac dq6_dac dq5_dac dq4_dac dq3_dac dq2_dac dq1_dac dq0_dac] byte_dac
.model byte_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=15p t_fall=15p)

* Each bit reaches its serialiser input through 1 kohm, which stands for the output resistance
* of the flop that drives it; the bridge gives the 15 ps edges.
Rdq0 dq0_dac dq0 1k
Rdq1 dq1_dac dq1 1k
Rdq2 dq2_dac dq2 1k
Rdq3 dq3_dac dq3 1k
Rdq4 dq4_dac dq4 1k
Rdq5 dq5_dac dq5 1k
Rdq6 dq6_dac dq6 1k
Rdq7 dq7_dac dq7 1k
Rst0 st0_dac st0 1k
Rst1 st1_dac st1 1k
Rst2 st2_dac st2 1k
Rst3 st3_dac st3 1k
Rst4 st4_dac st4 1k
Rst5 st5_dac st5 1k
Rst6 st6_dac st6 1k
Rst7 st7_dac st7 1k
Rsc0 sc0_dac sc0 1k
Rsc1 sc1_dac sc1 1k
Rsc2 sc2_dac sc2 1k
Rsc3 sc3_dac sc3 1k
Rsc4 sc4_dac sc4 1k
Rsc5 sc5_dac sc5 1k
Rsc6 sc6_dac sc6 1k
Rsc7 sc7_dac sc7 1k
.ends
