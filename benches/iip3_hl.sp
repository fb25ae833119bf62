* kowtune iip3 bench, high linearity
* include the iip3 bench (benches/iip3.sp)
.include iip3.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param hl_mode=1
* start the two levels at -35 dBm: with 20 dB less gain and no neg-gm cell the
* products at -45 dBm and below (-87 dBc) are within the transient's accuracy (slope 2.2
* from -55 to -45 dBm, 3.5 from -45 to -35 dBm)
.param iip3_start=-35
