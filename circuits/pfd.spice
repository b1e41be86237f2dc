.subckt pfd ref fb up dn phase_bad phase_early vdd vss

* PHASE-FREQUENCY DETECTOR
* Each side is a flip-flop with its data tied high, built from transistors rather than kit cells.
* The kit's 0.42 um devices carry 20 to 55 mV of threshold mismatch, too much for matched pulses, so
* every device on the set and clear paths here is 4 um wide or more.

* UP FLIP-FLOP
xup_precharge up_precharge ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ untimed, only outpulls the keeper
xup_precharge_block up_armed reset up_precharge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as the precharge device
xup_clear up_armed reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clear path, 7 mV threshold sigma
xup_release up_n up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ clear path, 6 mV sigma, lifts up_n in about 40 ps
xup_set up_n ref up_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ set path, clock next to the output for the fastest edge
xup_set_armed up_stack up_armed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as the clock device
xup_drive_p up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rises in about 60 ps into the pump's NAND and route, about 30 fF
xup_drive_n up up_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clear path, 7 mV sigma
xup_armed_sense_p up_armed_n up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, feeds only the keeper
xup_armed_sense_n up_armed_n up_armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_armed_keep_p up_armed up_armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, holds up_armed while ref is high
xup_armed_keep_n up_armed up_armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UP IDLE BLEED
* up_n has no keeper, so the operating point always finds the detector idle. A bleed pulls up_n high
* while ref is low, and a low up_n rises less than 0.2 V before the next rising edge of ref.
xup_bleed up_bleed vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 1 uA at fast_cold
xup_idle up_n ref up_bleed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, a switch only

* DN FLIP-FLOP
xdn_precharge dn_precharge fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as the up side throughout
xdn_precharge_block dn_armed reset dn_precharge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_clear dn_armed reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_release dn_n dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn_set dn_n fb dn_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_set_armed dn_stack dn_armed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_drive_p dn dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_drive_n dn dn_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_armed_sense_p dn_armed_n dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_armed_sense_n dn_armed_n dn_armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_armed_keep_p dn_armed dn_armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_armed_keep_n dn_armed dn_armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DN IDLE BLEED
xdn_bleed dn_bleed vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_idle dn_n fb dn_bleed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
* One gate clears both sides, so its delay adds equally to both pulses. Each input of the NAND
* drives one upper and one lower device, so the reset waits equally on either input.
xboth_p_up reset_n up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long channels set the overlap, 170 ps at fast_cold
xboth_p_dn reset_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_n_up_upper reset_n up both_upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_n_dn_lower both_upper dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_n_dn_upper reset_n dn both_lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_n_up_lower both_lower up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two gates on each side and the route, about 20 fF
xreset_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
cw_up_precharge up_precharge vss 0.2f
cw_up_armed up_armed vss 1f
cw_up_armed_n up_armed_n vss 0.3f
cw_up_n up_n vss 1f
cw_up_stack up_stack vss 0.2f
cw_up_bleed up_bleed vss 0.3f
cw_dn_precharge dn_precharge vss 0.2f
cw_dn_armed dn_armed vss 1f
cw_dn_armed_n dn_armed_n vss 0.3f
cw_dn_n dn_n vss 1f
cw_dn_stack dn_stack vss 0.2f
cw_dn_bleed dn_bleed vss 0.3f
cw_both_upper both_upper vss 0.2f
cw_both_lower both_lower vss 0.2f
cw_reset_n reset_n vss 1f
cw_reset reset vss 3f           $ runs to both flip-flops
cw_ref_late ref_late vss 1f
cw_fb_late fb_late vss 1f
cw_fb_seen fb_seen vss 1f
cw_ref_seen ref_seen vss 1.5f
cw_both_seen_n both_seen_n vss 0.5f
cw_ref_n ref_n vss 1f
cw_fb_n fb_n vss 0.2f
cw_ref_seen_q ref_seen_q vss 0.2f
.ends
