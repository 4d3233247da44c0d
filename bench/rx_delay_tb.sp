* Strobe delay and clocks against the delay code

* The wrapper includes the corner header and the cells and sets wscale, first_code (0 or 32) and
* window_ui (UI a code, six unless the line is slower than at ss).
* One transient steps the code from first_code through the next 31 codes, one code a window,
* and writes its waveforms to rx_delay_FIRST.dat. Run it by hand with ngspice -b in the
* folder that holds the wrapper.

.param ui=78.125p
.param common={0.75*vdd}
.param swing=150m
.param edge=25p
.param start=300p
.param window={window_ui*ui}
.param code_edge=20p
.param first_step={start+7*ui-40p}
.param codes=32
.csparam first_code={first_code}
.csparam stop={first_step+(codes-1)*window}

* supply
Vvdd vdd 0 {vdd}

* strobe pair through 25 ohm into the pad capacitance
* The 25 ohm stands for the channel's 50 ohm in parallel with the lane's own 50 ohm termination.
* The strobe starts only once the line has settled from its initial conditions, so the first
* clock edge answers the first strobe edge.
Vstrobe_t source_t 0 pulse({common-swing/2} {common+swing/2} {start} {edge} {edge} {ui-edge} {2*ui})
Vstrobe_c source_c 0 pulse({common+swing/2} {common-swing/2} {start} {edge} {edge} {ui-edge} {2*ui})
Rstrobe_t source_t dqs_t 25
Rstrobe_c source_c dqs_c 25
Cpad_t dqs_t 0 200f $ pad capacitance of the lane's pin
Cpad_c dqs_c 0 200f $ pad capacitance of the lane's pin

* code bits from the logic
* Each bit is a CMOS level behind 1 kohm, a weak logic output. Bits 0 to 4 count up one code a
* window from first_step on, and bit 5 holds the half of the table. A code changes 50 ps before
* a strobe edge. That edge is not measured, because each edge's delay depends on the edge before
* it, and the next two edges pass a settled line within the window even at ss.
Vcode0 code0_source 0 pulse(0 {vdd} {first_step-code_edge/2} {code_edge} {code_edge} {window-code_edge} {2*window})
Vcode1 code1_source 0 pulse(0 {vdd} {first_step+window-code_edge/2} {code_edge} {code_edge} {2*window-code_edge} {4*window})
Vcode2 code2_source 0 pulse(0 {vdd} {first_step+3*window-code_edge/2} {code_edge} {code_edge} {4*window-code_edge} {8*window})
Vcode3 code3_source 0 pulse(0 {vdd} {first_step+7*window-code_edge/2} {code_edge} {code_edge} {8*window-code_edge} {16*window})
Vcode4 code4_source 0 pulse(0 {vdd} {first_step+15*window-code_edge/2} {code_edge} {code_edge} {16*window-code_edge} {32*window})
Vcode5 code5_source 0 {vdd*floor(first_code/32)}
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rcode5 code5_source code5 1k

* strobe path
Xamp dqs_t dqs_c amp_p amp_n vdd 0 bq_rx_amp
Xdelay amp_p amp_n code0 code1 code2 code3 code4 code5 delayed vdd 0 bq_rx_dly
Xclocks delayed ck ckb vdd 0 bq_rx_clk

* slicer clock loads
* On each clock the DQ's own slicer and the other seven DQs' slicers as one instance at m = 7.
* Their data inputs sit at the DQ amplifier's output common mode, 20 mV apart.
Vdata_p data_p 0 {vdd-0.1}
Vdata_n data_n 0 {vdd-0.12}
Xslicer_rise data_p data_n ck q_rise qb_rise vdd 0 bq_slicer m=1
Xslicer_fall data_p data_n ckb q_fall qb_fall vdd 0 bq_slicer m=1
Xothers_rise data_p data_n ck q_others_rise qb_others_rise vdd 0 bq_slicer m=7
Xothers_fall data_p data_n ckb q_others_fall qb_others_fall vdd 0 bq_slicer m=7

* integration
.option method=gear reltol=2e-3 abstol=1e-10 minbreak=1e-14 rshunt=1e12
.save v(dqs_t) v(dqs_c) v(amp_p) v(amp_n) v(delayed) v(ck) v(ckb) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5)
.control
set wr_singlescale
set wr_vecnames
tran 0.2p $&stop 0.2n 1p uic
linearize v(dqs_t) v(dqs_c) v(amp_p) v(amp_n) v(delayed) v(ck) v(ckb) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
set name = "rx_delay_{$&first_code}.dat"
wrdata $name v(dqs_t) v(dqs_c) v(amp_p) v(amp_n) v(delayed) v(ck) v(ckb) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
print first_code
rusage totiter
.endc
