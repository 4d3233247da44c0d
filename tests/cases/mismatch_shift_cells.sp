* One transistor for the delvtrand shift check
.subckt shift d g s params: m=1
Nmos d g s s nmos_lvt l=20n nfin=2 m={max(m,1e-3)}
.ends shift
