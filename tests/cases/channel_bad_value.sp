* Garbled channel: a resistor value that ngspice would read as 1.7
.subckt ch8db in out
C0 in 0 2.5e-14 $ half arm at the ladder end
R1dc in series1_0 1.7x9q $ DC resistance of the section
L1 series1_0 lossy 1.2e-09 $ inductance left in the ladder
C1 lossy 0 2.5e-14 $ half arm at the ladder end
Tdelay lossy 0 out 0 Z0=50 TD=1417p rel=10 $ rest of the channel delay
.ends ch8db
