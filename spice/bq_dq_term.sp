* One pin in read mode, terminating the pad
.subckt bq_dq_term pad vdd vddq vpd vss params: n=30

* In read mode the logic sends all-ones words at weight 0, so the n main predrivers hold their
* pull-ups on and pull-downs off, and the rest stay disabled. Their inputs are static, so they
* are tied to the rails here instead of running the muxes.

* predriver groups
Xpredrv_on vdd vdd vss vdd pug_on pdg_on vdd vpd vss bq_predrv m={n}
Xpredrv_off vdd vdd vss vss pug_off pdg_off vdd vpd vss bq_predrv m={48-n}

* slice groups
Xslice_on pug_on pdg_on pad vddq vss bq_slice m={n}
Xslice_off pug_off pdg_off pad vddq vss bq_slice m={48-n}

* pad and ESD
Cpad pad vss 200f $ stated pad and ESD load, as the driver's
.ends bq_dq_term
