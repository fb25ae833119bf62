* kt_neggm: negative-gm cell
.subckt kt_neggm vss en tp tn iq nl nm=12
* cross-coupled pair: W=8 at L=0.15, weak to moderate inversion at 40 to 90 uA a side
XMX1 tp tn sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMX2 tn tp sx vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* series enable switch: 10 um; at full scale about 0.5 kohm at ss_cold (70 mV at 138 uA,
* operating point, codes 0), 85 mV at tt: the cross-coupled pair's headroom absorbs it
XMEN sx en sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=2.17 as=2.17 pd=8.37 ps=8.37
* mirror: nm fingers of 1 um at L=1 (the diode's finger), about 20 uA a finger at full scale
XMM sa iq rm vss sky130_fd_pr__nfet_01v8 l=1 w={nm} nf={nm} ad={0.29*nm} as={0.29*nm} pd={1.58*nm} ps={1.58*nm}
* output limiter: the input limiter's stack at nm/2 fingers a device, the same fingers, so that
* rm follows ri (3 um over 2 um at L=0.25)
XMLO rm nl rmm vss sky130_fd_pr__nfet_01v8 l=0.25 w={1.5*nm} nf={nm/2} ad={0.435*nm} as={0.435*nm} pd={3.29*nm} ps={3.29*nm}
XMLOS rmm nl vss vss sky130_fd_pr__nfet_01v8 l=0.25 w={nm} nf={nm/2} ad={0.29*nm} as={0.29*nm} pd={2.29*nm} ps={2.29*nm}
* iq diode: 2 fingers of 1 um at L=1 (2 um2: mismatch of the copy)
XMD iq iq ri vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
* input limiter: a 3 um finger at L=0.25 on nl, which saturates, over a 2 um finger at L=0.25
* on nl (the nl line diode's finger, kt_bias XML) in triode, 55-90 mV across it: a
* degenerated L=0.25 limiter. Of two-device stacks of 1.26 to 5 um fingers at L=0.25 to 0.5
* (the kit's bin widths) tried on the chain's operating point, it gave among the least
* spread of the stage-1 tail limit from ss_hot to ff_cold, 1.13 (the first limiter 1.26),
* at a level that keeps ss_hot's need in reach. It passes 19.6 uA at ss_hot, 24.5 uA at
* ff_cold and 26.8 uA at ff_hot (above)
XMLI ri nl rim vss sky130_fd_pr__nfet_01v8 l=0.25 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLIS rim nl vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt: opens once ri passes an NMOS threshold (the limiter saturated) and sinks the
* excess pin current; 4 um at L=0.15 holds ri near 0.6 V with 180 uA of excess. At
* full scale ri sits at 0.13-0.2 V at tt, ff_cold and ff_hot, where the shunt takes under
* 0.1 % of iq; at ss_cold and ss_hot, where the limiter starts just below IQ_MAX, at 0.56
* and 0.52 V, and it takes 0.1 and 0.95 uA of the 20 (operating point, above). Its enable switch
* (4 um at Vgs = vdd, under 0.1 V at 180 uA) opens with en low, or the shunt, its gate
* pulled up through the diode by the floating pin, would sink the outside reference
XEX iq ri xe vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XEXE xe en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends kt_neggm
