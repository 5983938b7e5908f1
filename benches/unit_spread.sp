unit_spread: fine unit currents of the power array from a code ramp

* ------------------------------------------------------------------------------
* unit_spread.sp        Fine unit current, spread and step DNL
* ------------------------------------------------------------------------------

.param vout_level = 0.80

* ------------------------------------------------------------------------------
* Supply, output and control
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    VIN        1
csupply   VIN       0          100p

* VOUT held at its target, the unit current read in vsense
vout      out_src   0          {vout_level}
vsense    ARRAY_OUT out_src    0

vhold     HOLD      0          0
vcoarse   COARSE    0          0

* ------------------------------------------------------------------------------
* Fine bits
* ------------------------------------------------------------------------------

* One bit is set every 10 ns, FINE[0] first, so code k holds from 10k to
* 10k + 10 ns. Each unit is its own instance with its own mismatch draw.
vfine0   FINE_0   0 pwl(0 0 10n 0 10.2n {vdd})
vfine1   FINE_1   0 pwl(0 0 20n 0 20.2n {vdd})
vfine2   FINE_2   0 pwl(0 0 30n 0 30.2n {vdd})
vfine3   FINE_3   0 pwl(0 0 40n 0 40.2n {vdd})
vfine4   FINE_4   0 pwl(0 0 50n 0 50.2n {vdd})
vfine5   FINE_5   0 pwl(0 0 60n 0 60.2n {vdd})
vfine6   FINE_6   0 pwl(0 0 70n 0 70.2n {vdd})
vfine7   FINE_7   0 pwl(0 0 80n 0 80.2n {vdd})
vfine8   FINE_8   0 pwl(0 0 90n 0 90.2n {vdd})
vfine9   FINE_9   0 pwl(0 0 100n 0 100.2n {vdd})
vfine10  FINE_10  0 pwl(0 0 110n 0 110.2n {vdd})
vfine11  FINE_11  0 pwl(0 0 120n 0 120.2n {vdd})
vfine12  FINE_12  0 pwl(0 0 130n 0 130.2n {vdd})
vfine13  FINE_13  0 pwl(0 0 140n 0 140.2n {vdd})
vfine14  FINE_14  0 pwl(0 0 150n 0 150.2n {vdd})
vfine15  FINE_15  0 pwl(0 0 160n 0 160.2n {vdd})
vfine16  FINE_16  0 pwl(0 0 170n 0 170.2n {vdd})
vfine17  FINE_17  0 pwl(0 0 180n 0 180.2n {vdd})
vfine18  FINE_18  0 pwl(0 0 190n 0 190.2n {vdd})
vfine19  FINE_19  0 pwl(0 0 200n 0 200.2n {vdd})
vfine20  FINE_20  0 pwl(0 0 210n 0 210.2n {vdd})
vfine21  FINE_21  0 pwl(0 0 220n 0 220.2n {vdd})
vfine22  FINE_22  0 pwl(0 0 230n 0 230.2n {vdd})
vfine23  FINE_23  0 pwl(0 0 240n 0 240.2n {vdd})
vfine24  FINE_24  0 pwl(0 0 250n 0 250.2n {vdd})
vfine25  FINE_25  0 pwl(0 0 260n 0 260.2n {vdd})
vfine26  FINE_26  0 pwl(0 0 270n 0 270.2n {vdd})
vfine27  FINE_27  0 pwl(0 0 280n 0 280.2n {vdd})
vfine28  FINE_28  0 pwl(0 0 290n 0 290.2n {vdd})
vfine29  FINE_29  0 pwl(0 0 300n 0 300.2n {vdd})
vfine30  FINE_30  0 pwl(0 0 310n 0 310.2n {vdd})
vfine31  FINE_31  0 pwl(0 0 320n 0 320.2n {vdd})
vfine32  FINE_32  0 pwl(0 0 330n 0 330.2n {vdd})
vfine33  FINE_33  0 pwl(0 0 340n 0 340.2n {vdd})
vfine34  FINE_34  0 pwl(0 0 350n 0 350.2n {vdd})
vfine35  FINE_35  0 pwl(0 0 360n 0 360.2n {vdd})
vfine36  FINE_36  0 pwl(0 0 370n 0 370.2n {vdd})
vfine37  FINE_37  0 pwl(0 0 380n 0 380.2n {vdd})
vfine38  FINE_38  0 pwl(0 0 390n 0 390.2n {vdd})
vfine39  FINE_39  0 pwl(0 0 400n 0 400.2n {vdd})
vfine40  FINE_40  0 pwl(0 0 410n 0 410.2n {vdd})
vfine41  FINE_41  0 pwl(0 0 420n 0 420.2n {vdd})
vfine42  FINE_42  0 pwl(0 0 430n 0 430.2n {vdd})
vfine43  FINE_43  0 pwl(0 0 440n 0 440.2n {vdd})
vfine44  FINE_44  0 pwl(0 0 450n 0 450.2n {vdd})
vfine45  FINE_45  0 pwl(0 0 460n 0 460.2n {vdd})
vfine46  FINE_46  0 pwl(0 0 470n 0 470.2n {vdd})
vfine47  FINE_47  0 pwl(0 0 480n 0 480.2n {vdd})
vfine48  FINE_48  0 pwl(0 0 490n 0 490.2n {vdd})
vfine49  FINE_49  0 pwl(0 0 500n 0 500.2n {vdd})
vfine50  FINE_50  0 pwl(0 0 510n 0 510.2n {vdd})
vfine51  FINE_51  0 pwl(0 0 520n 0 520.2n {vdd})
vfine52  FINE_52  0 pwl(0 0 530n 0 530.2n {vdd})
vfine53  FINE_53  0 pwl(0 0 540n 0 540.2n {vdd})
vfine54  FINE_54  0 pwl(0 0 550n 0 550.2n {vdd})
vfine55  FINE_55  0 pwl(0 0 560n 0 560.2n {vdd})
vfine56  FINE_56  0 pwl(0 0 570n 0 570.2n {vdd})
vfine57  FINE_57  0 pwl(0 0 580n 0 580.2n {vdd})
vfine58  FINE_58  0 pwl(0 0 590n 0 590.2n {vdd})
vfine59  FINE_59  0 pwl(0 0 600n 0 600.2n {vdd})
vfine60  FINE_60  0 pwl(0 0 610n 0 610.2n {vdd})
vfine61  FINE_61  0 pwl(0 0 620n 0 620.2n {vdd})
vfine62  FINE_62  0 pwl(0 0 630n 0 630.2n {vdd})
vfine63  FINE_63  0 pwl(0 0 640n 0 640.2n {vdd})

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xarray    VIN 0 ARRAY_OUT HOLD
+ COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE COARSE
+ FINE_63 FINE_62 FINE_61 FINE_60 FINE_59 FINE_58 FINE_57 FINE_56
+ FINE_55 FINE_54 FINE_53 FINE_52 FINE_51 FINE_50 FINE_49 FINE_48
+ FINE_47 FINE_46 FINE_45 FINE_44 FINE_43 FINE_42 FINE_41 FINE_40
+ FINE_39 FINE_38 FINE_37 FINE_36 FINE_35 FINE_34 FINE_33 FINE_32
+ FINE_31 FINE_30 FINE_29 FINE_28 FINE_27 FINE_26 FINE_25 FINE_24
+ FINE_23 FINE_22 FINE_21 FINE_20 FINE_19 FINE_18 FINE_17 FINE_16
+ FINE_15 FINE_14 FINE_13 FINE_12 FINE_11 FINE_10 FINE_9 FINE_8
+ FINE_7 FINE_6 FINE_5 FINE_4 FINE_3 FINE_2 FINE_1 FINE_0
+ power_array

