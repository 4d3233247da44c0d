* Slice predriver
.subckt bq_predrv dm dp sel en pug pdg vdd vpd vss params: m=1

* Carry m on every device by hand, because ngspice does not pass an instance multiplier on to OSDI
* devices. Floor it at 1e-3 so that a group at m = 0 keeps a DC path at its internal nodes.

* invert the select
Nsel_p selb sel vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ static, minimum
Nsel_n selb sel vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ static, minimum

* invert the post data
Npost_p dpb dp vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ minimum, the post mux drives 48 of these
Npost_n dpb dp vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ minimum, the post mux drives 48 of these

* main tri-state inverter, on while sel is low
Nmain_p1 main_p dm vdd vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ two fins, so data_b rises about as fast as it falls
Nmain_p2 data_b sel main_p vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ as wide as the data device above it
Nmain_n2 data_b selb main_n vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ wide select device lowers the stack resistance without loading dm
Nmain_n1 main_n dm vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ minimum, the main mux drives 48 of these

* post tri-state inverter, on while sel is high
Npost_p1 post_p dpb vdd vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ same as the main stack, so both taps have the same edges
Npost_p2 data_b selb post_p vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ same as the main stack
Npost_n2 data_b sel post_n vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ same as the main stack
Npost_n1 post_n dpb vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ same as the main stack

* The pull-down's gate swings only to VPD, so its slice turns on late in the gate's edge and the
* pad falls later than it rises. Left equal, the two paths put the eye crossing at the DRAM pin
* 19 to 30 mV above VREF. The pull-up turn-on is therefore delayed and the pull-down turn-on
* hastened, so that falling pad edges lead rising ones by about 6 ps at every corner.

* pull-up path
Npu_inv_p data data_b vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ one fin, a slow rise of data delays the pull-up turn-on
Npu_inv_n data data_b vss vss nmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ two fins, a prompt fall of data turns the pull-up off in step with the pull-down turning on
Npu_p1 pug data vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ turns the 17-fin pull-up off within 2 ps of the pull-down turning on
Npu_p2 pug en vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ static, as wide as Npu_p1 to hold a disabled pull-up firmly off
Npu_n1 pug data pu_stack vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ series pair pulls the 17-fin gate down in about 11 ps at tt (80 to 20%), after the pull-down is off
Npu_n2 pu_stack en vss vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ as Npu_n1

* pull-down path
Npd_p1 pd_gate_b data_b vdd vdd pmos_lvt l=20n nfin=5 m={max(m,1e-3)} $ raises the 39-fin output inverter so the pull-down is off by the time the pull-up turns on
Npd_p2 pd_gate_b en vdd vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ static, holds a disabled pull-down off
Npd_n1 pd_gate_b data_b pd_stack vss nmos_lvt l=20n nfin=8 m={max(m,1e-3)} $ series pair, a fast fall of pd_gate_b starts the pull-down turn-on early
Npd_n2 pd_stack en vss vss nmos_lvt l=20n nfin=8 m={max(m,1e-3)} $ as Npd_n1

* VPD output inverter
Npd_out_p pdg pd_gate_b vpd vpd pmos_lvt l=20n nfin=36 m={max(m,1e-3)} $ only VPD of overdrive, 36 fins raise the 20-fin slice gate in about 3.2 ps at tt (20 to 80%)
Npd_out_n pdg pd_gate_b vss vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ full VDD of overdrive, 3 fins discharge the gate in about 5.6 ps at tt (80 to 20%)

* wire load
Cselb selb vss {0.15f*wscale} m={max(m,1e-3)}
Cdpb dpb vss {0.15f*wscale} m={max(m,1e-3)}
Cmain_p main_p vss {0.15f*wscale} m={max(m,1e-3)}
Cmain_n main_n vss {0.15f*wscale} m={max(m,1e-3)}
Cpost_p post_p vss {0.15f*wscale} m={max(m,1e-3)}
Cpost_n post_n vss {0.15f*wscale} m={max(m,1e-3)}
Cdata_b data_b vss {0.15f*wscale} m={max(m,1e-3)}
Cdata data vss {0.15f*wscale} m={max(m,1e-3)}
Cpu_stack pu_stack vss {0.15f*wscale} m={max(m,1e-3)}
Cpd_gate_b pd_gate_b vss {0.15f*wscale} m={max(m,1e-3)}
Cpd_stack pd_stack vss {0.15f*wscale} m={max(m,1e-3)}
Cpug pug vss {0.15f*wscale} m={max(m,1e-3)}
Cpdg pdg vss {0.15f*wscale} m={max(m,1e-3)}
.ends
