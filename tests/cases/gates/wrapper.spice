* wrapper.spice: controller view with a bus, a clock and two outputs
.subckt toy VDD VSS CLK EN DATA_1 DATA_0
+ OUT_1 OUT_0 DONE
.ends toy
