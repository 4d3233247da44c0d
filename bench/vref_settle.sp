* VREF generator settling after code steps

* This file is the body of the settling bench. In front of it you need the corner's models, .temp,
* .param vdd, rspread and wscale, and the leaf cells with bq_vref. python -m bulrush.vref writes
* that front file as vref_settle_run.sp in its run folder, and you can rerun it there with
* ngspice -b vref_settle_run.sp. The waveforms are written to vref_settle.dat.

* The code walks 0, 1, 0, 32, 31, 32, 63, 62, 63, 32, one code each dwell: one-code steps at
* both ends and across the middle, where all six bits change, and jumps between the middle code
* and both end codes.

.include vref_load.sp

.param dwell=240n
.param edge=50p

* supply
Vvddq vddq 0 {vdd}

* code bits, each through a register's output resistance
Vbit0 bit0 0 pwl(0 0 {1*dwell} 0 {1*dwell+edge} {vdd} {2*dwell} {vdd} {2*dwell+edge} 0
+ {4*dwell} 0 {4*dwell+edge} {vdd} {5*dwell} {vdd} {5*dwell+edge} 0 {6*dwell} 0 {6*dwell+edge} {vdd}
+ {7*dwell} {vdd} {7*dwell+edge} 0 {8*dwell} 0 {8*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
Vbit1 bit1 0 pwl(0 0 {4*dwell} 0 {4*dwell+edge} {vdd} {5*dwell} {vdd} {5*dwell+edge} 0
+ {6*dwell} 0 {6*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
Vbit2 bit2 0 pwl(0 0 {4*dwell} 0 {4*dwell+edge} {vdd} {5*dwell} {vdd} {5*dwell+edge} 0
+ {6*dwell} 0 {6*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
Vbit3 bit3 0 pwl(0 0 {4*dwell} 0 {4*dwell+edge} {vdd} {5*dwell} {vdd} {5*dwell+edge} 0
+ {6*dwell} 0 {6*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
Vbit4 bit4 0 pwl(0 0 {4*dwell} 0 {4*dwell+edge} {vdd} {5*dwell} {vdd} {5*dwell+edge} 0
+ {6*dwell} 0 {6*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
Vbit5 bit5 0 pwl(0 0 {3*dwell} 0 {3*dwell+edge} {vdd} {4*dwell} {vdd} {4*dwell+edge} 0
+ {5*dwell} 0 {5*dwell+edge} {vdd})
Rbit0 bit0 code0 100
Rbit1 bit1 code1 100
Rbit2 bit2 code2 100
Rbit3 bit3 code3 100
Rbit4 bit4 code4 100
Rbit5 bit5 code5 100

* pads idle at the read eye's centre
Vpad pad_source 0 {0.75*vdd}
Rpad_one pad_source pad_one 25
Rpad_rest pad_source pad_rest {25/15}

* generator and its load
Xvref code0 code1 code2 code3 code4 code5 vref vddq 0 bq_vref
Xload pad_one pad_rest vref vddq 0 tb_vref_load

* integration
* A relative tolerance of 1e-4, so that the time step follows the tail of a 5 mV step to well
* under a percent of it.
.option klu method=gear reltol=1e-4 abstol=1e-10
.tran 100p {10*dwell} 0 500p
.save v(vref) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(vref) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5)
wrdata vref_settle.dat v(vref) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5)
rusage totiter
.endc
