* Small cells netlist for the delvtrand writer

.subckt bq_slice pug pdg pad vddq vss params: m=1
Npu pad pug vddq vddq pmos_lvt l=20n nfin=17 m={max(m,1e-3)} $ pull-up
Npd pad pdg vss vss nmos_lvt l=20n nfin=20
+ m={max(m,1e-3)}
Rpd pad vss {1040*rspread} m={max(m,1e-3)}
.ends bq_slice

.subckt bq_replica vddq vpd mid vss
Xpullup vss vss mid vddq vss bq_slice m=4
Xpulldown vddq vpd mid vddq vss bq_slice m=9
Cmid mid vss {0.15f*wscale}
.ends bq_replica

.subckt bq_opamp inp inn out vdd vss
Nin_p out inp vdd vdd pmos_lvt l=20n nfin=32
Nin_m out inn vdd vdd pmos_lvt l=20n nfin=32
Nsource out out vdd vdd pmos_lvt l=20n nfin=4 m=6 $ six in parallel
.ends bq_opamp

.subckt bq_vpdreg gate vpd vdd vss
Npass vpd gate vdd vdd pmos_lvt l=20n nfin=40 m=6
.ends bq_vpdreg

.subckt bq_zqcmp zq ref out vdd vss
Nin_p out zq vss vss nmos_lvt l=20n nfin=32
Nin_n out ref vss vss nmos_lvt l=20n nfin=32
.ends bq_zqcmp
