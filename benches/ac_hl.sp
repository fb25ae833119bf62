* kowtune ac bench, high linearity
* include the ac bench (benches/ac.sp)
.include ac.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param hl_mode=1
