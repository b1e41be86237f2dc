.subckt pfd ref fb up dn phase_bad phase_early vdd vss

* PHASE-FREQUENCY DETECTOR
xup_flop ref vdd reset_n vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1   $ drives only the reset gate and its output buffer
xdn_flop fb vdd reset_n vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* RESET
xboth up_q dn_q vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xreset_delay both_n vss vss vdd vdd reset_n sky130_fd_sc_hd__clkdlybuf4s25_1   $ about 200 ps at tt, keeps the overlap above the pump switching time

* OUTPUT DRIVERS
xup_drive up_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2   $ keeps the pump load off the reset loop, 120 ps rise into 20 fF
xdn_drive dn_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* LOCK WINDOW
xref_delay ref vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s25_1   $ about 200 ps, less the setup time of the sampling flop gives the window
xfb_delay fb vss vss vdd vdd fb_late sky130_fd_sc_hd__clkdlybuf4s25_1
xref_trim ref_late vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   $ about 3.6 fF, moves the window off the 100 ps test point at fast_cold
xfb_trim fb_late vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xfb_sample ref_late fb vss vss vdd vdd fb_seen sky130_fd_sc_hd__dfxtp_1   $ same flop on both sides, so their setup times cancel in the skew
xref_sample fb_late ref vss vss vdd vdd ref_seen sky130_fd_sc_hd__dfxtp_1
xbad fb_seen ref_seen vss vss vdd vdd both_seen_n sky130_fd_sc_hd__nand2_1

* OUTPUT REGISTERS
* Clocked on the falling edge of ref, half a period after both samples of a cycle have settled.
* phase_early is asserted only when fb leads by more than the window, and is low inside it.
xref_invert ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
xfb_dummy fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1   $ matches the load on ref, so neither input leads the other
xbad_reg ref_n both_seen_n vss vss vdd vdd phase_bad sky130_fd_sc_hd__dfxtp_1   $ one synchroniser flop and 200 um of route
xearly_reg ref_n ref_seen vss vss vdd vdd ref_seen_q phase_early sky130_fd_sc_hd__dfxbp_1

* WIRE LOADS
cw_up_q up_q vss 2f
cw_dn_q dn_q vss 2f
cw_both_n both_n vss 0.5f
cw_reset_n reset_n vss 3f       $ runs to both flops
cw_ref_late ref_late vss 1f
cw_fb_late fb_late vss 1f
cw_fb_seen fb_seen vss 1f
cw_ref_seen ref_seen vss 1.5f
cw_both_seen_n both_seen_n vss 0.5f
cw_ref_n ref_n vss 1f
cw_fb_n fb_n vss 0.2f
cw_ref_seen_q ref_seen_q vss 0.2f
.ends
