* kowtune bench fixture, shared by the tuned decks (included, not run alone).
* The chain, its supply, enable, references, codes and load. Codes, iq and en
* are sources so that the trim search changes them with `alter`.
* 100 ohm differential source: 50 ohm a side; gain is taken against the
* source's open-circuit voltage (1 V differential AC); the tone amplitude (0 here) is
* altered by the benches that need one.
* Load: 150 fF || 20 kohm a side to vss. Codes and en swing to {vdd};
* iref and iq come from vdd and step with en.
.include ../cells/kowtune.spice
* IQ_MAX, the full-scale iq that the neg-gm clamp is designed for
.param iqmax=20u
* codes and iq that the trim search holds (-1: search); make typ overrides them
.param tune1_fix=-1 tune2_fix=-1 iq1_fix=-1 iq2_fix=-1
.csparam vddv={vdd}
.csparam iqmaxv={iqmax}
.csparam fix1={tune1_fix}
.csparam fix2={tune2_fix}
.csparam fixi1={iq1_fix}
.csparam fixi2={iq2_fix}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IREF vdd iref 10u
IQ1 vdd iq1 10u
IQ2 vdd iq2 10u
VT10 t1_0 0 {vdd}
VT11 t1_1 0 {vdd}
VT12 t1_2 0 0
VT20 t2_0 0 {vdd}
VT21 t2_1 0 {vdd}
VT22 t2_2 0 0
VSP sp1 0 dc 0 ac 0.5 sin(0 0 900e6)
VSN sn1 0 dc 0 ac -0.5 sin(0 0 900e6)
* second tone (two-tone bench); zero unless altered
VSP2 sp sp1 dc 0 sin(0 0 905e6)
VSN2 sn sn1 dc 0 sin(0 0 905e6)
* the source resistance, held at 290 K for the noise figure whatever the corner's temperature
RSP sp inp 50 temp=16.85
RSN sn inn 50 temp=16.85
RLP outp 0 20k
RLN outn 0 20k
CLP outp 0 150f
CLN outn 0 150f
X1 vdd 0 en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 kowtune
