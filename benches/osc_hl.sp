* kowtune osc bench in high-linearity mode
* benches/osc.sp as it is, with the fixture's mode pin hl high (hl high: kt_atten's
* shunt across the input pins, the neg-gm cells off).
* ngspice keeps a parameter's last definition, so the lines below follow the include.
.include osc.sp
.param hl_mode=1
* runs A and B only: with the neg-gm cells off, run C (10 x IQ_MAX) has no tail to limit
.param osc_limit=0
