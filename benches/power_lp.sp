* kowtune power bench, low power
* include the power bench (benches/power.sp)
.include power.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param lp_mode=1
