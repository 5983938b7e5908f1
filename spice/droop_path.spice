* ------------------------------------------------------------------------------
* droop_path.spice      Zone comparators, comp and hold drivers, comp groups
* ------------------------------------------------------------------------------

.subckt droop_path VIN VSS VOUT VH VL VL1 NBIAS ZEN HEN ZH ZL ZL1 HOLD

* ------------------------------------------------------------------------------
* Zone comparators
* ------------------------------------------------------------------------------

xzh       VIN VSS VOUT    VH      NBIAS ZH  zone_comparator
xzl       VIN VSS VL      VOUT    NBIAS ZL  zone_comparator
xzl1      VIN VSS VL1     VOUT    NBIAS ZL1 zone_comparator

* ------------------------------------------------------------------------------
* Sink bias
* ------------------------------------------------------------------------------

xsbias_n  SBIAS   NBIAS   VSS  VSS  sg13_lv_nmos w=0.5u l=8u  ng=1 m=1
xsbias_pd SBIAS   SBIAS   VIN  VIN  sg13_lv_pmos w=1u   l=0.5u ng=1 m=1
xsbias_pm VSINK   SBIAS   VIN  VIN  sg13_lv_pmos w=1u   l=0.5u ng=1 m=1
xsbias_nd VSINK   VSINK   VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* Gate capacitance holds VSINK while the switches turn on. The sink drains
* couple into it through Cgd, and the 2.5 uA diode alone restores it slowly.
xsdecap   VSS     VSINK   VSS  VSS  sg13_lv_nmos w=10u  l=10u  ng=1 m=1

* ------------------------------------------------------------------------------
* Comp driver 1, fires group 1 on ZL
* ------------------------------------------------------------------------------

xnd1pa    FIRE1_N ZL     VIN   VIN  sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xnd1pb    FIRE1_N ZEN    VIN   VIN  sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xnd1na    FIRE1_N ZL     STACK1 VSS sg13_lv_nmos w=3u   l=0.13u ng=2 m=1
xnd1nb    STACK1  ZEN    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2 m=1

xinv1ap   FIRE1   FIRE1_N VIN  VIN  sg13_lv_pmos w=6u   l=0.13u ng=3 m=1
xinv1an   FIRE1   FIRE1_N VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=3 m=1
xinv1bp   GATE1   FIRE1   VIN  VIN  sg13_lv_pmos w=14u  l=0.13u ng=7 m=1
xswitch1  GATE1   FIRE1   SINK1 VSS sg13_lv_nmos w=20u  l=0.13u ng=10 m=1
xsink1    SINK1   VSINK   VSS  VSS  sg13_lv_nmos w=60u  l=0.5u  ng=10 m=1
xmirror1  GATE1   GATE1   VIN  VIN  sg13_lv_pmos w=12u  l=0.13u ng=6 m=1

* ------------------------------------------------------------------------------
* Comp driver 2, fires group 2 on ZL1
* ------------------------------------------------------------------------------

xnd2pa    FIRE2_N ZL1    VIN   VIN  sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xnd2pb    FIRE2_N ZEN    VIN   VIN  sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xnd2na    FIRE2_N ZL1    STACK2 VSS sg13_lv_nmos w=3u   l=0.13u ng=2 m=1
xnd2nb    STACK2  ZEN    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2 m=1

xinv2ap   FIRE2   FIRE2_N VIN  VIN  sg13_lv_pmos w=8u   l=0.13u ng=4 m=1
xinv2an   FIRE2   FIRE2_N VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=4 m=1
xinv2bp   GATE2   FIRE2   VIN  VIN  sg13_lv_pmos w=18u  l=0.13u ng=9 m=1
xswitch2  GATE2   FIRE2   SINK2 VSS sg13_lv_nmos w=26u  l=0.13u ng=13 m=1
xsink2    SINK2   VSINK   VSS  VSS  sg13_lv_nmos w=84u  l=0.5u  ng=14 m=1
xmirror2  GATE2   GATE2   VIN  VIN  sg13_lv_pmos w=16u  l=0.13u ng=8 m=1

* ------------------------------------------------------------------------------
* Hold driver, holds the array off on ZH
* ------------------------------------------------------------------------------

* NAND and one inverter onto the wire to the array, whose own inverter
* drives the 80 unit drivers. Both are wider on the release edge, which
* carries the tighter budget.
xnd3pa    HOLD_N  ZH     VIN   VIN  sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
xnd3pb    HOLD_N  HEN    VIN   VIN  sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
xnd3na    HOLD_N  ZH     STACK3 VSS sg13_lv_nmos w=3u   l=0.13u ng=2 m=1
xnd3nb    STACK3  HEN    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2 m=1

xinv3p    HOLD    HOLD_N VIN   VIN  sg13_lv_pmos w=6u   l=0.13u ng=3 m=1
xinv3n    HOLD    HOLD_N VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=3 m=1

* ------------------------------------------------------------------------------
* Comp groups
* ------------------------------------------------------------------------------

* Each group mirrors the diode on its gate, so the switched sink sets its
* current at typical and fast. At slow 0.9 V the diode cannot carry the sink
* current and the gate falls near VSS, which sizes the widths for 1.5 and 2 mA.
* Groups and their diodes use the same 2 um fingers. The extraction gives one
* device a finger, so 1 um fingers doubled the devices of every regulator run.
xgroup1   VOUT    GATE1   VIN  VIN  sg13_lv_pmos w=88u  l=0.13u ng=44 m=1
xgroup2   VOUT    GATE2   VIN  VIN  sg13_lv_pmos w=116u l=0.13u ng=58 m=1

.ends droop_path
