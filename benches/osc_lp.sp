* kowtune osc bench, low power
* include the osc bench (benches/osc.sp)
.include osc.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param lp_mode=1
