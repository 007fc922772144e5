switch_tg_tb  --  on-resistance of the input and mid-rail transmission gates
* ------------------------------------------------------------------------------
* switch_tg_tb.sp  --  transmission gate on-resistance bench
* ------------------------------------------------------------------------------
.include ../cells/switch_tg.spice

* Supply and gate drive
Vsupply vdd 0 {vdd}
Ven     en  0 {vdd}
Venb    enb 0 0

* Input gate (8/24) and mid-rail gate (default 4/16)
Vin_in   a_in  0 0.9
Iin_in   b_in  0 10u
Xin      a_in  b_in  en enb vdd 0 switch_tg wn=8 wp=24

Vin_mid  a_mid 0 0.9
Iin_mid  b_mid 0 10u
Xmid     a_mid b_mid en enb vdd 0 switch_tg

.control
set num_threads=1

* The 10 uA test current gives a drop of a few mV at most, well inside the
* linear region, so Ron is the drop divided by the current.
dc Vin_in 0.425 1.375 0.0125
let ron_in = (v(a_in) - v(b_in)) / 10u
meas dc ron_in_045_ohm find ron_in at=0.45
meas dc ron_in_090_ohm find ron_in at=0.9
meas dc ron_in_135_ohm find ron_in at=1.35
meas dc ron_in_max_ohm max  ron_in  from=0.45 to=1.35

dc Vin_mid 0.425 1.375 0.0125
let ron_mid = (v(a_mid) - v(b_mid)) / 10u
meas dc ron_mid_045_ohm find ron_mid at=0.45
meas dc ron_mid_090_ohm find ron_mid at=0.9
meas dc ron_mid_135_ohm find ron_mid at=1.35
meas dc ron_mid_max_ohm max  ron_mid from=0.45 to=1.35
.endc

.end
