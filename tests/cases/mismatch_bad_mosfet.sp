* A built-in MOSFET line
.subckt bq_zqcmp zq ref out vdd vss
Min_p out zq vss vss nch w=1u l=20n
.ends bq_zqcmp
