* kt_coil: lumped model of one tank coil (outside the drawn core, not drawn).
* 15 nH; Q = 8 at 900 MHz gives the series loss R = 2*pi*0.9G*15n/8 = 10.6 ohm,
* the default of rs. The design holds a coil of Q 6.8 to 9.4 (rs 12.5 to 9.0 ohm:
* architecture, "Beyond the specification", "Coil window").
* 0.15 pF self-capacitance puts the self-resonance at 3.4 GHz.
.subckt kt_coil a b rs=10.6
L1 a m 15n
R1 m b {rs}
C1 a b 0.15p
.ends kt_coil
