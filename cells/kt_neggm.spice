* kt_neggm: cross-coupled NMOS negative-gm cell for one tank.
* Gives -gm of one device per side of the tank (about 0.7 mS needed at tt).
* Tail, top to bottom: series enable switch, mirror, clamp.
*  - the mirror copies iq at up to 12:1, less as the clamp below it takes
*    its triode drop: at ff_cold, iq = 20 uA (IQ_MAX, full scale) gives
*    about 107 uA, about 79 % of the tail at which tank 2 starts to
*    oscillate at code 0 (about 135 uA); the trim search sets iq on the Q it
*    reads, so the ratio need not be exact;
*  - the clamp (gate on the stage's tail line nb, source at vss) saturates
*    near 140 uA: at 1.5 x IQ_MAX the tail rises only to about 126 uA at
*    ff_cold. A series clamp is soft (design notes).
* Ports: vss en tp tn iq nb  (nb: the stage's tail bias line, for the clamp)
.subckt kt_neggm vss en tp tn iq nb
* cross-coupled pair: W=8 at L=0.15, weak to moderate inversion at 40 to 90 uA a side
XMX1 tp tn sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMX2 tn tp sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* series enable switch: Vgs = vdd when on, about 50 ohm, under 10 mV at full scale
XMEN sx en sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=2.17 as=2.17 pd=8.37 ps=8.37
* mirror: 6 um against the 0.5 um iq diode, both at L=0.5
XMM sa iq sb vss sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XMD iq iq vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* clamp: 6.5 um at L=0.25 on nb (the tails' density, about 20 uA/um)
XMCL sb nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.5 nf=1 ad=1.89 as=1.89 pd=7.08 ps=7.08
.ends kt_neggm
