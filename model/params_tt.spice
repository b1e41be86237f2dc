* MODEL PARAMETERS AT TYPICAL
* Plain numbers only, because the logic bench reads this file to know what the logic should choose.
* The osc, peak and div values come from one run of each bench at tt on the schematic
* (signoff sim signoff/pll.toml BENCH --corner tt), with the circuits of commit bdfd6eb.
.param supply=1.8

* TUNING CURVE
* Least-squares fit of f_centre - f_span * tanh((vctrl - v_centre) / v_width), with v_centre and
* v_width shared by all bands, to the osc bench at tt at tail code 15 (schematic), read at 50 mV
* steps from 0.25 to 1.55 V. The largest error is 2.5 MHz.
.param v_centre=0.925 v_width=0.385
.param f_centre_0=4573.63e6 f_centre_1=4495.95e6 f_centre_2=4421.79e6 f_centre_3=4350.86e6
.param f_centre_4=4283.01e6 f_centre_5=4217.97e6 f_centre_6=4155.68e6 f_centre_7=4095.83e6
.param f_centre_8=4038.16e6 f_centre_9=3982.82e6 f_centre_10=3929.44e6 f_centre_11=3877.75e6
.param f_centre_12=3828.01e6 f_centre_13=3780.09e6 f_centre_14=3733.62e6 f_centre_15=3688.62e6
.param f_span_0=123.34e6 f_span_1=117.9e6 f_span_2=112.87e6 f_span_3=108.27e6
.param f_span_4=103.89e6 f_span_5=99.73e6 f_span_6=95.74e6 f_span_7=92.19e6
.param f_span_8=89.01e6 f_span_9=85.65e6 f_span_10=82.66e6 f_span_11=79.89e6
.param f_span_12=77.25e6 f_span_13=74.52e6 f_span_14=72.15e6 f_span_15=70.36e6

* TEST OFFSETS
* Zero in the product. Logic bench cases set them to move the curve or push the frequency.
.param v_shift=0 v_push=0 f_push=0

* SWING
* Fit of the swing curve to the settled swing of the startup bench's sweep at tt in band 8
* (swing_mv_6 to swing_mv_31, schematic), largest error 6 mV. Codes below 6 are not swept and are taken as
* not starting. swing_time is the slowest envelope settling of the first cut and is not refitted.
.param tail_start=6 swing_offset=2.1 swing_slope=0.12 swing_ceiling=2.34 swing_knee=1.0
.param swing_time=8e-9

* COMPARATOR
* Detector threshold of the startup bench at tt (target_mv, schematic), as differential amplitude,
* where the sweep's detector margin changes sign (between codes 14 and 15). comparator_delay is an
* estimate of the comparator and latch, not a measured figure.
.param swing_target=0.9216 comparator_delay=200e-12

* DIVIDER
* Chain delay of the div bench at tt (delay_ns, schematic, driven by a 4.8 GHz sine).
.param divider_delay=0.6062e-9

* DETECTOR AND PUMP
* Window and reset delay as the architecture sets them (about 150 ps, and 150 to 250 ps), not
* fitted. Pump current, compliance window and the 1 kohm hold source as the pump is designed.
.param pfd_window=150e-12 pfd_reset_delay=200e-12
.param pump_current=400e-6 pump_low=0.45 pump_high=1.35 hold_resistance=1e3

* VARACTOR LOAD ON VCTRL
* Mid value of the 0.9 to 1.2 pF that the first cut's osc ramps showed on vctrl at the lock points.
.param varactor_load=1.05e-12
