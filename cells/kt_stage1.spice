* kt_stage1: first tuned stage. Differential common-source cascode with
* input AC coupling and gate bias, an NMOS tail, a 3-bit binary MIM tuning
* bank with switch drivers and biased switch terminals, and one kt_neggm.
* Tank 1 (coils outside the cell): 2.34 pF a side in all, pole 850 MHz at
* code 3, typical corner.
* Ports: vdd vss en inp inn tp tn nb ncas vg iq t0 t1 t2
.include kt_neggm.spice
.subckt kt_stage1 vdd vss en inp inn tp tn nb ncas vg iq t0 t1 t2
* -- input coupling: 4 pF against about 0.3 pF at the gate keeps 93 % of the signal at
*    the gate (2 pF kept 89 % and cost 0.4 dB of noise figure, design notes);
*    5 kohm gate bias adds under 0.1 dB of noise figure
XCCP gp inp sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCCN gn inn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XRGP gp vg vss sky130_fd_pr__res_high_po w=1 l=15
XRGN gn vg vss sky130_fd_pr__res_high_po w=1 l=15
* -- input pair: 2.7 mA a side at about 11 uA/um gives gm 38 mS at tt (33 mS at ss_hot),
*    Cgg 0.19 pF; the noise figure sets the width: 100 um at 2.4 mA was 87 ohm of input
*    noise a side, 200 um 62 ohm, and 260 um took 0.2 dB more off (design notes)
XM1 cp gp cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=52 ad=38.4 as=38.4 pd=147 ps=147
XM2 cn gn cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=52 ad=38.4 as=38.4 pd=147 ps=147
* -- cascodes: 100 um, narrower than the pair (260 um): 2.8 mA a side, Vdsat 0.1 V against a
*    Vds of 1.15-1.27 V (operating point, ss_cold and tt), with less drain capacitance on the
*    tank; they isolate the tank from the gate (no negative input conductance)
XM3 tp ncas cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.2 as=15.2 pd=58.6 ps=58.6
XM4 tn ncas cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.2 as=15.2 pd=58.6 ps=58.6
* -- tail: 260 um at L=0.25 on nb: 5 mA nominal, 5.6 mA at tt (operating point); 1 mA
*    above the plan's 4 mA bought about 0.4 dB of noise figure (design notes)
XM5 cs nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=260 nf=26 ad=39 as=39 pd=143 ps=143
* -- fixed tank capacitance, differential: 0.82 pF between tp and tn = 1.65 pF a side
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w=20.15 l=20.15
* -- tuning bank: bit k = 2^k unit MIMs (6.7 x 6.7 um, 94 fF) a side, joined by an NMOS switch.
*    Step 94 fF a side is 4.0 % of 2.34 pF, 2.0 % of f. Switch Ron is under 1/40 of the
*    bit's reactance (bit 2: 25 um, about 20 ohm, against 500 ohm), so the bank costs
*    under 0.05 mS of tank loss. Off, the switch terminals sit at vdd (reverse-biased
*    junctions, least off-capacitance); on, at vss; through 100 kohm, which adds
*    under 0.01 mS a bit to the tank.
XC0P tp a0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC0N tn b0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XC1P1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1P2 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1N1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1N2 tn b1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
XC2P1 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P3 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P4 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N1 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N3 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N4 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=16.7 ps=16.7
* terminal bias: 100 kohm (300 squares of high-po) to the inverted code
XRA0 a0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRB0 b0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRA1 a1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRB1 b1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRA2 a2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRB2 b2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=105
* switch drivers: t -> tb (terminal bias) -> g (switch gate); minimum inverters, no static current
XI0P tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI0N tb0 t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XG0P g0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XG0N g0 tb0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI1P tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI1N tb1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XG1P g1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XG1N g1 tb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI2P tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI2N tb2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XG2P g2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XG2N g2 tb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* -- Q enhancement: 12 mirror fingers (6:1): full scale 128-138 uA over the corners,
*    limit 145-182 uA, below tank 1's onset (about 200 uA at ff_cold, code 0)
XNG vss en tp tn iq nb kt_neggm nm=12
* -- estimated wire loads until stage 1 is drawn (removed with the layout's extraction):
*    tank nodes 30 fF a side (about 150 um of wide metal to the coil pads), gate nodes 10 fF
CWTP tp vss 30f
CWTN tn vss 30f
CWGP gp vss 10f
CWGN gn vss 10f
.ends kt_stage1
