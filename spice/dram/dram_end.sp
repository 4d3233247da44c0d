* DRAM end fixture
.subckt dram_end dq dqs_t dqs_c vref q_rise q_fall vdd vddq vss params: tdelay=25p

* pin loads
Cdq dq vss 250f $ stated DRAM pin load
Rdq dq vddq 50 $ stated termination to VDDQ
Cdqs_t dqs_t vss 250f $ stated DRAM pin load
Rdqs_t dqs_t vddq 50 $ stated termination to VDDQ
Cdqs_c dqs_c vss 250f $ stated DRAM pin load
Rdqs_c dqs_c vddq 50 $ stated termination to VDDQ

* matched capture delay
* The buffer and line are fixture, not IP. They are allowed here because they only copy the pin.
* The buffer senses dq without loading it, and its gain of 2 into 50 ohm at each end of the
* line puts dq, delayed by tdelay, on dq_late. Both ends are matched, so slicer kickback dies
* in the source resistor and never reaches the pin. Never leave a line open at the pin, because
* it loads the pin and rings.
Ebuffer line_drive vss dq vss 2
Rsource line_drive line_in 50 $ matches the 50 ohm line at its source
* rel=10 sets fewer breakpoints, because the default gives one on every wiggle of dq and the
* lane's step then collapses.
Tline line_in vss dq_late vss z0=50 td={tdelay} rel=10
Rfar dq_late vss 50 $ matches the 50 ohm line at the slicers

* strobe receiver
Xreceiver dqs_t dqs_c ck ckb vdd vss dram_dqs_rx

* slicers
Xslicer_rise dq_late vref ck q_rise qb_rise vdd vss bq_slicer
Xslicer_fall dq_late vref ckb q_fall qb_fall vdd vss bq_slicer
.ends dram_end
