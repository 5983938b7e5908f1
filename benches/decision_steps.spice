* ------------------------------------------------------------------------------
* decision_steps.spice  Time points through each StrongARM decision
* ------------------------------------------------------------------------------

* Runs stopped with "timestep too small" 1 to 3 ns after CMPCLK rose, at
* near-balanced StrongARM decisions, where the Newton solve diverged and no
* smaller step recovered. Each vertex of this source is a breakpoint, so the
* step stays at 0.25 ns or less for the 3 ns after each CMPCLK rise (the
* falling CLK edge at 25 ns, then every 25 ns). It drives its own resistor
* and nothing else. A comparator seed sweep stopped in 5 of 80 runs without
* it and in none of 80 with vertices every 0.1 ns. Vertices every 0.25 ns
* with trtol 7 take a third of the time points.
vdecision decision_steps 0 pwl(
+ 0 0  25n 0  25.25n 0.001  25.5n 0  25.75n 0.001  26.0n 0  26.25n 0.001
+ 26.5n 0  26.75n 0.001  27.0n 0  27.25n 0.001  27.5n 0  27.75n 0.001
+ 28.0n 0  50n 0
+ ) r=25n
rdecision decision_steps 0 1k
