* kowtune power bench, high linearity
* include the power bench (benches/power.sp)
.include power.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param hl_mode=1
