* A transistor without nfin
.subckt bq_zqcmp zq ref out vdd vss
Nin_p out zq vss vss nmos_lvt l=20n
.ends bq_zqcmp
