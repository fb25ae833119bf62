* kowtune wake bench, low power
* include the wake bench (benches/wake.sp)
.include wake.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param lp_mode=1
