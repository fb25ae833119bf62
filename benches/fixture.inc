* kowtune bench fixture
* include the chain (cells/kowtune.spice)
.include ../cells/kowtune.spice
* set the series loss of the four coils (ohm): 10.6, the specification's Q 8 (kt_coil's
* default); the coil-window bench (osc_coil) redefines it
.param coil_rs=10.6
* set IQ_MAX, the full-scale iq that the neg-gm clamp is designed for
.param iqmax=20u
* set the mode pins (0 normal; the mode benches set lp_mode=1 or hl_mode=1 after their
* include, the last definition of a parameter being the one ngspice keeps)
.param lp_mode=0 hl_mode=0
* hand the mode to the control scripts
.csparam modelp={lp_mode}
.csparam modehl={hl_mode}
* hold codes and iq for the trim search (-1: search); make typ overrides them
.param tune1_fix=-1 tune2_fix=-1 iq1_fix=-1 iq2_fix=-1
* hand the supply, IQ_MAX and the held codes and iq to the control scripts
.csparam vddv={vdd}
.csparam iqmaxv={iqmax}
.csparam fix1={tune1_fix}
.csparam fix2={tune2_fix}
.csparam fixi1={iq1_fix}
.csparam fixi2={iq2_fix}
* supply and enable the chain
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* feed iref, iq1 and iq2 from the reference supply vrs, each current falling away as its
* pin comes within about 50 mV of vrs
VRS vrs 0 {vdd}
VIREF irefset 0 10u
VIQ1 iq1set 0 10u
VIQ2 iq2set 0 10u
BIREF vrs iref i = v(irefset)*tanh((v(vrs) - v(iref))/0.05)
BIQ1 vrs iq1 i = v(iq1set)*tanh((v(vrs) - v(iq1))/0.05)
BIQ2 vrs iq2 i = v(iq2set)*tanh((v(vrs) - v(iq2))/0.05)
* drive the mode pins
VLP lp 0 {lp_mode*vdd}
VHL hl 0 {hl_mode*vdd}
* set both tuning codes to 3 (the trim search alters them)
VT10 t1_0 0 {vdd}
VT11 t1_1 0 {vdd}
VT12 t1_2 0 0
VT20 t2_0 0 {vdd}
VT21 t2_1 0 {vdd}
VT22 t2_2 0 0
* drive the 900 MHz source: 1 V of differential AC; its transient tone zero until altered
VSP sp1 0 dc 0 ac 0.5 sin(0 0 900e6)
VSN sn1 0 dc 0 ac -0.5 sin(0 0 900e6)
* add the second tone (two-tone bench); zero unless altered
VSP2 sp sp1 dc 0 sin(0 0 905e6)
VSN2 sn sn1 dc 0 sin(0 0 905e6)
* give the source its resistance, noiseless: the noise bench adds the source's noise at 290 K by
* formula (an instance temp= gave 317 K at every corner: first-cut review, minor)
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0
* load each output with the detector's 150 fF || 20 kohm
RLP outp 0 20k
RLN outn 0 20k
CLP outp 0 150f
CLN outn 0 150f
* place the chain, its coils at the fixture's loss
X1 vdd 0 en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl kowtune rcoil={coil_rs}
