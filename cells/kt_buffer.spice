* kt_buffer: output followers
.subckt kt_buffer vdd vss en inp inn outp outn nbuf
* enable inverter for the PMOS switch gate; minimum size, no static current
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* drain switch: L=0.35, where the PMOS threshold is 1.0 V: off, it leaks about a
* thousandth of an L=0.15 device (40 um at L=0.15 leaked 1.7 uA at ff_hot); on, 80 um
* at |Vgs| = vdd is about 100 ohm, 90 mV at 0.9 mA
XSW dd enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=80 nf=8 ad=13 as=13 pd=48 ps=48
* drain decoupling: 2 pF holds the shared drain node at AC ground. Without it the
* node hung on the switch's 100 ohm, and with mismatch at ff_cold the followers,
* their capacitive load and tank 2's common mode oscillated near 2.5 GHz
* (0.6 V at the output; design notes)
XCDD dd vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* followers: 20 um at 0.42 mA give gm 4.6 mS at tt (operating point; 0.25 mA and 3.2 mS in
* low power) against the load's 0.85 mS at 900 MHz: about -2 dB; input capacitance on
* tank 2 about 20 fF
XF1 dd inp outp vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.62 as=3.62 pd=13.9 ps=13.9
XF2 dd inn outn vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.62 as=3.62 pd=13.9 ps=13.9
* sinks: 12 um at L=0.25 from nbuf; at Vds 0.65-0.87 V (the diode's is 0.25 V) they
* run at about 32 uA/um: 0.38 mA each at tt (operating point; 0.20 mA in low power, where
* kt_bias halves nbuf), plus about 44 uA into each load
XK1 outp nbuf vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=12 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
XK2 outn nbuf vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=12 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
.ends kt_buffer
