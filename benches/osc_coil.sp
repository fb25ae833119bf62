* kowtune coil-window bench
* include the osc bench (benches/osc.sp)
.include osc.sp
* set the coils' series loss to the window's top (fixture default 10.6 ohm, Q 8)
.param coil_rs=9.0
* run B and C only: codes 0 need no trim search
.param osc_tuned=0
