* ==============================================================================
* edge_breakpoints.sp  Solver breakpoints after every clock edge
* ==============================================================================

* Breakpoints from 0 to 13 ns after every clock edge, so that the solver
* enters each phase edge with a short step. A 1 ns step that landed in an edge
* was rejected and never recovered, which stopped runs with timestep too small.
* Once the output switches were bootstrapped, a run stopped 9.5 ns after an
* edge, so the stretch from 8 to 9.5 ns has breakpoints every 0.5 ns. At fast
* a run stopped as the lead delay ended, 2.4 ns after an edge, so the stretch
* from 2 to 3 ns has breakpoints every 0.25 ns. At slow the gap delay ends
* 12.4 to 12.7 ns after an edge, where runs stopped once the logic had its
* header, so 12 to 13 ns has them too.
* The sources drive dummy resistors and touch no node of the IP.
.subckt edge_breakpoints params: first=10n half=83.3335n
vbreak1 break1 0 pulse(0 1 {first}     0.25n 0.25n 0.25n {half})
vbreak2 break2 0 pulse(0 1 {first+1n}  1n    1n    1n    {half})
vbreak3 break3 0 pulse(0 1 {first+6n}  1n    1n    1n    {half})
vbreak4 break4 0 pulse(0 1 {first+10n} 1n    1n    1n    {half})
vbreak5 break5 0 pulse(0 1 {first+8n}  0.5n  0.5n  0.5n  {half})
vbreak6 break6 0 pulse(0 1 {first+2.25n} 0.25n 0.25n 0.25n {half})
vbreak7 break7 0 pulse(0 1 {first+12.25n} 0.25n 0.25n 0.25n {half})
rbreak1 break1 0 1k
rbreak2 break2 0 1k
rbreak3 break3 0 1k
rbreak4 break4 0 1k
rbreak5 break5 0 1k
rbreak6 break6 0 1k
rbreak7 break7 0 1k
.ends edge_breakpoints
