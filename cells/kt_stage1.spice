* kt_stage1: first tuned stage
.include kt_neggm.spice
.subckt kt_stage1 vdd vss en inp inn tp tn nb nl ncas vg iq t0 t1 t2
* -- input coupling: 4 pF against about 0.3 pF at the gate keeps 93 % of the signal at
*    the gate (2 pF kept 89 % and cost 0.4 dB of noise figure, design notes);
*    5 kohm gate bias adds under 0.1 dB of noise figure
*    Drawn as 4 parallel MIM units of 22.15 um a side (the generator's largest is 30 um):
*    4 x 998 fF = 3.99 pF, as one 44.5 um square (3.99 pF)
XCCP1 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCP2 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCP3 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCP4 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCN1 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCN2 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCN3 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCCN4 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
*    (5.26 kohm: high-po at w=0.69, l=10.035, one of the kit's drawn widths; the same
*    value as w=1, l=15 within 0.01 %)
XRGP gp vg vss sky130_fd_pr__res_high_po w=0.69 l=10.035
XRGN gn vg vss sky130_fd_pr__res_high_po w=0.69 l=10.035
* -- input pair: 2.7 mA a side at about 11 uA/um gives gm 38 mS at tt (33 mS at ss_hot),
*    Cgg 0.19 pF; the noise figure sets the width: 100 um at 2.4 mA was 87 ohm of input
*    noise a side, 200 um 62 ohm, and 260 um took 0.2 dB more off (design notes).
*    Fingers of 2 um: at L = 0.15 the kit's generator contacts each finger at one end
*    only, so a finger's gate is its poly (48.2 ohm/sq, a third of it seen from the end)
*    plus one 152 ohm poly contact: 366 ohm a finger, 2.8 ohm for 130 fingers, within the
*    5 ohm a side from the 50 ohm source side (5 um fingers gave 13 ohm: review RV1)
XM1 cp gp cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=130 ad=38.4 as=38.4 pd=172.5 ps=172.5
XM2 cn gn cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=130 ad=38.4 as=38.4 pd=172.5 ps=172.5
* -- cascodes: 100 um, narrower than the pair (260 um): 2.8 mA a side, Vdsat 0.1 V against a
*    Vds of 1.15-1.27 V (operating point, ss_cold and tt), with less drain capacitance on the
*    tank; they isolate the tank from the gate (no negative input conductance)
XM3 tp ncas cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.2 as=15.2 pd=58.6 ps=58.6
XM4 tn ncas cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.2 as=15.2 pd=58.6 ps=58.6
* -- tail: 260 um at L=0.25 on nb: 5 mA nominal, 5.4 mA at tt (operating point; 2.9 mA in low
*    power, with Vds 0.32 V against 0.28 V: the pair's Vgs falls with its current); 1 mA
*    above the plan's 4 mA bought about 0.4 dB of noise figure (design notes)
XM5 cs nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=260 nf=26 ad=39 as=39 pd=143 ps=143
* -- fixed tank capacitance, differential: about 0.57 pF between tp and tn = 1.15 pF a side,
*    centred on the tank as the core draws it (stage 1's wiring about 0.17 pF a side, stage 2's
*    input plates 0.18 pF, the lines to stage 2 and their balance plate about 0.11 pF: make
*    layout) so that every corner keeps a spare code at each end (at 18.4 um, before the core
*    was drawn, the ss corners sat at code 0 with tank 1 at 830 MHz; design notes)
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
* -- tuning bank: bit k = 2^k unit MIMs (7.5 x 7.5 um, 117 fF) a side, joined by an NMOS switch.
*    Step 117 fF a side is 5.0 % of 2.34 pF, 2.5 % of f: the corners span about 4.8 codes, so
*    every corner keeps a spare code at each end (at 2.0 % they spanned 5.8 of the 7; design
*    notes). Switches 7.5, 15 and 30 um (bit 2: about 14 ohm at tt, shared by both sides,
*    against 380 ohm of reactance): the whole bank adds under 0.1 mS of tank loss (estimate).
*    Off, the switch terminals sit at vdd (reverse-biased
*    junctions, least off-capacitance); on, at vss; through 100 kohm, which adds
*    under 0.01 mS a bit to the tank.
XC0P tp a0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC0N tn b0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XS0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=2.175 as=2.175 pd=8.08 ps=8.08
XC1P1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC1P2 tp a1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC1N1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC1N2 tn b1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XS1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=2 ad=3.26 as=3.26 pd=12.1 ps=12.1
XC2P1 tp a2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2P2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2P3 tp a2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2P4 tp a2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2N1 tn b2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2N2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2N3 tn b2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2N4 tn b2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XS2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=5.1 as=5.1 pd=18.9 ps=18.9
* terminal bias: 100 kohm (300 squares of high-po) to the inverted code. Each resistor is
* drawn as 6 series segments of w=0.35, l=16.695 (each with its own contact heads):
* 105.6 kohm, as one l=105 resistor (105.6 kohm) within 0.01 %
XRA0A a0 ra0_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA0B ra0_1 ra0_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA0C ra0_2 ra0_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA0D ra0_3 ra0_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA0E ra0_4 ra0_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA0F ra0_5 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0A b0 rb0_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0B rb0_1 rb0_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0C rb0_2 rb0_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0D rb0_3 rb0_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0E rb0_4 rb0_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB0F rb0_5 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1A a1 ra1_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1B ra1_1 ra1_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1C ra1_2 ra1_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1D ra1_3 ra1_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1E ra1_4 ra1_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA1F ra1_5 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1A b1 rb1_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1B rb1_1 rb1_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1C rb1_2 rb1_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1D rb1_3 rb1_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1E rb1_4 rb1_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB1F rb1_5 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2A a2 ra2_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2B ra2_1 ra2_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2C ra2_2 ra2_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2D ra2_3 ra2_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2E ra2_4 ra2_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRA2F ra2_5 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2A b2 rb2_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2B rb2_1 rb2_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2C rb2_2 rb2_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2D rb2_3 rb2_4 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2E rb2_4 rb2_5 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
XRB2F rb2_5 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=16.695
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
* antenna diodes on the code inputs (the kit's n+ diode in the substrate, reverse biased):
*    the t lines reach only gates, and their metal4 in the stage alone is 902 times the
*    inverters' gate area against the kit's 400; 1 um2 (area in um2, perimeter in um, as
*    Magic extracts it) raises the limit to 3000 (the kit's rule: 400 + 400 + 2200 a um2 of
*    diode), room for the core's lines to the ports, for 1.1 fF and 1 pA a line (tt, 0.9 V)
XDT0 vss t0 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDT1 vss t1 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDT2 vss t2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
* -- Q enhancement: 12 mirror fingers (6:1): full scale 127-136 uA over the corners,
*    limit 131-176 uA (the L = 0.25 limiter stacks: design notes, failure 26), below tank
*    1's onset (about 200 uA at ff_cold, code 0)
XNG vss en tp tn iq nl kt_neggm nm=12
.ends kt_stage1
