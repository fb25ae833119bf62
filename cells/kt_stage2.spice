* kt_stage2: second tuned stage
.include kt_neggm.spice
.subckt kt_stage2 vdd vss en inp inn tp tn nb nl ncas vg iq t0 t1 t2
* -- input coupling from tank 1: 3 pF against about 0.1 pF at the gate loses 0.3 dB and
*    puts about 0.1 pF on tank 1; 10 kohm gate bias adds 0.1 mS to tank 1's loss.
*    Drawn as 4 parallel MIM units of 19.22 um (the generator's largest is 30 um):
*    4 x 750 fF = 3.00 pF, as one 38.6 um square (3.00 pF, tt)
XCCP1 gp inp sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCP2 gp inp sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCP3 gp inp sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCP4 gp inp sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCN1 gn inn sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCN2 gn inn sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCN3 gn inn sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XCCN4 gn inn sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
*    10.12 kohm as two series segments of high-po at w=0.69 (one of the kit's drawn widths),
*    l=9.632 each (5.06 kohm with its heads): the value of one w=1, l=30 resistor (tt)
XRGP1 gp rgp vss sky130_fd_pr__res_high_po w=0.69 l=9.632
XRGP2 rgp vg vss sky130_fd_pr__res_high_po w=0.69 l=9.632
XRGN1 gn rgn vss sky130_fd_pr__res_high_po w=0.69 l=9.632
XRGN2 rgn vg vss sky130_fd_pr__res_high_po w=0.69 l=9.632
* -- input pair: 1.5 mA a side at about 19 uA/um gives gm about 17 mS
XM1 cp gp cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=12.3 as=12.3 pd=47.4 ps=47.4
XM2 cn gn cs vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=12.3 as=12.3 pd=47.4 ps=47.4
* -- cascodes: same size as the pair; isolate the tank from the gate (no negative input conductance)
XM3 tp ncl cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=12.3 as=12.3 pd=47.4 ps=47.4
XM4 tn ncl cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=12.3 as=12.3 pd=47.4 ps=47.4
* -- cascode gates on a local RC from the shared ncas line: 2 kohm (5.65 squares of high-po)
*    and 1 pF, 2 ns, no DC current. Without it tank 2's common mode reached tank 1's through
*    the stage-2 cascode gates, the shared ncas line (0.5 pF there, about 130 ohm at 2.5 GHz)
*    and the stage-1 cascodes, and the chain oscillated in common mode near 2.5 GHz at codes 0
*    (schematic: 181 mV at ff_cold, 370 mV at ss 1.62 V -40 C with res and cap low; design notes)
*    (2.21 kohm: high-po at w=0.69, l=3.587, the value of w=1, l=5.65, tt)
XRNCL ncas ncl vss sky130_fd_pr__res_high_po w=0.69 l=3.587
*    The 1 pF as two mirrored halves of 15.7 um (2 x 246 um2, the area of one 22.2 um
*    square), one under each tank line, so that tp and tn couple to ncl alike (design
*    review DS2: one plate under the tp line alone put 28 fF from tp to ncl, 4 fF from tn)
XCNCL1 ncl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCNCL2 ncl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* -- tail: 144 um at L=0.25 on nb: 3 mA (21 uA/um at its Vds of about 0.3 V; 2.9 mA at tt,
*    1.6 mA in low power, operating point)
XM5 cs nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=144 nf=16 ad=22 as=22 pd=81 ps=81
* -- fixed tank capacitance, differential: about 0.49 pF between tp and tn = 0.98 pF a side,
*    centred on the tank as the core draws it (stage 2's wiring about 0.2 pF a side, the lines
*    to the buffer with their balance plate and the buffer's gates): every corner keeps a
*    spare code at each end (at 16.55 um the ss corners sat at code 0; design notes)
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* -- tuning bank: bit k = 2^k unit MIMs (6.7 x 6.7 um, 94 fF) a side, joined by an NMOS switch.
*    Step 94 fF a side is 5.0 % of 1.88 pF, 2.5 % of f: the corners span about 4.8 codes, so
*    every corner keeps a spare code at each end (at 2.0 % they spanned 5.8 of the 7; design
*    notes). Switches 7.5, 15 and 30 um (bit 2: about 14 ohm at tt, shared by both sides,
*    against 470 ohm of reactance): the whole bank adds under 0.1 mS of tank loss (estimate).
*    Off, the switch terminals sit at vdd (reverse-biased
*    junctions, least off-capacitance); on, at vss; through 100 kohm, which adds
*    under 0.01 mS a bit to the tank.
XC0P tp a0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC0N tn b0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=2.175 as=2.175 pd=8.08 ps=8.08
XC1P1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1P2 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1N1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC1N2 tn b1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=2 ad=3.26 as=3.26 pd=12.1 ps=12.1
XC2P1 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P3 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2P4 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N1 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N3 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XC2N4 tn b2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XS2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=5.1 as=5.1 pd=18.9 ps=18.9
* terminal bias: 100 kohm (300 squares of high-po) to the inverted code. Each resistor is
* drawn as 6 series segments of w=0.35, l=16.695 (each with its own contact heads), as in
* kt_stage1: 105.6 kohm, as one l=105 resistor (105.6 kohm) within 0.01 %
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
* -- Q enhancement: 8 mirror fingers (4:1) against stage 1's 12: tank 2 needs about half
*    of tank 1's negative conductance at tt, and its onset is the lowest of the two
*    (about 125-130 uA at ff_cold, code 0): full scale 85-91 uA, limit 87-118 uA (the
*    L = 0.25 limiter stacks: design notes, failure 26)
XNG vss en tp tn iq nl kt_neggm nm=8
.ends kt_stage2
