* Bias error amplifier
.subckt bq_opamp inp inn trim0 trim1 trim2 trim3 trim4 trim5 cal ibias out sense vdd vss

* first stage
Nin_p first inp tail vdd pmos_lvt l=20n nfin=128 $ reason with nfin=2 inside the comment
Nin_m diode minus tail vdd pmos_lvt l=20n nfin=128 $ matches Nin_p
Nload_d diode diode vss vss nmos_lvt l=20n nfin=128 $ load
Rref vdd degen {7.9k*rspread} $ ideal
Cfirst first vss {0.15f*wscale}
.ends

* a second block, whose devices are not the op-amp's
.subckt other a b
Nother a b 0 0 nmos_lvt l=20n nfin=3
.ends
