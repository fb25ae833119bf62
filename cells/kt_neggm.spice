* kt_neggm: cross-coupled NMOS negative-gm cell for one tank.
* Gives -gm of one device per side of the tank (about 0.7 mS needed at tt).
* Tail, top to bottom: series enable switch XMEN, mirror XMM, limiter XMLO.
* The iq input is the same stack at 2 fingers: diode XMD over limiter XMLI.
*  - mirror: nm fingers of 1 um at L=1 against the 2-finger diode, a ratio of
*    nm/2 (stage 1 nm=12: 6:1, stage 2 nm=8: 4:1; the kit's finger-count
*    effect makes it about 6.5:1 and 4.4:1). Both limiters sit on nb and carry
*    the same current density, so they drop the same voltage and the copy holds
*    its ratio up to the limit (the first cut's series clamp had no input
*    replica and took its drop off the mirror's Vgs);
*  - hard limit (design review FC1): the input limiter XMLI (2 x 1.26 um at
*    L=1 on nb) passes at most about 23-28 uA over the corners (operating point
*    of the chain, design notes failure 11); past that its drain ri rises, XEX opens and
*    takes the rest of the pin current from the diode, so the diode, and with it
*    the mirror, never carries more: the tail stops at nm/2 times that, whatever
*    iq is. Full scale (iq = IQ_MAX = 20 uA) lies below the knee at every corner;
*  - off (design review FC4): en low pulls nb to vss (kt_bias), so XMLI and XMLO
*    are off and the iq pin floats: an outside reference left on draws nothing.
* Ports: vss en tp tn iq nb  (nb: the stage's tail bias line, for the limiters)
.subckt kt_neggm vss en tp tn iq nb nm=12
* cross-coupled pair: W=8 at L=0.15, weak to moderate inversion at 40 to 90 uA a side
XMX1 tp tn sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMX2 tn tp sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* series enable switch: 10 um; at full scale about 0.5 kohm at ss_cold (70 mV at 138 uA,
* operating point, codes 0), 85 mV at tt: the cross-coupled pair's headroom absorbs it
XMEN sx en sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=2.17 as=2.17 pd=8.37 ps=8.37
* mirror: nm fingers of 1 um at L=1 (the diode's finger), about 20 uA a finger at full scale
XMM sa iq rm vss sky130_fd_pr__nfet_01v8 l=1 w={nm} nf={nm} ad={0.29*nm} as={0.29*nm} pd={1.58*nm} ps={1.58*nm}
* output limiter: nm fingers of 1.26 um at L=1, the input limiter's finger, so that rm follows ri
XMLO rm nb vss vss sky130_fd_pr__nfet_01v8 l=1 w={1.26*nm} nf={nm} ad={0.365*nm} as={0.365*nm} pd={3.1*nm} ps={3.1*nm}
* iq diode: 2 fingers of 1 um at L=1 (2 um2: mismatch of the copy)
XMD iq iq ri vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
* input limiter: 2 x 1.26 um at L=1 on nb saturates at 1.1 to 1.4 x IQ_MAX over the corners
* (the nb line's current density, 20 uA/um at L=0.25, falls about four times at L=1)
XMLI ri nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.52 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
* shunt: opens once ri passes an NMOS threshold (the limiter saturated) and sinks the
* excess pin current; 4 um at L=0.15 holds ri near 0.6 V with 180 uA of excess. At
* full scale ri sits at 0.1-0.3 V, where it leaks under 0.1 % of iq. Its enable switch
* (4 um at Vgs = vdd, under 0.1 V at 180 uA) opens with en low, or the shunt, its gate
* pulled up through the diode by the floating pin, would sink the outside reference
XEX iq ri xe vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XEXE xe en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends kt_neggm
