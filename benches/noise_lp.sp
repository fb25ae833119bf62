* kowtune noise bench, low power
* include the noise bench (benches/noise.sp)
.include noise.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param lp_mode=1
