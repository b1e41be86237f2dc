* MODEL PARAMETERS AT TYPICAL
* Plain numbers only, because the logic bench reads this file to know what the logic should choose.
* Written from the parameter file of one model bench run at tt with the extracted bank
* (signoff sim signoff/pll.toml model --corner tt), which fits them from the transistor blocks.
.param supply=1.8

* TUNING CURVE
* Least-squares fit of f_centre - f_span * tanh((vctrl - v_centre) / v_width), with v_centre and
* v_width shared by all bands, to five points from 0.45 to 1.35 V in bands 0, 8 and 15 and one point
* at VDD/2 in every other band, at tail code 16, the calibrated code. The abscissa is vctrl less the
* varactor gates' offset. The largest error is 1.6 MHz.
.param v_centre=0.895819 v_width=0.33554
.param f_centre_0=4344880000 f_centre_1=4282770000 f_centre_2=4220480000 f_centre_3=4162300000
.param f_centre_4=4104920000 f_centre_5=4050620000 f_centre_6=3997300000 f_centre_7=3947070000
.param f_centre_8=3898130000 f_centre_9=3851010000 f_centre_10=3804130000 f_centre_11=3760070000
.param f_centre_12=3716530000 f_centre_13=3674820000 f_centre_14=3633650000 f_centre_15=3594890000
.param f_span_0=75685100 f_span_1=73241500 f_span_2=70831600 f_span_3=68617800
.param f_span_4=66469300 f_span_5=64468500 f_span_6=62534500 f_span_7=60739500
.param f_span_8=59016900 f_span_9=57381800 f_span_10=55778700 f_span_11=54293100
.param f_span_12=52845400 f_span_13=51477300 f_span_14=50144800 f_span_15=48906900

* CODE DEPENDENCE
* Centre and span move linearly with the tail code from tail_reference, fitted at FALLBACK_TAIL 25
* on three points a band from 0.59 to 1.21 V with the same v_centre and v_width. The largest error
* there is 2.3 MHz.
.param tail_reference=16
.param f_centre_code_0=-8253140 f_centre_code_1=-7982700 f_centre_code_2=-7716780 f_centre_code_3=-7455390
.param f_centre_code_4=-7198520 f_centre_code_5=-6946180 f_centre_code_6=-6698370 f_centre_code_7=-6455090
.param f_centre_code_8=-6216330 f_centre_code_9=-5982100 f_centre_code_10=-5752390 f_centre_code_11=-5527220
.param f_centre_code_12=-5306560 f_centre_code_13=-5090440 f_centre_code_14=-4878840 f_centre_code_15=-4671770
.param f_span_code_0=-1428000 f_span_code_1=-1364290 f_span_code_2=-1303160 f_span_code_3=-1244620
.param f_span_code_4=-1188670 f_span_code_5=-1135300 f_span_code_6=-1084520 f_span_code_7=-1036330
.param f_span_code_8=-990721 f_span_code_9=-947699 f_span_code_10=-907264 f_span_code_11=-869416
.param f_span_code_12=-834153 f_span_code_13=-801477 f_span_code_14=-771388 f_span_code_15=-743885

* TEST OFFSETS
* Zero in the product. Logic bench cases set them to move the curve or push the frequency.
.param v_shift=0 v_push=0 f_push=0

* SWING
* Fit of the swing curve to the settled swing of a staircase in band 8 at VDD/2 (codes 6 to 31, 32 ns
* a code), largest error 7.0 mV. Codes below 6 are not swept and are taken as not starting.
* swing_time is the slowest envelope settling of the first cut and is not refitted.
.param tail_start=6 swing_offset=2.96749 swing_slope=0.163159 swing_ceiling=3.03544 swing_knee=0.699686
.param swing_time=8e-09

* COMPARATOR
* The staircase's detector decisions turn high at code 16, so swing_target lies halfway between the
* fitted swings of codes 15 and 16, and the model's calibration chooses the transistors' code.
* comparator_delay is an estimate of the comparator and latch, not a measured figure.
.param swing_target=0.912316 comparator_delay=2e-10

* DIVIDER
* Chain delay through the divider level, driven by the transistor oscillator in band 8 at code 16.
.param divider_delay=6.38689e-10

* DETECTOR AND PUMP
* Window and reset delay as the architecture sets them (about 150 ps, and 150 to 250 ps), not
* fitted. Pump current is the mean of the transistor pump's up and dn currents with cp at VDD/2.
* The sink's compliance limit and the 1 kohm hold source as the pump is designed. pump_high is
* the transistor pump's top rail at tt, where its clamp holds cp (pump bench, top_rail_v).
.param pfd_window=1.5e-10 pfd_reset_delay=2e-10
.param pump_current=0.00039585 pump_low=0.45 pump_high=1.4958 hold_resistance=1000

* VARACTOR LOAD ON VCTRL
* The gain bench's reading at the typical lock point in band 8 before the bank was drawn, not
* fitted by the model bench. On the extracted bank it reads 0.413 pF in band 6.
.param varactor_load=4.2e-13
