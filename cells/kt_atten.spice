* kt_atten: input attenuator
.subckt kt_atten vdd vss hl inp inn
* shunt: 96 um at L=0.15: its channel 7.9 ohm at tt, 11.2 at ss_hot, 5.2 at ff_cold
*    (900 MHz, Vgs = vdd); drawn (layout/kt_atten.tcl, extracted R+C) 12.0 ohm at tt and
*    15.3 at ss_hot, a 19.4 dB step at tt: the strips' contacts (licon and local
*    interconnect) add about 5.7 ohm at 64 um, which left 14.7 dB at ss_hot against the
*    15 dB row (design notes); 24 fingers of 4 um, drains and sources shared between
*    fingers; off it is about 63 fF across the pins (42 fF at 64 um: the chain's noise
*    figure rose 0.01 dB, design notes, failure 28)
XSH inp hlg inn vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=13.92 pd=61.8 ps=61.8
* gate driver: two inverters, so that the hl pin sees little gate; no static current. At
*    L=0.5 they leak almost nothing while the chip is off (at L=0.15 the pair leaked 0.15 uA
*    at ff_hot, a quarter of the off current: power bench); hl is a static mode pin, and the
*    second one still charges the shunt's 0.1 pF in about 10 ns
XI1P hlb hl vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI1N hlb hl vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI2P hlg hlb vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XI2N hlg hlb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
.ends kt_atten
