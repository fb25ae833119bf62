* kt_coil: one tank coil, lumped
* rs: the series loss; Q = 8 at 900 MHz gives 2*pi*0.9G*15n/8 = 10.6 ohm. The design holds
* a coil of Q 6.8 to 9.4, rs 12.5 to 9.0 ohm (architecture, "Beyond the specification",
* "Coil window")
.subckt kt_coil a b rs=10.6
* 15 nH with the tank capacitance (2.34 pF a side in tank 1) sets the poles
L1 a m 15n
R1 m b {rs}
* self-capacitance 0.15 pF: self-resonance at 3.4 GHz
C1 a b 0.15p
.ends kt_coil
