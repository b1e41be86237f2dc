* MODEL PARAMETERS AT TYPICAL
* Plain numbers only, because the logic bench reads this file to know what the logic should choose.
* Written from the parameter file of one model bench run at tt on the schematic
* (signoff sim signoff/pll.toml model --corner tt), which fits them from the transistor blocks.
.param supply=1.8

* TUNING CURVE
* Least-squares fit of f_centre - f_span * tanh((vctrl - v_centre) / v_width), with v_centre and
* v_width shared by all bands, to five points a band from 0.45 to 1.35 V at tail code 15, the
* calibrated code. The abscissa is vctrl less the varactor gates' offset. The largest error is 2.0 MHz.
.param v_centre=0.912921 v_width=0.387291
.param f_centre_0=4569730000 f_centre_1=4492180000 f_centre_2=4418220000 f_centre_3=4347470000
.param f_centre_4=4279780000 f_centre_5=4214920000 f_centre_6=4152690000 f_centre_7=4092930000
.param f_centre_8=4035440000 f_centre_9=3980140000 f_centre_10=3926850000 f_centre_11=3875440000
.param f_centre_12=3825830000 f_centre_13=3777890000 f_centre_14=3731510000 f_centre_15=3686610000
.param f_span_0=124780000 f_span_1=119471000 f_span_2=114486000 f_span_3=109847000
.param f_span_4=105501000 f_span_5=101444000 f_span_6=97604100 f_span_7=94035700
.param f_span_8=90673200 f_span_9=87525100 f_span_10=84536900 f_span_11=81738600
.param f_span_12=79079000 f_span_13=76583000 f_span_14=74213000 f_span_15=71978700

* CODE DEPENDENCE
* Centre and span move linearly with the tail code from tail_reference, fitted at FALLBACK_TAIL 25
* on three points a band from 0.59 to 1.21 V with the same v_centre and v_width. The largest error
* there is 1.0 MHz.
.param tail_reference=15
.param f_centre_code_0=-9647760 f_centre_code_1=-9261020 f_centre_code_2=-8902550 f_centre_code_3=-8548680
.param f_centre_code_4=-8210770 f_centre_code_5=-7889980 f_centre_code_6=-7579470 f_centre_code_7=-7277300
.param f_centre_code_8=-6985720 f_centre_code_9=-6706060 f_centre_code_10=-6434640 f_centre_code_11=-6167250
.param f_centre_code_12=-5908790 f_centre_code_13=-5655120 f_centre_code_14=-5404650 f_centre_code_15=-5158940
.param f_span_code_0=-2277090 f_span_code_1=-2142060 f_span_code_2=-2024640 f_span_code_3=-1908630
.param f_span_code_4=-1806750 f_span_code_5=-1704540 f_span_code_6=-1616460 f_span_code_7=-1532060
.param f_span_code_8=-1450970 f_span_code_9=-1377820 f_span_code_10=-1310780 f_span_code_11=-1243440
.param f_span_code_12=-1184700 f_span_code_13=-1127930 f_span_code_14=-1075410 f_span_code_15=-1027450

* TEST OFFSETS
* Zero in the product. Logic bench cases set them to move the curve or push the frequency.
.param v_shift=0 v_push=0 f_push=0

* SWING
* Fit of the swing curve to the settled swing of a staircase in band 8 at VDD/2 (codes 6 to 31, 32 ns
* a code), largest error 5.5 mV. Codes below 6 are not swept and are taken as not starting.
* swing_time is the slowest envelope settling of the first cut and is not refitted.
.param tail_start=6 swing_offset=2.88498 swing_slope=0.202502 swing_ceiling=3.4273 swing_knee=0.611223
.param swing_time=8e-09

* COMPARATOR
* The staircase's detector decisions turn high at code 15, so swing_target lies halfway between the
* fitted swings of codes 14 and 15, and the model's calibration chooses the transistors' code.
* comparator_delay is an estimate of the comparator and latch, not a measured figure.
.param swing_target=0.903325 comparator_delay=2e-10

* DIVIDER
* Chain delay through the divider level, driven by the transistor oscillator in band 9 at code 15.
.param divider_delay=6.25624e-10

* DETECTOR AND PUMP
* Window and reset delay as the architecture sets them (about 150 ps, and 150 to 250 ps), not
* fitted. Pump current is the mean of the transistor pump's up and dn currents with cp at VDD/2.
* The sink's compliance limit and the 1 kohm hold source as the pump is designed. pump_high is
* the transistor pump's top rail at tt, where its clamp holds cp (pump bench, top_rail_v).
.param pfd_window=1.5e-10 pfd_reset_delay=2e-10
.param pump_current=0.00039585 pump_low=0.45 pump_high=1.4975 hold_resistance=1000

* VARACTOR LOAD ON VCTRL
* Mid value of the 0.9 to 1.2 pF that the first cut's osc ramps showed on vctrl at the lock points.
.param varactor_load=1.05e-12
