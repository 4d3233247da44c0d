* A transistor whose m names an unknown parameter
.subckt bq_zqcmp zq ref out vdd vss
Nin_p out zq vss vss nmos_lvt l=20n nfin=4 m={count*2}
.ends bq_zqcmp
