* kt_neggm: cross-coupled NMOS negative-gm cell for one tank.
* Gives -gm of one device per side of the tank (about 0.7 mS needed at tt).
* Tail, top to bottom: series enable switch, mirror, clamp. Sizes by stage
* (parameters wm, wcl): stage 1 12 / 6.5 um, stage 2 9 / 5 um.
*  - the stage-1 mirror copies iq at up to 12:1, less as the clamp below it
*    takes its triode drop: at ff_cold, iq = 20 uA (IQ_MAX, full scale)
*    gives about 105 uA; the trim search sets iq on the Q it reads, so the
*    ratio need not be exact;
*  - the clamp (gate on the stage's tail line nb, source at vss) saturates
*    near 140 uA (stage 1): at 1.5 x IQ_MAX the tail rises only to about
*    123 uA at ff_cold. A series clamp is soft (design notes).
* Ports: vss en tp tn iq nb  (nb: the stage's tail bias line, for the clamp)
.subckt kt_neggm vss en tp tn iq nb wm=12 wcl=6.5
* cross-coupled pair: W=8 at L=0.15, weak to moderate inversion at 40 to 90 uA a side
XMX1 tp tn sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMX2 tn tp sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* series enable switch: Vgs = vdd when on, about 50 ohm, under 10 mV at full scale
XMEN sx en sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=2.17 as=2.17 pd=8.37 ps=8.37
* mirror: wm (stage 1: 12 um) against the 1 um iq diode, both at L=1 (1 um2 for the diode: mismatch)
XMM sa iq sb vss sky130_fd_pr__nfet_01v8 l=1 w={wm} nf=2 ad={0.2175*wm} as={0.2175*wm} pd={0.75*wm+0.87} ps={0.75*wm+0.87}
XMD iq iq vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* clamp: wcl (stage 1: 6.5 um) at L=0.25 on nb (the tails' density, about 20 uA/um)
XMCL sb nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w={wcl} nf=1 ad={0.29*wcl} as={0.29*wcl} pd={wcl+0.58} ps={wcl+0.58}
.ends kt_neggm
