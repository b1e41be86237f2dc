* BEHAVIOURAL LOOP
* The deck sets the parameters, includes the blocks and the filter, defines the d_cosim model
* pll_ctrl_cosim and drives ref and rst_n.

* INTO THE LOGIC
aref_in [ref] [ref_d] logic_in
arst_in [rst_n] [rst_d] logic_in
afb_in [fb] [fb_d] logic_in
* A single threshold keeps the digital side free of unknown states between levels.
.model logic_in adc_bridge(in_low={0.5 * supply} in_high={0.5 * supply} rise_delay=1e-12 fall_delay=1e-12)

* CONTROL LOGIC
acontrol [ref_d rst_d fb_d pd_out phase_bad phase_early]
+ [band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 cp_en_d vc_hold_d pd_clk locked lost_lock cal_failed
+  reg_ready reg_write push_d rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] pll_ctrl_cosim

* CODE LINES
acodes [band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 cp_en_d vc_hold_d push_d]
+ [b3 b2 b1 b0 t4 t3 t2 t1 t0 cp_en vc_hold push] code_out
.model code_out dac_bridge(out_low=0 out_high={supply} out_undef=0 t_rise=100e-12 t_fall=100e-12)

* OSCILLATOR AND DIVIDER
noscillator vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 push fb swing phase frequency oscillator
.model oscillator oscillator_model
+ f_centre_0={f_centre_0} f_centre_1={f_centre_1} f_centre_2={f_centre_2} f_centre_3={f_centre_3}
+ f_centre_4={f_centre_4} f_centre_5={f_centre_5} f_centre_6={f_centre_6} f_centre_7={f_centre_7}
+ f_centre_8={f_centre_8} f_centre_9={f_centre_9} f_centre_10={f_centre_10} f_centre_11={f_centre_11}
+ f_centre_12={f_centre_12} f_centre_13={f_centre_13} f_centre_14={f_centre_14} f_centre_15={f_centre_15}
+ f_span_0={f_span_0} f_span_1={f_span_1} f_span_2={f_span_2} f_span_3={f_span_3}
+ f_span_4={f_span_4} f_span_5={f_span_5} f_span_6={f_span_6} f_span_7={f_span_7}
+ f_span_8={f_span_8} f_span_9={f_span_9} f_span_10={f_span_10} f_span_11={f_span_11}
+ f_span_12={f_span_12} f_span_13={f_span_13} f_span_14={f_span_14} f_span_15={f_span_15}
+ tail_reference={tail_reference}
+ f_centre_code_0={f_centre_code_0} f_centre_code_1={f_centre_code_1} f_centre_code_2={f_centre_code_2} f_centre_code_3={f_centre_code_3}
+ f_centre_code_4={f_centre_code_4} f_centre_code_5={f_centre_code_5} f_centre_code_6={f_centre_code_6} f_centre_code_7={f_centre_code_7}
+ f_centre_code_8={f_centre_code_8} f_centre_code_9={f_centre_code_9} f_centre_code_10={f_centre_code_10} f_centre_code_11={f_centre_code_11}
+ f_centre_code_12={f_centre_code_12} f_centre_code_13={f_centre_code_13} f_centre_code_14={f_centre_code_14} f_centre_code_15={f_centre_code_15}
+ f_span_code_0={f_span_code_0} f_span_code_1={f_span_code_1} f_span_code_2={f_span_code_2} f_span_code_3={f_span_code_3}
+ f_span_code_4={f_span_code_4} f_span_code_5={f_span_code_5} f_span_code_6={f_span_code_6} f_span_code_7={f_span_code_7}
+ f_span_code_8={f_span_code_8} f_span_code_9={f_span_code_9} f_span_code_10={f_span_code_10} f_span_code_11={f_span_code_11}
+ f_span_code_12={f_span_code_12} f_span_code_13={f_span_code_13} f_span_code_14={f_span_code_14} f_span_code_15={f_span_code_15}
+ v_centre={v_centre} v_width={v_width} v_shift={v_shift} f_push={f_push} v_push={v_push}
+ tail_start={tail_start} swing_offset={swing_offset} swing_slope={swing_slope} swing_ceiling={swing_ceiling} swing_knee={swing_knee}
+ swing_time={swing_time} divider_delay={divider_delay} supply={supply}

* DETECTOR, PUMP AND FILTER
xpfd ref_d fb_d up dn phase_bad phase_early pfd_behaviour window={pfd_window} reset_delay={pfd_reset_delay}
xpump up dn cp_en vc_hold cp vdd 0 pump_behaviour icp={pump_current} low={pump_low} high={pump_high} hold_resistance={hold_resistance}
xfilter cp vctrl 0 filter
cvaractor vctrl 0 {varactor_load}

* PEAK COMPARATOR
vtarget target 0 {swing_target}
xcomparator swing target pd_clk pd_out comparator_behaviour delay={comparator_delay}
