* BEHAVIOURAL PFD
.subckt pfd_model ref fb up dn phase_bad phase_early vdd vss
aclocks [ref fb] [dref dfb] clock_in
ahigh high tie_high
alow low tie_low
aup high dref low reset dup nup edge_ff
adn high dfb low reset ddn ndn edge_ff
areset [dup ddn] reset reset_delay
aout [dup ddn] [up dn] pulse_out
vbad phase_bad vss 0
vearly phase_early vss 0
.model clock_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
.model edge_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0)
.model reset_delay d_and(rise_delay=200e-12 fall_delay=30e-12)
.model pulse_out dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends

* BEHAVIOURAL PUMP
* up sinks and dn sources, because the oscillator gain is negative
.subckt pump_model up dn cp_en vc_hold cp vdd vss icp=400e-6
bpump vss cp i={icp}*(v(dn)-v(up))/1.8*(v(cp_en) > 0.9 ? 1 : 0)
.ends

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The phase is kept as a deviation from 2*pi*f0*t, so its node stays small.
.subckt osc_model p n fb vctrl vdd vss f0=4e9 gain=-160e6 v0=0.9 amp=0.6 ratio=32 delay=0 start=2.83
bphase vss phase i=6.283185307*{gain}*(v(vctrl)-{v0})
cphase phase vss 1
rphase phase vss 1e15
bp p vss v=0.9+{amp}*sin(6.283185307*{f0}*time+v(phase))
bn n vss v=0.9-{amp}*sin(6.283185307*{f0}*time+v(phase))
* start (rad of fb) keeps fb low at first, so its first rising edge comes near 3.6 ns
bfb fb vss v=0.9+0.9*tanh(20*sin((6.283185307*{f0}*(time-{delay})+v(phase))/{ratio}-{start}))
.ends

* IDEAL FILTER
.subckt filter_model cp vctrl vss
r1 cp c1 8k
c1 c1 vss 57.3p
c2 cp vss 0.25p
r3 cp vctrl 1k
.ends
