* VREF generator ripple under switching amplifier inputs

* This file is the body of the ripple bench. In front of it you need the corner's models, .temp,
* .param vdd, rspread, wscale and ripple_step, and the leaf cells with bq_vref, bq_rx_amp and
* bq_slicer.
* python -m bulrush.vref writes that front file as vref_ripple_run.sp in its run folder, and you
* can rerun it there with ngspice -b vref_ripple_run.sp. The waveforms are written to
* vref_ripple.dat.

* All eight DQ pads carry the same PRBS7 in phase, the worst case for the charge that their
* amplifiers' inn gates return to vref. The pattern's period begins halfway through an edge, so
* the operating point has the pads at their mean level and vref starts close to its mean under
* data. The ripple is read over the last period, with whatever drift is left in it.

.param ui=78.125p
.param period={127*ui}
.param edge=25p
.param periods=3
.param tstop={periods*period}

* supply
Vvddq vddq 0 {vdd}

* code 35, about 0.75 VDDQ, from register outputs
Vhigh high 0 {vdd}
Rbit0 high code0 100
Rbit1 high code1 100
Rbit2 0 code2 100
Rbit3 0 code3 100
Rbit4 0 code4 100
Rbit5 high code5 100

* PRBS7 data, x^7 + x^6 + 1 from seed 0x7F started at its seventh bit, high at vdd and low at
* vdd/2
* The source is the Thevenin equivalent of the DRAM's 50 ohm driver against the pad's 50 ohm
* termination: 25 ohm, and the 200 fF terminated pad.
Vdata data 0 pwl(0 {3*vdd/4} {edge/2} {vdd} {1*ui-edge/2} {vdd} {1*ui+edge/2} {vdd/2}
+ {6*ui-edge/2} {vdd/2} {6*ui+edge/2} {vdd} {8*ui-edge/2} {vdd} {8*ui+edge/2} {vdd/2}
+ {12*ui-edge/2} {vdd/2} {12*ui+edge/2} {vdd} {13*ui-edge/2} {vdd} {13*ui+edge/2} {vdd/2}
+ {14*ui-edge/2} {vdd/2} {14*ui+edge/2} {vdd} {15*ui-edge/2} {vdd} {15*ui+edge/2} {vdd/2}
+ {18*ui-edge/2} {vdd/2} {18*ui+edge/2} {vdd} {22*ui-edge/2} {vdd} {22*ui+edge/2} {vdd/2}
+ {24*ui-edge/2} {vdd/2} {24*ui+edge/2} {vdd} {25*ui-edge/2} {vdd} {25*ui+edge/2} {vdd/2}
+ {28*ui-edge/2} {vdd/2} {28*ui+edge/2} {vdd} {29*ui-edge/2} {vdd} {29*ui+edge/2} {vdd/2}
+ {30*ui-edge/2} {vdd/2} {30*ui+edge/2} {vdd} {32*ui-edge/2} {vdd} {32*ui+edge/2} {vdd/2}
+ {34*ui-edge/2} {vdd/2} {34*ui+edge/2} {vdd} {37*ui-edge/2} {vdd} {37*ui+edge/2} {vdd/2}
+ {38*ui-edge/2} {vdd/2} {38*ui+edge/2} {vdd} {39*ui-edge/2} {vdd} {39*ui+edge/2} {vdd/2}
+ {40*ui-edge/2} {vdd/2} {40*ui+edge/2} {vdd} {41*ui-edge/2} {vdd} {41*ui+edge/2} {vdd/2}
+ {43*ui-edge/2} {vdd/2} {43*ui+edge/2} {vdd} {48*ui-edge/2} {vdd} {48*ui+edge/2} {vdd/2}
+ {49*ui-edge/2} {vdd/2} {49*ui+edge/2} {vdd} {50*ui-edge/2} {vdd} {50*ui+edge/2} {vdd/2}
+ {54*ui-edge/2} {vdd/2} {54*ui+edge/2} {vdd} {57*ui-edge/2} {vdd} {57*ui+edge/2} {vdd/2}
+ {60*ui-edge/2} {vdd/2} {60*ui+edge/2} {vdd} {61*ui-edge/2} {vdd} {61*ui+edge/2} {vdd/2}
+ {63*ui-edge/2} {vdd/2} {63*ui+edge/2} {vdd} {64*ui-edge/2} {vdd} {64*ui+edge/2} {vdd/2}
+ {66*ui-edge/2} {vdd/2} {66*ui+edge/2} {vdd} {68*ui-edge/2} {vdd} {68*ui+edge/2} {vdd/2}
+ {69*ui-edge/2} {vdd/2} {69*ui+edge/2} {vdd} {71*ui-edge/2} {vdd} {71*ui+edge/2} {vdd/2}
+ {72*ui-edge/2} {vdd/2} {72*ui+edge/2} {vdd} {73*ui-edge/2} {vdd} {73*ui+edge/2} {vdd/2}
+ {74*ui-edge/2} {vdd/2} {74*ui+edge/2} {vdd} {76*ui-edge/2} {vdd} {76*ui+edge/2} {vdd/2}
+ {77*ui-edge/2} {vdd/2} {77*ui+edge/2} {vdd} {81*ui-edge/2} {vdd} {81*ui+edge/2} {vdd/2}
+ {82*ui-edge/2} {vdd/2} {82*ui+edge/2} {vdd} {84*ui-edge/2} {vdd} {84*ui+edge/2} {vdd/2}
+ {87*ui-edge/2} {vdd/2} {87*ui+edge/2} {vdd} {89*ui-edge/2} {vdd} {89*ui+edge/2} {vdd/2}
+ {90*ui-edge/2} {vdd/2} {90*ui+edge/2} {vdd} {91*ui-edge/2} {vdd} {91*ui+edge/2} {vdd/2}
+ {93*ui-edge/2} {vdd/2} {93*ui+edge/2} {vdd} {94*ui-edge/2} {vdd} {94*ui+edge/2} {vdd/2}
+ {95*ui-edge/2} {vdd/2} {95*ui+edge/2} {vdd} {98*ui-edge/2} {vdd} {98*ui+edge/2} {vdd/2}
+ {99*ui-edge/2} {vdd/2} {99*ui+edge/2} {vdd} {102*ui-edge/2} {vdd} {102*ui+edge/2} {vdd/2}
+ {104*ui-edge/2} {vdd/2} {104*ui+edge/2} {vdd} {106*ui-edge/2} {vdd} {106*ui+edge/2} {vdd/2}
+ {108*ui-edge/2} {vdd/2} {108*ui+edge/2} {vdd} {109*ui-edge/2} {vdd} {109*ui+edge/2} {vdd/2}
+ {110*ui-edge/2} {vdd/2} {110*ui+edge/2} {vdd} {111*ui-edge/2} {vdd} {111*ui+edge/2} {vdd/2}
+ {112*ui-edge/2} {vdd/2} {112*ui+edge/2} {vdd} {113*ui-edge/2} {vdd} {113*ui+edge/2} {vdd/2}
+ {114*ui-edge/2} {vdd/2} {114*ui+edge/2} {vdd} {121*ui-edge/2} {vdd} {121*ui+edge/2} {vdd/2}
+ {127*ui-edge/2} {vdd/2} {127*ui} {3*vdd/4}) r=0
Rdata_one data pad_one 25
Cpad_one pad_one 0 200f
Rdata_rest data pad_rest {25/15}
Cpad_rest pad_rest 0 {15*200f}

