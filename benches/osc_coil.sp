* kowtune coil-window bench (design review RV3): the osc bench's runs B and C
* (codes 0; iq1 = iq2 = IQ_MAX, then 10 x IQ_MAX from a 3.3 V reference
* supply) with all four coils at the top of the coil window the design states:
* a series loss of 9.0 ohm, Q 9.4 at 900 MHz (architecture, "Beyond the
* specification", "Coil window": Q 8 +- 15 % at least, 9.0 to 12.5 ohm). The
* least loss is the least damping: the neg-gm limit must lie below the onset
* there too. The whole deck is benches/osc.sp (its fixture, kicks, measuring
* and checks); only the two parameters below differ. ngspice keeps a
* parameter's last definition, so these follow the include.
* coil_peak_mv: the larger of the two runs' oscillation figures.
.include osc.sp
* the coils' series loss at the window's top (fixture default 10.6 ohm, Q 8)
.param coil_rs=9.0
* runs B and C only: codes 0 need no trim search
.param osc_tuned=0
