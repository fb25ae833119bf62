* kowtune coil-window bench
.include osc.sp
* the coils' series loss at the window's top (fixture default 10.6 ohm, Q 8)
.param coil_rs=9.0
* runs B and C only: codes 0 need no trim search
.param osc_tuned=0
