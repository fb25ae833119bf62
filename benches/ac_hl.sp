* kowtune ac bench in high-linearity mode
* benches/ac.sp as it is, with the fixture's mode pin hl high (hl high: kt_atten's shunt
* across the input pins, the neg-gm cells off).
* ngspice keeps a parameter's last definition, so the lines below follow the include.
.include ac.sp
.param hl_mode=1
