* BEHAVIOURAL PFD WITH LOCK WINDOW
.subckt pfd_behaviour ref fb up dn phase_bad phase_early window=150p reset_delay=200p
atie_high high tie_high
atie_low low tie_low

* TRI-STATE DETECTOR
aup high ref low reset up_q up_n edge_flop
adn high fb low reset dn_q dn_n edge_flop
areset [up_q dn_q] reset reset_gate
aout [up_q dn_q] [up dn] pulse_out

* LOCK WINDOW
aref_delay ref ref_late window_delay
afb_delay fb fb_late window_delay
afb_sample fb ref_late low low fb_seen fb_seen_n sample_flop
aref_sample ref fb_late low low ref_seen ref_seen_n sample_flop
aboth [fb_seen ref_seen] both_seen_n both_gate

* OUTPUT REGISTERS
* Clocked on the falling edge of ref, as on transistors, so phase_early is low inside the window.
aref_invert ref ref_n invert
abad_register both_seen_n ref_n low low phase_bad bad_n output_flop
aearly_register ref_seen ref_n low low seen_q phase_early output_flop

.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
.model edge_flop d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0)
.model reset_gate d_and(rise_delay={reset_delay} fall_delay=30e-12)
.model pulse_out dac_bridge(out_low=0 out_high={supply} out_undef=0 t_rise=30e-12 t_fall=30e-12)
.model window_delay d_buffer(rise_delay={window} fall_delay={window})
.model sample_flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 ic=0)
.model both_gate d_nand(rise_delay=30e-12 fall_delay=30e-12)
.model invert d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model output_flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 ic=1)
.ends
