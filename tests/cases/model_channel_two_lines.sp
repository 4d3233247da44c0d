* Channel with two lines, a test case of bulrush.model
* ch3db: DRAM on the package, 3.0 dB at 6.4 GHz into 50 ohm, 45 mm, loss scale 1.0078
.subckt ch3db in out
* section 1
C0 in 0 1.10928e-14 $ half arm at the ladder end
R0dielectric1 in in_dielectric1 1245.31 $ dielectric loss, corner 1.27 GHz
C0dielectric1 in_dielectric1 0 1.00503e-13 $ dielectric loss, corner 1.27 GHz
R0dielectric2 in in_dielectric2 508.848 $ dielectric loss, corner 15.1 GHz
C0dielectric2 in_dielectric2 0 2.06803e-14 $ dielectric loss, corner 15.1 GHz
R1dc in series1_0 1.8 $ DC resistance of the section
R1skin1 series1_0 series1_1 1.5172 $ skin stage, corner 0.0483 GHz
L1skin1 series1_0 series1_1 5.00105e-09 $ skin stage, corner 0.0483 GHz
R1skin2 series1_1 series1_2 41.0536 $ skin stage, corner 67 GHz
L1skin2 series1_1 series1_2 9.75877e-11 $ skin stage, corner 67 GHz
R1skin3 series1_2 series1_3 4.34097 $ skin stage, corner 5.6 GHz
L1skin3 series1_2 series1_3 1.23338e-10 $ skin stage, corner 5.6 GHz
L1 series1_3 tap1 4.97425e-12 $ inductance left in the ladder
* section 2
C1 tap1 0 2.21856e-14 $ line capacitance
R1dielectric1 tap1 tap1_dielectric1 622.655 $ dielectric loss, corner 1.27 GHz
C1dielectric1 tap1_dielectric1 0 2.01006e-13 $ dielectric loss, corner 1.27 GHz
R1dielectric2 tap1 tap1_dielectric2 254.424 $ dielectric loss, corner 15.1 GHz
C1dielectric2 tap1_dielectric2 0 4.13606e-14 $ dielectric loss, corner 15.1 GHz
R2dc tap1 series2_0 1.8 $ DC resistance of the section
R2skin1 series2_0 series2_1 1.5172 $ skin stage, corner 0.0483 GHz
L2skin1 series2_0 series2_1 5.00105e-09 $ skin stage, corner 0.0483 GHz
R2skin2 series2_1 series2_2 41.0536 $ skin stage, corner 67 GHz
L2skin2 series2_1 series2_2 9.75877e-11 $ skin stage, corner 67 GHz
R2skin3 series2_2 series2_3 4.34097 $ skin stage, corner 5.6 GHz
L2skin3 series2_2 series2_3 1.23338e-10 $ skin stage, corner 5.6 GHz
L2 series2_3 tap2 4.97425e-12 $ inductance left in the ladder
* section 3
C2 tap2 0 2.21856e-14 $ line capacitance
R2dielectric1 tap2 tap2_dielectric1 622.655 $ dielectric loss, corner 1.27 GHz
C2dielectric1 tap2_dielectric1 0 2.01006e-13 $ dielectric loss, corner 1.27 GHz
R2dielectric2 tap2 tap2_dielectric2 254.424 $ dielectric loss, corner 15.1 GHz
C2dielectric2 tap2_dielectric2 0 4.13606e-14 $ dielectric loss, corner 15.1 GHz
R3dc tap2 series3_0 1.8 $ DC resistance of the section
R3skin1 series3_0 series3_1 1.5172 $ skin stage, corner 0.0483 GHz
L3skin1 series3_0 series3_1 5.00105e-09 $ skin stage, corner 0.0483 GHz
R3skin2 series3_1 series3_2 41.0536 $ skin stage, corner 67 GHz
L3skin2 series3_1 series3_2 9.75877e-11 $ skin stage, corner 67 GHz
R3skin3 series3_2 series3_3 4.34097 $ skin stage, corner 5.6 GHz
L3skin3 series3_2 series3_3 1.23338e-10 $ skin stage, corner 5.6 GHz
L3 series3_3 lossy 4.97425e-12 $ inductance left in the ladder
C3 lossy 0 1.10928e-14 $ half arm at the ladder end
R3dielectric1 lossy lossy_dielectric1 1245.31 $ dielectric loss, corner 1.27 GHz
C3dielectric1 lossy_dielectric1 0 1.00503e-13 $ dielectric loss, corner 1.27 GHz
R3dielectric2 lossy lossy_dielectric2 508.848 $ dielectric loss, corner 15.1 GHz
C3dielectric2 lossy_dielectric2 0 2.06803e-14 $ dielectric loss, corner 15.1 GHz
Tdelay lossy 0 out 0 Z0=50 TD=273.5293p rel=10 $ rest of the channel delay, rel=10 sets fewer breakpoints
Tsecond lossy 0 out 0 Z0=50 TD=10p rel=10
.ends ch3db
