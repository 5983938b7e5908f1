* ------------------------------------------------------------------------------
* preset.spice          Warm-start pins and stored codes
* ------------------------------------------------------------------------------

* Every deck that includes the fixture sets preset (0 or 1), preset_code
* (0 to 1088) and preset_trim (signed, -15 to 15), so a deck that forgets
* them stops on an undefined parameter instead of starting cold by chance.

* ------------------------------------------------------------------------------
* Stored codes
* ------------------------------------------------------------------------------

* Balance codes of the fixture's 0.1, 0.4 and 3 mA loads (0.14 to 0.15, 0.49
* to 0.50 and 3.16 to 3.17 mA at VOUT 0.80 V) over the unit current with
* VOUT held at 0.80 V: 4.39 uA at slow, 22.5 uA at typical and 29.8 uA at
* fast. They are keyed by the corner's supply, so another corner at the same
* supply needs its own preset_code.
.param code_3m  = {vdd < 1.05 ? 721 : vdd < 1.26 ? 141 : 106}
.param code_04m = {vdd < 1.05 ? 111 : vdd < 1.26 ? 22  : 17}
.param code_01m = {vdd < 1.05 ? 32  : vdd < 1.26 ? 6   : 5}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* Static levels, so every pin is set before EN rises, driven through the
* same 50 Ohm as EN
.func code_bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

vpreset   preset_src  0  {vdd*preset}
rpreset   preset_src  PRESET          50

vpcode10  pcode10_src 0  {vdd*code_bit(preset_code, 1024)}
vpcode9   pcode9_src  0  {vdd*code_bit(preset_code, 512)}
vpcode8   pcode8_src  0  {vdd*code_bit(preset_code, 256)}
vpcode7   pcode7_src  0  {vdd*code_bit(preset_code, 128)}
vpcode6   pcode6_src  0  {vdd*code_bit(preset_code, 64)}
vpcode5   pcode5_src  0  {vdd*code_bit(preset_code, 32)}
vpcode4   pcode4_src  0  {vdd*code_bit(preset_code, 16)}
vpcode3   pcode3_src  0  {vdd*code_bit(preset_code, 8)}
vpcode2   pcode2_src  0  {vdd*code_bit(preset_code, 4)}
vpcode1   pcode1_src  0  {vdd*code_bit(preset_code, 2)}
vpcode0   pcode0_src  0  {vdd*code_bit(preset_code, 1)}
rpcode10  pcode10_src PRESET_CODE_10  50
rpcode9   pcode9_src  PRESET_CODE_9   50
rpcode8   pcode8_src  PRESET_CODE_8   50
rpcode7   pcode7_src  PRESET_CODE_7   50
rpcode6   pcode6_src  PRESET_CODE_6   50
rpcode5   pcode5_src  PRESET_CODE_5   50
rpcode4   pcode4_src  PRESET_CODE_4   50
rpcode3   pcode3_src  PRESET_CODE_3   50
rpcode2   pcode2_src  PRESET_CODE_2   50
rpcode1   pcode1_src  PRESET_CODE_1   50
rpcode0   pcode0_src  PRESET_CODE_0   50

* Sign and magnitude, as the trim register holds it
vptrim4   ptrim4_src  0  {preset_trim < 0 ? vdd : 0}
vptrim3   ptrim3_src  0  {vdd*code_bit(abs(preset_trim), 8)}
vptrim2   ptrim2_src  0  {vdd*code_bit(abs(preset_trim), 4)}
vptrim1   ptrim1_src  0  {vdd*code_bit(abs(preset_trim), 2)}
vptrim0   ptrim0_src  0  {vdd*code_bit(abs(preset_trim), 1)}
rptrim4   ptrim4_src  PRESET_TRIM_4   50
rptrim3   ptrim3_src  PRESET_TRIM_3   50
rptrim2   ptrim2_src  PRESET_TRIM_2   50
rptrim1   ptrim1_src  PRESET_TRIM_1   50
rptrim0   ptrim0_src  PRESET_TRIM_0   50