* generator
Xvref code0 code1 code2 code3 code4 code5 vref vddq 0 bq_vref

* one DQ amplifier and the other fifteen inputs' amplifiers at m = 15, each with its two slicers
Xamp_one pad_one vref outp_one outn_one vddq 0 bq_rx_amp m=1
Xrise_one outp_one outn_one ck_one q_rise_one qb_rise_one vddq 0 bq_slicer m=1
Xfall_one outp_one outn_one ckb_one q_fall_one qb_fall_one vddq 0 bq_slicer m=1
Xamp_rest pad_rest vref outp_rest outn_rest vddq 0 bq_rx_amp m=15
Xrise_rest outp_rest outn_rest ck_rest q_rise_rest qb_rise_rest vddq 0 bq_slicer m=15
Xfall_rest outp_rest outn_rest ckb_rest q_fall_rest qb_fall_rest vddq 0 bq_slicer m=15
Cwire_one_p outp_one 0 {1f*wscale}
Cwire_one_n outn_one 0 {1f*wscale}
Cwire_rest_p outp_rest 0 {15f*wscale}
Cwire_rest_n outn_rest 0 {15f*wscale}

* slicer clocks at half the bit rate, ck rising in the middle of even bits and ckb of odd ones
.subckt tb_clock source clk vdd vss params: fins=4
Rsource source drive 100
Nfirst_p mid drive vdd vdd pmos_lvt l=20n nfin={fins}
Nfirst_n mid drive vss vss nmos_lvt l=20n nfin={fins}
Nsecond_p clk mid vdd vdd pmos_lvt l=20n nfin={2*fins}
Nsecond_n clk mid vss vss nmos_lvt l=20n nfin={2*fins}
.ends tb_clock
Vck ck_source 0 pulse(0 {vdd} {ui/2} 12p 12p {ui-12p} {2*ui})
Vckb ckb_source 0 pulse(0 {vdd} {3*ui/2} 12p 12p {ui-12p} {2*ui})
Xck_one ck_source ck_one vddq 0 tb_clock fins=4
Xckb_one ckb_source ckb_one vddq 0 tb_clock fins=4
Xck_rest ck_source ck_rest vddq 0 tb_clock fins=60
Xckb_rest ckb_source ckb_rest vddq 0 tb_clock fins=60

* integration
.option klu method=gear reltol=1e-3 abstol=1e-10 minbreak=1e-14
.tran 1p {tstop} 0 {ripple_step}
.save v(vref) v(pad_one) v(outp_one) v(outn_one)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(vref) v(pad_one)
wrdata vref_ripple.dat v(vref) v(pad_one)
rusage totiter
.endc
