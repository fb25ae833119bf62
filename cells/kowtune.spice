* kowtune: the whole chain. Two stagger-tuned stages (tank 1 at 850 MHz,
* tank 2 at 948 MHz), the bias generator, the buffer and the four coils.
* Modes (CMOS pins, from kt_ctrl's CTRL register): lp low power (kt_bias halves the
* tails and the buffer's sinks), hl high linearity (kt_atten's shunt at the input pins,
* the neg-gm cells off through eng). No devices of its own. rcoil: the series loss
* of all four coils (ohm), default 10.6, the specification's Q 8 (kt_coil).
.include kt_coil.spice
.include kt_bias.spice
.include kt_stage1.spice
.include kt_stage2.spice
.include kt_buffer.spice
.include kt_atten.spice
.subckt kowtune vdd vss en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl rcoil=10.6
XB vdd vss en iref nb1 nb2 nl ncas vg nbuf lp hl eng kt_bias
XA vdd vss hl inp inn kt_atten
XS1 vdd vss eng inp inn tp1 tn1 nb1 nl ncas vg iq1 t1_0 t1_1 t1_2 kt_stage1
XS2 vdd vss eng tp1 tn1 tp2 tn2 nb2 nl ncas vg iq2 t2_0 t2_1 t2_2 kt_stage2
XO vdd vss en tp2 tn2 outp outn nbuf kt_buffer
XL1P vdd tp1 kt_coil rs={rcoil}
XL1N vdd tn1 kt_coil rs={rcoil}
XL2P vdd tp2 kt_coil rs={rcoil}
XL2N vdd tn2 kt_coil rs={rcoil}
.ends kowtune
