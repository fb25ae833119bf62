* kowtune iip3 bench in high-linearity mode
* benches/iip3.sp as it is, with the fixture's mode pin hl high (hl high: kt_atten's
* shunt across the input pins, the neg-gm cells off).
* ngspice keeps a parameter's last definition, so the lines below follow the include.
.include iip3.sp
.param hl_mode=1
* the two levels start at -35 dBm: with 20 dB less gain and no neg-gm cell the
* products at -45 dBm and below (-87 dBc) are within the transient's accuracy (slope 2.2
* from -55 to -45 dBm, 3.5 from -45 to -35 dBm)
.param iip3_start=-35
