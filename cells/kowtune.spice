* kowtune: the whole chain
* include the coil's and the core's cells
.include kt_coil.spice
.include kt_core.spice
* rcoil: each coil's series loss (ohm); 10.6 is the specification's Q of 8 at 900 MHz
.subckt kowtune vdd vss en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl rcoil=10.6
* place the drawn core: every block but the coils
XC vdd vss en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl tp1 tn1 tp2 tn2 kt_core
* return the four tank coils, outside the core, to vdd
XL1P vdd tp1 kt_coil rs={rcoil}
XL1N vdd tn1 kt_coil rs={rcoil}
XL2P vdd tp2 kt_coil rs={rcoil}
XL2N vdd tn2 kt_coil rs={rcoil}
.ends kowtune
