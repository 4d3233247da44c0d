* VREF generator table at DC

* This file is the body of the table bench. In front of it you need the corner's models, .temp,
* .param vdd, rspread and wscale, and the leaf cells with bq_vref. python -m bulrush.vref writes
* that front file as vref_tb_run.sp in its run folder, and you can rerun it there with
* ngspice -b vref_tb_run.sp. The table is written to vref_table.dat.

.include vref_load.sp

* supply
Vvddq vddq 0 {vdd}

* code bits from one swept code, each through a register's output resistance
Vcode code 0 0
Bbit0 bit0 0 v={vdd*(floor((v(code)+0.25)/1)-2*floor((v(code)+0.25)/2))}
Bbit1 bit1 0 v={vdd*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))}
Bbit2 bit2 0 v={vdd*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))}
Bbit3 bit3 0 v={vdd*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))}
Bbit4 bit4 0 v={vdd*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))}
Bbit5 bit5 0 v={vdd*(floor((v(code)+0.25)/32)-2*floor((v(code)+0.25)/64))}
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

* sweep
* Newton alone never converges on the tree's operating point, which gmin stepping then finds at
* every code, so each code gets only a few plain iterations before it.
.option klu itl2=10
.dc Vcode 0 63 1
.control
set wr_singlescale
set wr_vecnames
run
wrdata vref_table.dat v(code) v(vref) v(code0) v(code5)
.endc
