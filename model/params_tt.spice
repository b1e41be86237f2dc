* MODEL PARAMETERS AT TYPICAL
* Plain numbers only, because the logic bench reads this file to know what the logic should choose.
* The osc, peak and div values come from one run of each bench at tt on the schematic
* (signoff sim signoff/pll.toml BENCH --corner tt), with the circuits of commit bdfd6eb.
.param supply=1.8

* TUNING CURVE
* Least-squares fit of f_centre - f_span * tanh((vctrl - v_centre) / v_width), with v_centre and
* v_width shared by all bands, to the osc bench at tt (schematic), read at 50 mV steps from 0.25
* to 1.55 V. The largest error is 2.8 MHz (band 14).
.param v_centre=0.93 v_width=0.4625
.param f_centre_0=4457.44e6 f_centre_1=4382.38e6 f_centre_2=4310.76e6 f_centre_3=4242.34e6
.param f_centre_4=4176.85e6 f_centre_5=4114.14e6 f_centre_6=4054.09e6 f_centre_7=3996.24e6
.param f_centre_8=3940.84e6 f_centre_9=3887.28e6 f_centre_10=3835.89e6 f_centre_11=3786.26e6
.param f_centre_12=3738.26e6 f_centre_13=3692.09e6 f_centre_14=3647.48e6 f_centre_15=3604.08e6
.param f_span_0=118.66e6 f_span_1=113.55e6 f_span_2=109.0e6 f_span_3=104.76e6
.param f_span_4=100.72e6 f_span_5=96.99e6 f_span_6=93.54e6 f_span_7=90.24e6
.param f_span_8=87.18e6 f_span_9=84.24e6 f_span_10=81.76e6 f_span_11=79.24e6
.param f_span_12=76.57e6 f_span_13=74.56e6 f_span_14=72.14e6 f_span_15=70.38e6

* TEST OFFSETS
* Zero in the product. Logic bench cases set them to move the curve or push the frequency.
.param v_shift=0 v_push=0 f_push=0

* SWING
* Fit of the swing curve to swing_mv_8 to swing_mv_31 of the peak bench at tt (schematic),
* largest error 11 mV. Codes 1 to 3 do not start the oscillator (tail-code sweep at tt in band 7).
* swing_time is the slowest envelope settling after the kick in the peak bench at tt (3 to 8 ns
* over codes 12 to 25). Note that swing_mv is read 13.5 ns after the kick, a little above the settled swing.
.param tail_start=4 swing_offset=1.8 swing_slope=0.116 swing_ceiling=1.642 swing_knee=2.9
.param swing_time=8e-9

* COMPARATOR
* Target of the peak bench at tt (target_mv, 0.6751 of the supply, differential amplitude).
* comparator_delay is an estimate of the comparator and latch, not a measured figure.
.param swing_target=1.2152 comparator_delay=200e-12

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
