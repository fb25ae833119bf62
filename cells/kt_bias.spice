* kt_bias: bias generator
.subckt kt_bias vdd vss en iref nb1 nb2 nl ncas vg nbuf lp hl eng
* invert en (enb) for the mirror's supply switch, the pull-downs and the eng gate
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* -- reference: iref (10 uA) into a plain diode, 2 um at L=1. Not cascoded: a cascode
*    here would need nwc, which needs the PMOS mirror, which needs this branch, and the
*    generator would not start from the off state. 4 um2 a device: at 0.5 um x 0.25 um
*    one mismatch sample at ff_cold (-40 C, near weak inversion) copied half the current.
XM0 iref iref f0 vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- copy to the PMOS mirror: 10 uA out of the PMOS diode pg
XM1 pg iref f1 vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- enable footers (design review FC4): with en low the iref input floats, so an outside
*    reference left on draws nothing. One under the diode and a matched one under its copy:
*    2 um at Vgs = vdd is about 0.3 kohm (estimate), 3 mV at 10 uA, the same in both
XF0 f0 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XF1 f1 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* PMOS at L=0.15: its threshold is 0.7 V there against 1.0 V at L >= 0.35, which
* the 1.62 V supply cannot afford; unit 2 um a 10 uA. Each mirror device is two
* L=0.15 devices in series (A over B): a single one copied 35 uA at tt and 62 uA
* at ff_hot for 40 uA, through its drain-induced threshold shift. Their sources sit on vddb,
* behind the enable switch XPEN: L=0.15 devices leak about 40 nA/um at ff_hot.
XPEN vddb enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=40 nf=4 ad=7.25 as=7.25 pd=26.4 ps=26.4
XP0A xp0m pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XP0B pg pg xp0m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- wide-swing cascode gate: 10 uA into a long diode (L=2): puts the line diodes at
*    Vds about 0.25 V, where the tails sit
XPWCA xpwcm pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPWCB nwc pg xpwcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMWC nwc nwc vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* -- low-power switch: the supply of the scaled halves below; lp high opens it and those
*    halves carry nothing. 40 um at |Vgs| = vdd drops about 2.5 mV at their 50 uA in normal
*    mode (10 um, about 10 mV, cost 0.5 dB of gain and 0.9 mW at tt: design notes, failure 28)
XLP vddl lp vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=5.8 pd=22 ps=22
* -- nb1: 40 uA into a 2 um wide-swing diode, as two 20 uA copies (4 um a device, half of
*    the 8 um copy it was): C and D on vddl, off with lp, so the tail runs at half
XPB1A xpb1m pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB1B nb1 pg xpb1m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB1C xpb1n pg vddl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB1D nb1 pg xpb1n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMCB1 nb1 nwc y1 vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMB1 y1 nb1 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- nb2: the same, its own line so that the stages share no tail node
XPB2A xpb2m pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB2B nb2 pg xpb2m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB2C xpb2n pg vddl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPB2D nb2 pg xpb2n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMCB2 nb2 nwc y2 vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMB2 y2 nb2 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- nl: the limiters' line, 40 uA into a 2 um wide-swing diode: the nb lines' diode and
*    copy as they are in normal mode, on vddb in every mode (the limit holds with lp)
XPLA xplm pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XPLB nl pg xplm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMCL nl nwc y4 vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XML y4 nl vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- nbuf: 20 uA into a 1 um wide-swing diode, as two 10 uA copies (2 um a device), one on vddl
XPBBA xpbbm pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPBBB nbuf pg xpbbm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPBBC xpbbn pg vddl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPBBD nbuf pg xpbbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMCBB nbuf nwc y3 vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMBB y3 nbuf vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* -- vg and ncas: one stack, 160 uA nominal (103 uA at tt at the PMOS's working Vds).
*    It charges the four coupling caps (about 14 pC) the rest of the way after the
*    fast start below (design notes).
XPSA xpsm pg vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=4 ad=5.8 as=5.8 pd=22 ps=22
XPSB ncas pg xpsm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=4 ad=5.8 as=5.8 pd=22 ps=22
* 2.3 kohm: ncas = vg + 0.25 V
XRC ncas vg vss sky130_fd_pr__res_high_po w=1 l=6.5
* pair replica: 8 um at L=0.15, about the input pairs' density
XMR vg vg vr vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* 2.7 kohm: the tails' Vds, 0.3 V (tail Vdsat 0.18 V)
XRV vr vss vss sky130_fd_pr__res_high_po w=1 l=8
* -- vg fast start: while vg is below the detector's trip point (an NMOS threshold,
*    0.6-0.75 V) and en is high, a 6 um PMOS at full gate drive pulls vg up; above
*    it the booster is off and the stack alone sets vg. It stops below the settled vg
*    (1.13-1.16 V at tt, ss_hot and ff_hot, operating point), so it cannot overshoot;
*    once vg has settled the detector's weak PMOS (L=2) draws under 0.1 uA.
XFDP vx vg vddb vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XFDN vx vg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNAP1 gb vx vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNAP2 gb en vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNAN1 gb vx nn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNAN2 nn en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XBST vg gb vddb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
* ncas decoupling: 0.5 pF, charged in under 10 ns by the stack
XCD ncas vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* -- disable: pull every line to vss and turn the PMOS mirror off while en is low
XPU pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XD1 nwc enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XD2 nb1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XD3 nb2 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XD4 nbuf enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XD5 vg enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XD6 ncas enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XD7 nl enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* -- the neg-gm cells' enable: eng = NOR(enb, hl), en held low while hl is high (high
*    linearity: no Q enhancement). It drives the two cells' XMEN and XEXE gates, about
*    30 um of gate (40 fF); no static current. The PMOS pair at L=0.35, where the PMOS
*    threshold is 1.0 V: off (en low), 2 um at L=0.15 leaked about 0.1 uA at ff_hot
*    (power bench); 4 um at L=0.35 in series still charge the 40 fF in a few ns
XGP1 gm1 hl vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XGP2 eng enb gm1 vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XGN1 eng enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XGN2 eng hl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
.ends kt_bias
