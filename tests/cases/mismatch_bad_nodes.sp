* A transistor with three nodes
.subckt bq_zqcmp zq ref out vdd vss
Nin_p out zq vss nmos_lvt l=20n nfin=32
.ends bq_zqcmp
