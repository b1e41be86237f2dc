* BEHAVIOURAL CLOCKED COMPARATOR
* pd_out takes its decision on the rising edge of pd_clk and holds it between pulses, as the latch does.
.subckt comparator_behaviour swing target pd_clk pd_out delay=200p
adecide [%vd(swing target)] [above] decide
alatch above pd_clk low low pd_out pd_out_n latch
atie_low low tie_low
.model decide adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model latch d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} ic=0)
.model tie_low d_pulldown(load=1e-15)
.ends
