* MODEL PARAMETERS AT TYPICAL
* Plain numbers only, because the logic bench reads this file to know what the logic should choose.
* Written from the parameter file of one model bench run at tt on the schematic
* (signoff sim signoff/pll.toml model --corner tt), which fits them from the transistor blocks.
.param supply=1.8

* TUNING CURVE
* Least-squares fit of f_centre - f_span * tanh((vctrl - v_centre) / v_width), with v_centre and
* v_width shared by all bands, to five points from 0.45 to 1.35 V in bands 0, 8 and 15 and one point
* at VDD/2 in every other band, at tail code 15, the calibrated code. The abscissa is vctrl less the
* varactor gates' offset. The largest error is 1.9 MHz.
.param v_centre=0.896108 v_width=0.337049
.param f_centre_0=4521960000 f_centre_1=4449820000 f_centre_2=4379350000 f_centre_3=4311770000
.param f_centre_4=4247150000 f_centre_5=4184960000 f_centre_6=4125300000 f_centre_7=4067820000
.param f_centre_8=4012370000 f_centre_9=3959190000 f_centre_10=3907780000 f_centre_11=3858030000
.param f_centre_12=3809990000 f_centre_13=3763480000 f_centre_14=3718480000 f_centre_15=3675310000
.param f_span_0=87425200 f_span_1=84219300 f_span_2=81149700 f_span_3=78263800
.param f_span_4=75556700 f_span_5=73000200 f_span_6=70592600 f_span_7=68315000
.param f_span_8=66156000 f_span_9=64121100 f_span_10=62187100 f_span_11=60346600
.param f_span_12=58598500 f_span_13=56933400 f_span_14=55347500 f_span_15=53849600

* CODE DEPENDENCE
* Centre and span move linearly with the tail code from tail_reference, fitted at FALLBACK_TAIL 25
* on three points a band from 0.59 to 1.21 V with the same v_centre and v_width. The largest error
* there is 2.7 MHz.
.param tail_reference=15
.param f_centre_code_0=-9391040 f_centre_code_1=-9057500 f_centre_code_2=-8731320 f_centre_code_3=-8412500
.param f_centre_code_4=-8101050 f_centre_code_5=-7796960 f_centre_code_6=-7500230 f_centre_code_7=-7210860
.param f_centre_code_8=-6928860 f_centre_code_9=-6654220 f_centre_code_10=-6386940 f_centre_code_11=-6127030
.param f_centre_code_12=-5874480 f_centre_code_13=-5629290 f_centre_code_14=-5391470 f_centre_code_15=-5161010
.param f_span_code_0=-1700320 f_span_code_1=-1622240 f_span_code_2=-1547410 f_span_code_3=-1475810
.param f_span_code_4=-1407450 f_span_code_5=-1342320 f_span_code_6=-1280430 f_span_code_7=-1221770
.param f_span_code_8=-1166350 f_span_code_9=-1114170 f_span_code_10=-1065220 f_span_code_11=-1019500
.param f_span_code_12=-977028 f_span_code_13=-937787 f_span_code_14=-901783 f_span_code_15=-869014

* TEST OFFSETS
* Zero in the product. Logic bench cases set them to move the curve or push the frequency.
.param v_shift=0 v_push=0 f_push=0

* SWING
* Fit of the swing curve to the settled swing of a staircase in band 8 at VDD/2 (codes 6 to 31, 32 ns
* a code), largest error 6.3 mV. Codes below 6 are not swept and are taken as not starting.
* swing_time is the slowest envelope settling of the first cut and is not refitted.
.param tail_start=6 swing_offset=2.91724 swing_slope=0.198469 swing_ceiling=3.36792 swing_knee=0.621603
.param swing_time=8e-09

* COMPARATOR
* The staircase's detector decisions turn high at code 15, so swing_target lies halfway between the
* fitted swings of codes 14 and 15, and the model's calibration chooses the transistors' code.
* comparator_delay is an estimate of the comparator and latch, not a measured figure.
.param swing_target=0.90174 comparator_delay=2e-10

* DIVIDER
* Chain delay through the divider level, driven by the transistor oscillator in band 8 at code 15.
.param divider_delay=6.25635e-10

* DETECTOR AND PUMP
* Window and reset delay as the architecture sets them (about 150 ps, and 150 to 250 ps), not
* fitted. Pump current is the mean of the transistor pump's up and dn currents with cp at VDD/2.
* The sink's compliance limit and the 1 kohm hold source as the pump is designed. pump_high is
* the transistor pump's top rail at tt, where its clamp holds cp (pump bench, top_rail_v).
.param pfd_window=1.5e-10 pfd_reset_delay=2e-10
.param pump_current=0.00039585 pump_low=0.45 pump_high=1.4958 hold_resistance=1000

* VARACTOR LOAD ON VCTRL
* The gain bench's reading at the typical lock point (band 8), not fitted by the model bench.
.param varactor_load=4.2e-13