.save i(vsense)

.control
set num_threads=1
tran 0.1n 650n 0 1n

* ------------------------------------------------------------------------------
* Current at each code and the step of each unit
* ------------------------------------------------------------------------------

* The array sources current into VOUT, which flows out through vsense
let code_current = vector(65)
let code = 0
while code < 65
  let level = -1
  let t_from = code * 10e-9 + 6e-9
  let t_to = code * 10e-9 + 10e-9
  meas tran level avg i(vsense) from=$&t_from to=$&t_to > /dev/null
  let code_current[code] = level
  let code = code + 1
end

let unit = vector(64)
let missed = 0
let code = 0
while code < 64
  let unit[code] = code_current[code + 1] - code_current[code]
  if code_current[code] < 0
    let missed = missed + 1
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let unit_mean = mean(unit)
if missed = 0 & unit_mean > 0
  let fine_unit_mean_ua = unit_mean * 1e6
  let fine_unit_sigma_ua = stddev(unit) * 1e6
  let fine_unit_sigma_pct = 100 * stddev(unit) / unit_mean
  let fine_unit_min_ua = vecmin(unit) * 1e6
  let fine_unit_max_ua = vecmax(unit) * 1e6
  let fine_dnl_lsb = vecmax(abs(unit / unit_mean - 1))
  let fine_code0_ua = code_current[0] * 1e6
  echo "fine_unit_mean_ua = $&fine_unit_mean_ua"
  echo "fine_unit_sigma_ua = $&fine_unit_sigma_ua"
  echo "fine_unit_sigma_pct = $&fine_unit_sigma_pct"
  echo "fine_unit_min_ua = $&fine_unit_min_ua"
  echo "fine_unit_max_ua = $&fine_unit_max_ua"
  echo "fine_dnl_lsb = $&fine_dnl_lsb"
  echo "fine_code0_ua = $&fine_code0_ua"
end
.endc
.end
