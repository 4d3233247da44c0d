* VREF generator's load, the lane's sixteen amplifier inputs

* One amplifier on its own pad and the other fifteen at m = 15 on a pad fifteen times as large,
* so every inn sits on vref. Each output carries two slicer inputs and wire as a capacitor; the
* ripple bench clocks real slicers instead.
.subckt tb_vref_load pad_one pad_rest vref vdd vss
Xone pad_one vref outp_one outn_one vdd vss bq_rx_amp m=1
Xrest pad_rest vref outp_rest outn_rest vdd vss bq_rx_amp m=15
Cone_p outp_one vss 3f $ two slicer inputs and wire
Cone_n outn_one vss 3f $ two slicer inputs and wire
Crest_p outp_rest vss 45f $ fifteen times the single output
Crest_n outn_rest vss 45f $ fifteen times the single output
.ends tb_vref_load
