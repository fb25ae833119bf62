* kowtune noise bench in low-power mode
* benches/noise.sp as it is, with the fixture's mode pin lp high (lp high: kt_bias
* halves the tails and the buffer's sinks).
* ngspice keeps a parameter's last definition, so the lines below follow the include.
.include noise.sp
.param lp_mode=1
