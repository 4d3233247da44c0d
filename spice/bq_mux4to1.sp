* Quarter-rate 4:1 NAND mux
.subckt bq_mux4to1 d0 d1 d2 d3 p0 p90 p180 p270 y vdd vss

* The opening phase sits at the top of each NMOS stack and the data at the bottom, so the
* stack is already discharged below the top device when the window opens.

* window 0, p0 and p270 high
Nw0_p1 w0 d0 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up, one device is enough
Nw0_p2 w0 p270 vdd vdd pmos_lvt l=20n nfin=2 $ closes the window, sized with the NAND4 fall
Nw0_p3 w0 p0 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up, one device is enough
Nw0_n1 w0 p0 w0_s1 vss nmos_lvt l=20n nfin=3 $ three in series, wider to open the window fast
Nw0_n2 w0_s1 p270 w0_s2 vss nmos_lvt l=20n nfin=3 $ three in series
Nw0_n3 w0_s2 d0 vss vss nmos_lvt l=20n nfin=3 $ three in series

* window 1, p90 and p0 high
Nw1_p1 w1 d1 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw1_p2 w1 p0 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw1_p3 w1 p90 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw1_n1 w1 p90 w1_s1 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw1_n2 w1_s1 p0 w1_s2 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw1_n3 w1_s2 d1 vss vss nmos_lvt l=20n nfin=3 $ same as window 0

* window 2, p180 and p90 high
Nw2_p1 w2 d2 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw2_p2 w2 p90 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw2_p3 w2 p180 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw2_n1 w2 p180 w2_s1 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw2_n2 w2_s1 p90 w2_s2 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw2_n3 w2_s2 d2 vss vss nmos_lvt l=20n nfin=3 $ same as window 0

* window 3, p270 and p180 high
Nw3_p1 w3 d3 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw3_p2 w3 p180 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw3_p3 w3 p270 vdd vdd pmos_lvt l=20n nfin=2 $ same as window 0
Nw3_n1 w3 p270 w3_s1 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw3_n2 w3_s1 p180 w3_s2 vss nmos_lvt l=20n nfin=3 $ same as window 0
Nw3_n3 w3_s2 d3 vss vss nmos_lvt l=20n nfin=3 $ same as window 0

* combine windows
Nor_p0 yn w0 vdd vdd pmos_lvt l=20n nfin=2 $ one on at a time, light load
Nor_p1 yn w1 vdd vdd pmos_lvt l=20n nfin=2 $ one on at a time, light load
Nor_p2 yn w2 vdd vdd pmos_lvt l=20n nfin=2 $ one on at a time, light load
Nor_p3 yn w3 vdd vdd pmos_lvt l=20n nfin=2 $ one on at a time, light load
Nor_n0 yn w0 yn_s1 vss nmos_lvt l=20n nfin=4 $ four in series, twice the pull-up to match its edge
Nor_n1 yn_s1 w1 yn_s2 vss nmos_lvt l=20n nfin=4 $ four in series
Nor_n2 yn_s2 w2 yn_s3 vss nmos_lvt l=20n nfin=4 $ four in series
Nor_n3 yn_s3 w3 vss vss nmos_lvt l=20n nfin=4 $ four in series

* drive output
Nout1_p yb yn vdd vdd pmos_lvt l=20n nfin=5 $ fanout of about five into the output stage
Nout1_n yb yn vss vss nmos_lvt l=20n nfin=4 $ fanout of about five into the output stage
Nout2_p y yb vdd vdd pmos_lvt l=20n nfin=4 m=7 $ 28 fins, about 10 ps edges into 48 predriver inputs and their route
Nout2_n y yb vss vss nmos_lvt l=20n nfin=4 m=6 $ 24 fins, PMOS carries more for equal edges

* wire load
Cw0 w0 vss {0.15f*wscale}
Cw1 w1 vss {0.15f*wscale}
Cw2 w2 vss {0.15f*wscale}
Cw3 w3 vss {0.15f*wscale}
Cw0_s1 w0_s1 vss {0.15f*wscale}
Cw0_s2 w0_s2 vss {0.15f*wscale}
Cw1_s1 w1_s1 vss {0.15f*wscale}
Cw1_s2 w1_s2 vss {0.15f*wscale}
Cw2_s1 w2_s1 vss {0.15f*wscale}
Cw2_s2 w2_s2 vss {0.15f*wscale}
Cw3_s1 w3_s1 vss {0.15f*wscale}
Cw3_s2 w3_s2 vss {0.15f*wscale}
Cyn yn vss {0.15f*wscale}
Cyn_s1 yn_s1 vss {0.15f*wscale}
Cyn_s2 yn_s2 vss {0.15f*wscale}
Cyn_s3 yn_s3 vss {0.15f*wscale}
Cyb yb vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends

