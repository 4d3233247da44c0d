* VREF generator
.subckt bq_vref code0 code1 code2 code3 code4 code5 vref vddq vss

* resistor string
* Stated ideal resistors, because the kit has none, scaled by rspread as the slices' resistors
* are. 800 ohm in all draws 0.875 mA from VDDQ at tt and leaves at most a quarter of it,
* 200 ohm at code 0, in series with the tree. Tap k sits at 0.50 + 0.45 k / 63 of VDDQ.
Rbottom vss tap0 {400*rspread} $ half the string, so tap 0 sits at VDDQ/2
Rstep0 tap0 tap1 {360/63*rspread} $ 0.45/63 of the string, about 5 mV a step at 0.7 V
Rstep1 tap1 tap2 {360/63*rspread} $ as Rstep0
Rstep2 tap2 tap3 {360/63*rspread} $ as Rstep0
Rstep3 tap3 tap4 {360/63*rspread} $ as Rstep0
Rstep4 tap4 tap5 {360/63*rspread} $ as Rstep0
Rstep5 tap5 tap6 {360/63*rspread} $ as Rstep0
Rstep6 tap6 tap7 {360/63*rspread} $ as Rstep0
Rstep7 tap7 tap8 {360/63*rspread} $ as Rstep0
Rstep8 tap8 tap9 {360/63*rspread} $ as Rstep0
Rstep9 tap9 tap10 {360/63*rspread} $ as Rstep0
Rstep10 tap10 tap11 {360/63*rspread} $ as Rstep0
Rstep11 tap11 tap12 {360/63*rspread} $ as Rstep0
Rstep12 tap12 tap13 {360/63*rspread} $ as Rstep0
Rstep13 tap13 tap14 {360/63*rspread} $ as Rstep0
Rstep14 tap14 tap15 {360/63*rspread} $ as Rstep0
Rstep15 tap15 tap16 {360/63*rspread} $ as Rstep0
Rstep16 tap16 tap17 {360/63*rspread} $ as Rstep0
Rstep17 tap17 tap18 {360/63*rspread} $ as Rstep0
Rstep18 tap18 tap19 {360/63*rspread} $ as Rstep0
Rstep19 tap19 tap20 {360/63*rspread} $ as Rstep0
Rstep20 tap20 tap21 {360/63*rspread} $ as Rstep0
Rstep21 tap21 tap22 {360/63*rspread} $ as Rstep0
Rstep22 tap22 tap23 {360/63*rspread} $ as Rstep0
Rstep23 tap23 tap24 {360/63*rspread} $ as Rstep0
Rstep24 tap24 tap25 {360/63*rspread} $ as Rstep0
Rstep25 tap25 tap26 {360/63*rspread} $ as Rstep0
Rstep26 tap26 tap27 {360/63*rspread} $ as Rstep0
Rstep27 tap27 tap28 {360/63*rspread} $ as Rstep0
Rstep28 tap28 tap29 {360/63*rspread} $ as Rstep0
Rstep29 tap29 tap30 {360/63*rspread} $ as Rstep0
Rstep30 tap30 tap31 {360/63*rspread} $ as Rstep0
Rstep31 tap31 tap32 {360/63*rspread} $ as Rstep0
Rstep32 tap32 tap33 {360/63*rspread} $ as Rstep0
Rstep33 tap33 tap34 {360/63*rspread} $ as Rstep0
Rstep34 tap34 tap35 {360/63*rspread} $ as Rstep0
Rstep35 tap35 tap36 {360/63*rspread} $ as Rstep0
Rstep36 tap36 tap37 {360/63*rspread} $ as Rstep0
Rstep37 tap37 tap38 {360/63*rspread} $ as Rstep0
Rstep38 tap38 tap39 {360/63*rspread} $ as Rstep0
Rstep39 tap39 tap40 {360/63*rspread} $ as Rstep0
Rstep40 tap40 tap41 {360/63*rspread} $ as Rstep0
Rstep41 tap41 tap42 {360/63*rspread} $ as Rstep0
Rstep42 tap42 tap43 {360/63*rspread} $ as Rstep0
Rstep43 tap43 tap44 {360/63*rspread} $ as Rstep0
Rstep44 tap44 tap45 {360/63*rspread} $ as Rstep0
Rstep45 tap45 tap46 {360/63*rspread} $ as Rstep0
Rstep46 tap46 tap47 {360/63*rspread} $ as Rstep0
Rstep47 tap47 tap48 {360/63*rspread} $ as Rstep0
Rstep48 tap48 tap49 {360/63*rspread} $ as Rstep0
Rstep49 tap49 tap50 {360/63*rspread} $ as Rstep0
Rstep50 tap50 tap51 {360/63*rspread} $ as Rstep0
Rstep51 tap51 tap52 {360/63*rspread} $ as Rstep0
Rstep52 tap52 tap53 {360/63*rspread} $ as Rstep0
Rstep53 tap53 tap54 {360/63*rspread} $ as Rstep0
Rstep54 tap54 tap55 {360/63*rspread} $ as Rstep0
Rstep55 tap55 tap56 {360/63*rspread} $ as Rstep0
Rstep56 tap56 tap57 {360/63*rspread} $ as Rstep0
Rstep57 tap57 tap58 {360/63*rspread} $ as Rstep0
Rstep58 tap58 tap59 {360/63*rspread} $ as Rstep0
Rstep59 tap59 tap60 {360/63*rspread} $ as Rstep0
Rstep60 tap60 tap61 {360/63*rspread} $ as Rstep0
Rstep61 tap61 tap62 {360/63*rspread} $ as Rstep0
Rstep62 tap62 tap63 {360/63*rspread} $ as Rstep0
Rtop tap63 vddq {40*rspread} $ the last 0.05, so tap 63 sits at 0.95 VDDQ

* code0 complement and true
Ncode0_b_p code0_b code0 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 64 gates, 10752 fins, in a small share of the settling
Ncode0_b_n code0_b code0 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode0_t_p code0_t code0_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode0_t_n code0_t code0_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
* code1 complement and true
Ncode1_b_p code1_b code1 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 32 gates, 7680 fins, in a small share of the settling
Ncode1_b_n code1_b code1 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode1_t_p code1_t code1_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode1_t_n code1_t code1_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
* code2 complement and true
Ncode2_b_p code2_b code2 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 16 gates, 5376 fins, in a small share of the settling
Ncode2_b_n code2_b code2 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode2_t_p code2_t code2_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode2_t_n code2_t code2_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
* code3 complement and true
Ncode3_b_p code3_b code3 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 8 gates, 3840 fins, in a small share of the settling
Ncode3_b_n code3_b code3 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode3_t_p code3_t code3_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode3_t_n code3_t code3_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
* code4 complement and true
Ncode4_b_p code4_b code4 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 4 gates, 2688 fins, in a small share of the settling
Ncode4_b_n code4_b code4 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode4_t_p code4_t code4_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode4_t_n code4_t code4_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
* code5 complement and true
Ncode5_b_p code5_b code5 vddq vddq pmos_lvt l=20n nfin=16 $ drives the level's 2 gates, 1920 fins, in a small share of the settling
Ncode5_b_n code5_b code5 vss vss nmos_lvt l=20n nfin=16 $ as its PMOS
Ncode5_t_p code5_t code5_b vddq vddq pmos_lvt l=20n nfin=16 $ as the complement, so the logic sees one small input
Ncode5_t_n code5_t code5_b vss vss nmos_lvt l=20n nfin=16 $ as its PMOS

* transmission-gate tree
* The six levels sit in series between the tap and vref, so their resistance and Cdec set the
* settling time constant. Each level's fins fall as one over the square root of its gate count,
* which gives the least resistance for the tree's total fins: about 260 ohm at ss where both
* devices of a gate are weakest, near 0.47 V, and 180 ohm at tt, from the 14.6 kohm and 10 kohm
* of a gate of one fin a device (schematic, build/vref/scratch). At ss and 125 C the off gates
* of the wide upper levels leak through the on path, which narrows the step from code 31 to 32
* to 4.1 mV (schematic, build/vref/ss).

* level 0, code0 picks the odd input
Nl0_0_n tap0 code0_b node1_0 vss nmos_lvt l=20n nfin=168 $ 168 fins for 64 gates in the level
Nl0_0_p tap0 code0_t node1_0 vddq pmos_lvt l=20n nfin=168 $ 168 fins for 64 gates in the level
Nl0_1_n tap1 code0_t node1_0 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_1_p tap1 code0_b node1_0 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_2_n tap2 code0_b node1_1 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_2_p tap2 code0_t node1_1 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_3_n tap3 code0_t node1_1 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_3_p tap3 code0_b node1_1 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_4_n tap4 code0_b node1_2 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_4_p tap4 code0_t node1_2 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_5_n tap5 code0_t node1_2 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_5_p tap5 code0_b node1_2 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_6_n tap6 code0_b node1_3 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_6_p tap6 code0_t node1_3 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_7_n tap7 code0_t node1_3 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_7_p tap7 code0_b node1_3 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_8_n tap8 code0_b node1_4 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_8_p tap8 code0_t node1_4 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_9_n tap9 code0_t node1_4 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_9_p tap9 code0_b node1_4 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_10_n tap10 code0_b node1_5 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_10_p tap10 code0_t node1_5 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_11_n tap11 code0_t node1_5 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_11_p tap11 code0_b node1_5 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_12_n tap12 code0_b node1_6 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_12_p tap12 code0_t node1_6 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_13_n tap13 code0_t node1_6 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_13_p tap13 code0_b node1_6 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_14_n tap14 code0_b node1_7 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_14_p tap14 code0_t node1_7 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_15_n tap15 code0_t node1_7 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_15_p tap15 code0_b node1_7 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_16_n tap16 code0_b node1_8 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_16_p tap16 code0_t node1_8 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_17_n tap17 code0_t node1_8 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_17_p tap17 code0_b node1_8 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_18_n tap18 code0_b node1_9 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_18_p tap18 code0_t node1_9 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_19_n tap19 code0_t node1_9 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_19_p tap19 code0_b node1_9 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_20_n tap20 code0_b node1_10 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_20_p tap20 code0_t node1_10 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_21_n tap21 code0_t node1_10 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_21_p tap21 code0_b node1_10 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_22_n tap22 code0_b node1_11 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_22_p tap22 code0_t node1_11 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_23_n tap23 code0_t node1_11 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_23_p tap23 code0_b node1_11 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_24_n tap24 code0_b node1_12 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_24_p tap24 code0_t node1_12 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_25_n tap25 code0_t node1_12 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_25_p tap25 code0_b node1_12 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_26_n tap26 code0_b node1_13 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_26_p tap26 code0_t node1_13 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_27_n tap27 code0_t node1_13 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_27_p tap27 code0_b node1_13 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_28_n tap28 code0_b node1_14 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_28_p tap28 code0_t node1_14 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_29_n tap29 code0_t node1_14 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_29_p tap29 code0_b node1_14 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_30_n tap30 code0_b node1_15 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_30_p tap30 code0_t node1_15 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_31_n tap31 code0_t node1_15 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_31_p tap31 code0_b node1_15 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_32_n tap32 code0_b node1_16 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_32_p tap32 code0_t node1_16 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_33_n tap33 code0_t node1_16 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_33_p tap33 code0_b node1_16 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_34_n tap34 code0_b node1_17 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_34_p tap34 code0_t node1_17 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_35_n tap35 code0_t node1_17 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_35_p tap35 code0_b node1_17 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_36_n tap36 code0_b node1_18 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_36_p tap36 code0_t node1_18 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_37_n tap37 code0_t node1_18 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_37_p tap37 code0_b node1_18 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_38_n tap38 code0_b node1_19 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_38_p tap38 code0_t node1_19 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_39_n tap39 code0_t node1_19 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_39_p tap39 code0_b node1_19 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_40_n tap40 code0_b node1_20 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_40_p tap40 code0_t node1_20 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_41_n tap41 code0_t node1_20 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_41_p tap41 code0_b node1_20 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_42_n tap42 code0_b node1_21 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_42_p tap42 code0_t node1_21 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_43_n tap43 code0_t node1_21 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_43_p tap43 code0_b node1_21 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_44_n tap44 code0_b node1_22 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_44_p tap44 code0_t node1_22 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_45_n tap45 code0_t node1_22 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_45_p tap45 code0_b node1_22 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_46_n tap46 code0_b node1_23 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_46_p tap46 code0_t node1_23 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_47_n tap47 code0_t node1_23 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_47_p tap47 code0_b node1_23 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_48_n tap48 code0_b node1_24 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_48_p tap48 code0_t node1_24 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_49_n tap49 code0_t node1_24 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_49_p tap49 code0_b node1_24 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_50_n tap50 code0_b node1_25 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_50_p tap50 code0_t node1_25 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_51_n tap51 code0_t node1_25 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_51_p tap51 code0_b node1_25 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_52_n tap52 code0_b node1_26 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_52_p tap52 code0_t node1_26 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_53_n tap53 code0_t node1_26 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_53_p tap53 code0_b node1_26 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_54_n tap54 code0_b node1_27 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_54_p tap54 code0_t node1_27 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_55_n tap55 code0_t node1_27 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_55_p tap55 code0_b node1_27 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_56_n tap56 code0_b node1_28 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_56_p tap56 code0_t node1_28 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_57_n tap57 code0_t node1_28 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_57_p tap57 code0_b node1_28 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_58_n tap58 code0_b node1_29 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_58_p tap58 code0_t node1_29 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_59_n tap59 code0_t node1_29 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_59_p tap59 code0_b node1_29 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_60_n tap60 code0_b node1_30 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_60_p tap60 code0_t node1_30 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_61_n tap61 code0_t node1_30 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_61_p tap61 code0_b node1_30 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_62_n tap62 code0_b node1_31 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_62_p tap62 code0_t node1_31 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_63_n tap63 code0_t node1_31 vss nmos_lvt l=20n nfin=168 $ as the level's first gate
Nl0_63_p tap63 code0_b node1_31 vddq pmos_lvt l=20n nfin=168 $ as the level's first gate

* level 1, code1 picks the odd input
Nl1_0_n node1_0 code1_b node2_0 vss nmos_lvt l=20n nfin=240 $ 240 fins for 32 gates in the level
Nl1_0_p node1_0 code1_t node2_0 vddq pmos_lvt l=20n nfin=240 $ 240 fins for 32 gates in the level
Nl1_1_n node1_1 code1_t node2_0 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_1_p node1_1 code1_b node2_0 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_2_n node1_2 code1_b node2_1 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_2_p node1_2 code1_t node2_1 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_3_n node1_3 code1_t node2_1 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_3_p node1_3 code1_b node2_1 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_4_n node1_4 code1_b node2_2 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_4_p node1_4 code1_t node2_2 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_5_n node1_5 code1_t node2_2 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_5_p node1_5 code1_b node2_2 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_6_n node1_6 code1_b node2_3 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_6_p node1_6 code1_t node2_3 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_7_n node1_7 code1_t node2_3 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_7_p node1_7 code1_b node2_3 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_8_n node1_8 code1_b node2_4 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_8_p node1_8 code1_t node2_4 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_9_n node1_9 code1_t node2_4 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_9_p node1_9 code1_b node2_4 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_10_n node1_10 code1_b node2_5 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_10_p node1_10 code1_t node2_5 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_11_n node1_11 code1_t node2_5 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_11_p node1_11 code1_b node2_5 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_12_n node1_12 code1_b node2_6 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_12_p node1_12 code1_t node2_6 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_13_n node1_13 code1_t node2_6 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_13_p node1_13 code1_b node2_6 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_14_n node1_14 code1_b node2_7 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_14_p node1_14 code1_t node2_7 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_15_n node1_15 code1_t node2_7 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_15_p node1_15 code1_b node2_7 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_16_n node1_16 code1_b node2_8 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_16_p node1_16 code1_t node2_8 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_17_n node1_17 code1_t node2_8 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_17_p node1_17 code1_b node2_8 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_18_n node1_18 code1_b node2_9 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_18_p node1_18 code1_t node2_9 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_19_n node1_19 code1_t node2_9 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_19_p node1_19 code1_b node2_9 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_20_n node1_20 code1_b node2_10 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_20_p node1_20 code1_t node2_10 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_21_n node1_21 code1_t node2_10 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_21_p node1_21 code1_b node2_10 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_22_n node1_22 code1_b node2_11 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_22_p node1_22 code1_t node2_11 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_23_n node1_23 code1_t node2_11 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_23_p node1_23 code1_b node2_11 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_24_n node1_24 code1_b node2_12 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_24_p node1_24 code1_t node2_12 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_25_n node1_25 code1_t node2_12 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_25_p node1_25 code1_b node2_12 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_26_n node1_26 code1_b node2_13 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_26_p node1_26 code1_t node2_13 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_27_n node1_27 code1_t node2_13 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_27_p node1_27 code1_b node2_13 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_28_n node1_28 code1_b node2_14 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_28_p node1_28 code1_t node2_14 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_29_n node1_29 code1_t node2_14 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_29_p node1_29 code1_b node2_14 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_30_n node1_30 code1_b node2_15 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_30_p node1_30 code1_t node2_15 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_31_n node1_31 code1_t node2_15 vss nmos_lvt l=20n nfin=240 $ as the level's first gate
Nl1_31_p node1_31 code1_b node2_15 vddq pmos_lvt l=20n nfin=240 $ as the level's first gate

* level 2, code2 picks the odd input
Nl2_0_n node2_0 code2_b node3_0 vss nmos_lvt l=20n nfin=336 $ 336 fins for 16 gates in the level
Nl2_0_p node2_0 code2_t node3_0 vddq pmos_lvt l=20n nfin=336 $ 336 fins for 16 gates in the level
Nl2_1_n node2_1 code2_t node3_0 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_1_p node2_1 code2_b node3_0 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_2_n node2_2 code2_b node3_1 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_2_p node2_2 code2_t node3_1 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_3_n node2_3 code2_t node3_1 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_3_p node2_3 code2_b node3_1 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_4_n node2_4 code2_b node3_2 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_4_p node2_4 code2_t node3_2 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_5_n node2_5 code2_t node3_2 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_5_p node2_5 code2_b node3_2 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_6_n node2_6 code2_b node3_3 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_6_p node2_6 code2_t node3_3 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_7_n node2_7 code2_t node3_3 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_7_p node2_7 code2_b node3_3 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_8_n node2_8 code2_b node3_4 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_8_p node2_8 code2_t node3_4 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_9_n node2_9 code2_t node3_4 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_9_p node2_9 code2_b node3_4 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_10_n node2_10 code2_b node3_5 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_10_p node2_10 code2_t node3_5 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_11_n node2_11 code2_t node3_5 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_11_p node2_11 code2_b node3_5 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_12_n node2_12 code2_b node3_6 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_12_p node2_12 code2_t node3_6 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_13_n node2_13 code2_t node3_6 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_13_p node2_13 code2_b node3_6 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_14_n node2_14 code2_b node3_7 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_14_p node2_14 code2_t node3_7 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_15_n node2_15 code2_t node3_7 vss nmos_lvt l=20n nfin=336 $ as the level's first gate
Nl2_15_p node2_15 code2_b node3_7 vddq pmos_lvt l=20n nfin=336 $ as the level's first gate

* level 3, code3 picks the odd input
Nl3_0_n node3_0 code3_b node4_0 vss nmos_lvt l=20n nfin=480 $ 480 fins for 8 gates in the level
Nl3_0_p node3_0 code3_t node4_0 vddq pmos_lvt l=20n nfin=480 $ 480 fins for 8 gates in the level
Nl3_1_n node3_1 code3_t node4_0 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_1_p node3_1 code3_b node4_0 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_2_n node3_2 code3_b node4_1 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_2_p node3_2 code3_t node4_1 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_3_n node3_3 code3_t node4_1 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_3_p node3_3 code3_b node4_1 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_4_n node3_4 code3_b node4_2 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_4_p node3_4 code3_t node4_2 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_5_n node3_5 code3_t node4_2 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_5_p node3_5 code3_b node4_2 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_6_n node3_6 code3_b node4_3 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_6_p node3_6 code3_t node4_3 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_7_n node3_7 code3_t node4_3 vss nmos_lvt l=20n nfin=480 $ as the level's first gate
Nl3_7_p node3_7 code3_b node4_3 vddq pmos_lvt l=20n nfin=480 $ as the level's first gate

* level 4, code4 picks the odd input
Nl4_0_n node4_0 code4_b node5_0 vss nmos_lvt l=20n nfin=672 $ 672 fins for 4 gates in the level
Nl4_0_p node4_0 code4_t node5_0 vddq pmos_lvt l=20n nfin=672 $ 672 fins for 4 gates in the level
Nl4_1_n node4_1 code4_t node5_0 vss nmos_lvt l=20n nfin=672 $ as the level's first gate
Nl4_1_p node4_1 code4_b node5_0 vddq pmos_lvt l=20n nfin=672 $ as the level's first gate
Nl4_2_n node4_2 code4_b node5_1 vss nmos_lvt l=20n nfin=672 $ as the level's first gate
Nl4_2_p node4_2 code4_t node5_1 vddq pmos_lvt l=20n nfin=672 $ as the level's first gate
Nl4_3_n node4_3 code4_t node5_1 vss nmos_lvt l=20n nfin=672 $ as the level's first gate
Nl4_3_p node4_3 code4_b node5_1 vddq pmos_lvt l=20n nfin=672 $ as the level's first gate

* level 5, code5 picks the odd input
Nl5_0_n node5_0 code5_b vref vss nmos_lvt l=20n nfin=960 $ 960 fins for 2 gates in the level
Nl5_0_p node5_0 code5_t vref vddq pmos_lvt l=20n nfin=960 $ 960 fins for 2 gates in the level
Nl5_1_n node5_1 code5_t vref vss nmos_lvt l=20n nfin=960 $ as the level's first gate
Nl5_1_p node5_1 code5_b vref vddq pmos_lvt l=20n nfin=960 $ as the level's first gate

* decoupling
* The sixteen amplifier inputs on vref return about 0.15 pF times the pads' swing, so with the
* pads in phase vref follows the data by 0.35 V x 0.15 pF / Cdec, 1.8 mV at 30 pF (schematic,
* tt, build/vref/try/rip). At 50 pF the ripple is 1.10, 0.89 and 1.32 mV at tt, ss and ff, and
* a one-code step settles on a time constant of 17.7, 23.0 and 13.3 ns (14.2, 18.4 and 10.6 word
* clocks), slowest at code 0 (schematic, build/vref/tt, ss and ff).
Cdec vref vss 50p $ stated ideal decoupling capacitor, sized for ripple; with the string and tree it sets the settling

* wire load
Ctap0 tap0 vss {0.15f*wscale}
Ctap1 tap1 vss {0.15f*wscale}
Ctap2 tap2 vss {0.15f*wscale}
Ctap3 tap3 vss {0.15f*wscale}
Ctap4 tap4 vss {0.15f*wscale}
Ctap5 tap5 vss {0.15f*wscale}
Ctap6 tap6 vss {0.15f*wscale}
Ctap7 tap7 vss {0.15f*wscale}
Ctap8 tap8 vss {0.15f*wscale}
Ctap9 tap9 vss {0.15f*wscale}
Ctap10 tap10 vss {0.15f*wscale}
Ctap11 tap11 vss {0.15f*wscale}
Ctap12 tap12 vss {0.15f*wscale}
Ctap13 tap13 vss {0.15f*wscale}
Ctap14 tap14 vss {0.15f*wscale}
Ctap15 tap15 vss {0.15f*wscale}
Ctap16 tap16 vss {0.15f*wscale}
Ctap17 tap17 vss {0.15f*wscale}
Ctap18 tap18 vss {0.15f*wscale}
Ctap19 tap19 vss {0.15f*wscale}
Ctap20 tap20 vss {0.15f*wscale}
Ctap21 tap21 vss {0.15f*wscale}
Ctap22 tap22 vss {0.15f*wscale}
Ctap23 tap23 vss {0.15f*wscale}
Ctap24 tap24 vss {0.15f*wscale}
Ctap25 tap25 vss {0.15f*wscale}
Ctap26 tap26 vss {0.15f*wscale}
Ctap27 tap27 vss {0.15f*wscale}
Ctap28 tap28 vss {0.15f*wscale}
Ctap29 tap29 vss {0.15f*wscale}
Ctap30 tap30 vss {0.15f*wscale}
Ctap31 tap31 vss {0.15f*wscale}
Ctap32 tap32 vss {0.15f*wscale}
Ctap33 tap33 vss {0.15f*wscale}
Ctap34 tap34 vss {0.15f*wscale}
Ctap35 tap35 vss {0.15f*wscale}
Ctap36 tap36 vss {0.15f*wscale}
Ctap37 tap37 vss {0.15f*wscale}
Ctap38 tap38 vss {0.15f*wscale}
Ctap39 tap39 vss {0.15f*wscale}
Ctap40 tap40 vss {0.15f*wscale}
Ctap41 tap41 vss {0.15f*wscale}
Ctap42 tap42 vss {0.15f*wscale}
Ctap43 tap43 vss {0.15f*wscale}
Ctap44 tap44 vss {0.15f*wscale}
Ctap45 tap45 vss {0.15f*wscale}
Ctap46 tap46 vss {0.15f*wscale}
Ctap47 tap47 vss {0.15f*wscale}
Ctap48 tap48 vss {0.15f*wscale}
Ctap49 tap49 vss {0.15f*wscale}
Ctap50 tap50 vss {0.15f*wscale}
Ctap51 tap51 vss {0.15f*wscale}
Ctap52 tap52 vss {0.15f*wscale}
Ctap53 tap53 vss {0.15f*wscale}
Ctap54 tap54 vss {0.15f*wscale}
Ctap55 tap55 vss {0.15f*wscale}
Ctap56 tap56 vss {0.15f*wscale}
Ctap57 tap57 vss {0.15f*wscale}
Ctap58 tap58 vss {0.15f*wscale}
Ctap59 tap59 vss {0.15f*wscale}
Ctap60 tap60 vss {0.15f*wscale}
Ctap61 tap61 vss {0.15f*wscale}
Ctap62 tap62 vss {0.15f*wscale}
Ctap63 tap63 vss {0.15f*wscale}
Cnode1_0 node1_0 vss {0.15f*wscale}
Cnode1_1 node1_1 vss {0.15f*wscale}
Cnode1_2 node1_2 vss {0.15f*wscale}
Cnode1_3 node1_3 vss {0.15f*wscale}
Cnode1_4 node1_4 vss {0.15f*wscale}
Cnode1_5 node1_5 vss {0.15f*wscale}
Cnode1_6 node1_6 vss {0.15f*wscale}
Cnode1_7 node1_7 vss {0.15f*wscale}
Cnode1_8 node1_8 vss {0.15f*wscale}
Cnode1_9 node1_9 vss {0.15f*wscale}
Cnode1_10 node1_10 vss {0.15f*wscale}
Cnode1_11 node1_11 vss {0.15f*wscale}
Cnode1_12 node1_12 vss {0.15f*wscale}
Cnode1_13 node1_13 vss {0.15f*wscale}
Cnode1_14 node1_14 vss {0.15f*wscale}
Cnode1_15 node1_15 vss {0.15f*wscale}
Cnode1_16 node1_16 vss {0.15f*wscale}
Cnode1_17 node1_17 vss {0.15f*wscale}
Cnode1_18 node1_18 vss {0.15f*wscale}
Cnode1_19 node1_19 vss {0.15f*wscale}
Cnode1_20 node1_20 vss {0.15f*wscale}
Cnode1_21 node1_21 vss {0.15f*wscale}
Cnode1_22 node1_22 vss {0.15f*wscale}
Cnode1_23 node1_23 vss {0.15f*wscale}
Cnode1_24 node1_24 vss {0.15f*wscale}
Cnode1_25 node1_25 vss {0.15f*wscale}
Cnode1_26 node1_26 vss {0.15f*wscale}
Cnode1_27 node1_27 vss {0.15f*wscale}
Cnode1_28 node1_28 vss {0.15f*wscale}
Cnode1_29 node1_29 vss {0.15f*wscale}
Cnode1_30 node1_30 vss {0.15f*wscale}
Cnode1_31 node1_31 vss {0.15f*wscale}
Cnode2_0 node2_0 vss {0.15f*wscale}
Cnode2_1 node2_1 vss {0.15f*wscale}
Cnode2_2 node2_2 vss {0.15f*wscale}
Cnode2_3 node2_3 vss {0.15f*wscale}
Cnode2_4 node2_4 vss {0.15f*wscale}
Cnode2_5 node2_5 vss {0.15f*wscale}
Cnode2_6 node2_6 vss {0.15f*wscale}
Cnode2_7 node2_7 vss {0.15f*wscale}
Cnode2_8 node2_8 vss {0.15f*wscale}
Cnode2_9 node2_9 vss {0.15f*wscale}
Cnode2_10 node2_10 vss {0.15f*wscale}
Cnode2_11 node2_11 vss {0.15f*wscale}
Cnode2_12 node2_12 vss {0.15f*wscale}
Cnode2_13 node2_13 vss {0.15f*wscale}
Cnode2_14 node2_14 vss {0.15f*wscale}
Cnode2_15 node2_15 vss {0.15f*wscale}
Cnode3_0 node3_0 vss {0.15f*wscale}
Cnode3_1 node3_1 vss {0.15f*wscale}
Cnode3_2 node3_2 vss {0.15f*wscale}
Cnode3_3 node3_3 vss {0.15f*wscale}
Cnode3_4 node3_4 vss {0.15f*wscale}
Cnode3_5 node3_5 vss {0.15f*wscale}
Cnode3_6 node3_6 vss {0.15f*wscale}
Cnode3_7 node3_7 vss {0.15f*wscale}
Cnode4_0 node4_0 vss {0.15f*wscale}
Cnode4_1 node4_1 vss {0.15f*wscale}
Cnode4_2 node4_2 vss {0.15f*wscale}
Cnode4_3 node4_3 vss {0.15f*wscale}
Cnode5_0 node5_0 vss {0.15f*wscale}
Cnode5_1 node5_1 vss {0.15f*wscale}
Ccode0_b code0_b vss {0.15f*wscale}
Ccode0_t code0_t vss {0.15f*wscale}
Ccode1_b code1_b vss {0.15f*wscale}
Ccode1_t code1_t vss {0.15f*wscale}
Ccode2_b code2_b vss {0.15f*wscale}
Ccode2_t code2_t vss {0.15f*wscale}
Ccode3_b code3_b vss {0.15f*wscale}
Ccode3_t code3_t vss {0.15f*wscale}
Ccode4_b code4_b vss {0.15f*wscale}
Ccode4_t code4_t vss {0.15f*wscale}
Ccode5_b code5_b vss {0.15f*wscale}
Ccode5_t code5_t vss {0.15f*wscale}
.ends bq_vref
