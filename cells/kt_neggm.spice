* kt_neggm: cross-coupled NMOS negative-gm cell for one tank.
* Gives -gm of one device per side of the tank (about 0.7 mS needed at tt).
* Tail, top to bottom: series enable switch, mirror, clamp.
*  - the mirror copies iq at up to 8:1 (less as the clamp below it takes
*    its triode drop); the trim search sets iq on the Q it reads, so the
*    ratio need not be exact;
*  - the clamp (gate on the stage's tail line nb, source at vss) can pass
*    no more than its saturation current, about 180 uA at tt, so iq above
*    IQ_MAX = 20 uA cannot raise the negative conductance much further.
* Ports: vss en tp tn iq nb  (nb: the stage's tail bias line, for the clamp)
.subckt kt_neggm vss en tp tn iq nb
* cross-coupled pair: W=8 at L=0.15, weak to moderate inversion at 40 to 90 uA a side
XMX1 tp tn sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMX2 tn tp sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* series enable switch: Vgs = vdd when on, about 50 ohm, under 10 mV at full scale
XMEN sx en sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=2.17 as=2.17 pd=8.37 ps=8.37
* mirror: 4 um against the 0.5 um iq diode, both at L=0.5
XMM sa iq sb vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMD iq iq vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* clamp: 9 um at L=0.25 on nb (20 uA/um at the tails' density) = 180 uA
XMCL sb nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=9 nf=1 ad=2.61 as=2.61 pd=9.58 ps=9.58
.ends kt_neggm
