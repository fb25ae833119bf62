* kt_coil: lumped model of one tank coil (outside the drawn core, not drawn).
* 15 nH; Q = 8 at 900 MHz gives the series loss R = 2*pi*0.9G*15n/8 = 10.6 ohm;
* 0.15 pF self-capacitance puts the self-resonance at 3.4 GHz.
.subckt kt_coil a b
L1 a m 15n
R1 m b 10.6
C1 a b 0.15p
.ends kt_coil
