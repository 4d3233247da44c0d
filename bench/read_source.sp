* Read fixture phases and streams

* The bench buffer tb_buf2 comes from lane_source.sp. The DQ's four PWL sources are the subckt
* read_streams of the run's stimulus file, which bulrush.read writes as read_stimulus.sp. Each
* stream changes 1.5 UI before its window opens, as the 8:4 mux's retiming does.

.subckt tb_read_source pa pb pc pd dq0 dq1 dq2 dq3 st0 st1 st2 st3 sc0 sc1 sc2 sc3 vdd vss

* Sine sources at 3.2 GHz, as in the lane: each phase rises through VDD/2 at its slot plus 6 ps
Vpa pa_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -6.9120)
Vpb pb_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -96.9120)
Vpc pc_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 173.0880)
Vpd pd_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 83.0880)

* feed each phase through 50 ohm into its buffer
Rpa pa_src pa_in 50
Rpb pb_src pb_in 50
Rpc pc_src pc_in 50
Rpd pd_src pd_in 50
Xpa pa_in pa vdd vss tb_buf2 fins=12
Xpb pb_in pb vdd vss tb_buf2 fins=12
Xpc pc_in pc vdd vss tb_buf2 fins=12
Xpd pd_in pd vdd vss tb_buf2 fins=12

* DQ streams, 15 ps edges from the stimulus file
Xstreams dq0_src dq1_src dq2_src dq3_src vss read_streams
Rdq0 dq0_src dq0_in 100
Rdq1 dq1_src dq1_in 100
Rdq2 dq2_src dq2_in 100
Rdq3 dq3_src dq3_in 100
Xdq0 dq0_in dq0 vdd vss tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xdq1 dq1_in dq1 vdd vss tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xdq2 dq2_in dq2 vdd vss tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xdq3 dq3_in dq3 vdd vss tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter

* Strobe streams: 1010 on DQS_t and 0101 on DQS_c, so the strobe toggles every UI on the data's
* windows and leaves the fixture edge-aligned with the DQ. The levels never change, so plain
* sources stand in for the PWL.
Vhigh high_src vss {vdd}
Vlow low_src vss 0
Rst0 high_src st0_in 100
Rst1 low_src st1_in 100
Rst2 high_src st2_in 100
Rst3 low_src st3_in 100
Rsc0 low_src sc0_in 100
Rsc1 high_src sc1_in 100
Rsc2 low_src sc2_in 100
Rsc3 high_src sc3_in 100
Xst0 st0_in st0 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xst1 st1_in st1 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xst2 st2_in st2 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xst3 st3_in st3 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xsc0 sc0_in sc0 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xsc1 sc1_in sc1 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xsc2 sc2_in sc2 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
Xsc3 sc3_in sc3 vdd vss tb_buf2 fins=3 $ as the DQ's stream buffers
.ends tb_read_source
