* kowtune osc bench, high linearity
* include the osc bench (benches/osc.sp)
.include osc.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param hl_mode=1
* run A and B only: with the neg-gm cells off, run C (10 x IQ_MAX) has no tail to limit
.param osc_limit=0
