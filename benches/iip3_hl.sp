* kowtune iip3 bench, high linearity
* include the iip3 bench (benches/iip3.sp)
.include iip3.sp
* set the mode pin after the include: ngspice keeps a parameter's last definition
.param hl_mode=1
* start the two levels at -35 dBm: with 20 dB less gain and no neg-gm cell the
* products at -45 dBm and below (-87 dBc) are within the transient's accuracy (slope 2.2
* from -55 to -45 dBm, 3.5 from -45 to -35 dBm)
.param iip3_start=-35
* take a level whose products stand 30 dB above the empty bins: with the core drawn, the
* 890 and 910 MHz bins at -30 dBm and above hold a component 36-38 dB under the products
* (tt: 4.0e-6 against 2.4e-4 V at -30 dBm, 2.4e-5 against 1.5e-3 V at -25 dBm, growing
* over the windows), not numerical residue; at 38 dB it moves a product by 1.3 % at most,
* the IIP3 by 0.06 dB, and both windows still agree within 0.1 dB (design notes)
.param iip3_floor_db=30
