.subckt div4 clk fb vdd vss

* The state is q1 and q2. To preset it for a uic start, set the master (a_634_159#) and the slave (a_891_413#)
* of each flip-flop to its Q, their complements a_466_413# and a_1059_315# to the opposite level, and q1, q1_n,
* q2, q2_n and fb to match.

* JOHNSON RING
xff1 clk q2_n vss vss vdd vdd q1 q1_n sky130_fd_sc_hd__dfxbp_1
xff2 clk q1 vss vss vdd vdd q2 q2_n sky130_fd_sc_hd__dfxbp_1

* OUTPUT DRIVER
xdrv q2_n vss vss vdd vdd fb sky130_fd_sc_hd__inv_4    $ about 100 ps edges into 30 fF

* WIRE LOADS
cw_q1 q1 vss 1f
cw_q1_n q1_n vss 0.2f
cw_q2 q2 vss 0.2f
cw_q2_n q2_n vss 1.5f
.ends
