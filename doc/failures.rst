Design failures
===============

Each failure met while designing is kept here with its cause and fix, block by block.
Figures are from schematic runs.

Output buffer
-------------

- The input pair tied straight to the tank left the tail in triode (0.055 V across it) and gave 1.16 mA instead of 2.5 mA.
  The cause is a threshold near 0.7 V at L = 0.15 µm against the tank's 0.9 V common mode.
  The inputs are now AC-coupled through cap_mim_m3_1 and biased from the feed through 18 kΩ of res_high_po.
- A mirror with 2 µm diode fingers and 5 µm tail fingers gave 2.17 mA, because the model bins by finger width.
  Both now use 2 µm fingers, 136 of them in the tail.
- At slow_hot the tail's saturation voltage (0.23 V at L = 0.5 µm) met the 0.24 V dip of its drain at the crossings.
  L is now 0.35 µm and the bias resistor 18 kΩ.
- A ``.param tail`` in the testbench collided with the subcircuit ``tail``.
  The parameters are now ``band_code`` and ``tail_code``.
- The duty cycle read 49.84 % in the first cycles while the coupling capacitors lost the charge left by start-up (3.4 ns time constant).
  The measurement starts at 12 ns, and the post script refuses a swing that still moves by more than 5 % between the two halves of its window.

Measurements
------------

- Interpolation gave whole-number crossing times when every input was an integer, because Tcl divides integers as integers.
  Every division in interpolation and slope goes through ``double()``.
- ``wave::tone`` read 3.08 mV for a 3 mV tone on coarse uneven samples, because the DC level leaked through the trapezoid rule.
  The window mean is removed first, which gives 3.0001 mV.
- At ff, 1.71 V and 125 °C with high passives (startup bench at the corner crossings) the oscillator did not start at code 6 (7.65 mV), and the knee fit still drew its current-limited line through that code, which read the knee 3.2 codes low (offset +2.619).
  The fit leaves out codes under the 20 mV rest limit and fails with fewer than two running codes on a line. The same run now reads +0.45.
- Kicks five cycles apart, in place of six, ended the kicked run at 101 cycles, so the cycle of the bias points began fewer than five cycles after the last kick and the bench refused it.
  The run now lasts seven cycles from the start of the last kick's interval, whatever the spacing.
- Kicks four cycles apart left fewer than six phase samples between most kicks, and only 10 of 20 kicks were read.
  Five cycles apart is kept, which reads L(1 MHz) and L(10 MHz) within 0.01 dB of six cycles apart at code 16.
- At fast_cold the pushing fit on single cycles left an rms residual of 166 kHz against a step of 3.07 MHz at code 25 and failed, because the dividers on the tank make successive cycles alternate.
  The fit now reads the frequency over runs of four cycles, which leaves 38 kHz and moves the typical pushing by 0.2 % at code 16.
- The sine check passed the budget's pushing to ``model/oscillator_noise.py`` as ``--pushing -5.45e10``, which the argument parser took for an option.
  It is now passed as ``--pushing=-5.45e10``.
- Tuning runs of 12 ns, read against the settled gate bias, gave the curve of a 40 ns run within 0.15 MHz at tt and 0.33 MHz at fast_cold, but 1.0 MHz above it at slow_hot (0.5 MHz for the 24 ns runs before), against the 0.3 MHz kept until then (gain bench's band and code, working tree of 2026-12-23).
  The growing swing kicks the tail's gate line by about 5 mV at the start of a run that begins from the operating point, and the gate-line filter returns it only over its own time constant.
  The 12 ns runs are kept, because the error lowers the fitted gain and bandwidth, the pessimistic side, and the 1.0 MHz is stated beside ``fit::tuning``.

TSPC divider and divide-by-4
----------------------------

- ``fb`` showed a 0.44 V glitch when the run started from preset states.
  A kit buffer on ``fb`` has an internal node that starts at 0 V and turned its output PMOS on briefly.
  ``fb`` is now driven from ``q2_n`` through ``sky130_fd_sc_hd__inv_4``, so every node that holds state has a name that a preset can reach, and the edges are sharper too (104 ps instead of 190 ps at slow_hot).
- A preset state was lost when the clock started high.
  Each flip-flop's master had been preset to its D input, which is right only while the clock is low.
  Master and slave are now both preset to Q, which is right at either clock level.

CML dividers and converter
--------------------------

- The first CML stage took its clock pair straight from the tank at 0.86 V.
  At slow_hot the NMOS threshold is 0.70 to 0.76 V, so the tail mirror sat in triode and the latches never left balance, even at tt.
  Both CML stages now take their clock through MIM coupling capacitors, with the gates biased from ``ib`` through 21 kΩ.
- With 750 Ω loads and W = 3 µm latch pairs the loop gain gm·R fell below 1 at slow_hot, so the latch was not bistable and failed at 1 GHz.
  The pairs are 6 µm wide and the loads 1 kΩ.
- With 1.3 kΩ loads and W = 4 µm data pairs the clock pair had only 0.13 to 0.15 V across it and did not divide.
  Wider data pairs (lower VGS) and 1 kΩ loads fixed it.
- The second stage with W = 3 µm clock pairs and 35 fF coupling steered its tail only in part, so the latches leaked while holding and it failed at 1.7 GHz at slow_hot.
  The clock pairs are 6 µm wide and the coupling 76 fF.
- At ff, 1.71 V and 125 °C with the resistors low, and at ss, 1.71 V and 125 °C with them low, the second stage's output stayed balanced and ``fb`` had no edge (div bench at the corner crossings outside CI, ``doc/crossings.rst``).
  Its hold pairs were 3 µm wide, the width of the data pairs, and with low-corner loads and hot devices the latch's loop gain sat near one.
  The hold pairs are now 6 µm wide, and the row ``div_ratio_fast_hot`` keeps the first of the two cases in CI (divide by 32, delay 0.569 ns).
  The chain's delay grew by 13 to 18 ps at the three corners and its current did not change.
- The converter's duty cycle was 53 to 55 % from the slow rise of its mirror load.
  The first inverter's PMOS went from 2 to 3 µm, which gives 49.7 to 52.3 %.
- The first ``fb`` periods were 3.5 ps short while the bias nodes (21 kΩ with 200 fF) settled.
  The div bench waits 12 ns before its window opens.

PFD
---

- The lock window was only 80 to 100 ps at tt with ``sky130_fd_sc_hd__clkdlybuf4s15_1``, because the sampling flop's setup time (about 60 ps) comes off the delay, so a 100 ps error read bad.
  ``clkdlybuf4s25_1`` gave 150 ps at tt but only 115 ps at fast_cold.
  A 3.6 fF MIM trim on the delay cell now gives 141, 178 and 230 ps at fast_cold, tt and slow_hot. A 5 fF trim pushed slow_hot to 245 ps, too close to the 300 ps case.
- The bench's waveform files were overwritten case after case, because ngspice expands ``name_$var.txt`` to ``name_``.
  The file names are written ``name_{$var}.txt``.
- A shorter lock-window sweep of ±200 ps failed at slow_hot, because the window there is 235 ps, the mean of its two edges, so the lead side never crossed its edge.
  The sweep runs ±300 ps at 10 ps a cycle, split into two halves from 100 to 300 ps each side.

Charge pump and filter
----------------------

- Switches on the drains gave 119 ps of static phase error.
  With |Vtp| near 1 V the PMOS steering switch worked as a cascode, both switches of a pair were off during each edge, and the shared node dumped charge into cp.
  The switches now sit at the sources of the current sources and are driven rail to rail.
- The pump current fell to 290 µA, because the leg switch's drop degenerated the sink units.
  The bias diode has a switch of the same drop in its source.
- A +55 ps offset came from the PMOS units' channel charge (four times the NMOS's) draining into cp after each pulse.
  The PMOS units are now 0.25 µm long with the same gate area as the NMOS units.
- Each edge kicked the bias lines (+44 mV on vbp, −11 mV on vbn), which slowed the current's rise.
  Each bias line carries 1.8 pF.
- The sink conducted about 20 ps longer than the source, because the NMOS switch turns on near 0.5 V and the PMOS switch near VDD − 1 V.
  The inverter that drives the sink is ratioed to take that back.
- Unequal loads on up and dn gave 15 ps of skew. Both now drive identical NAND gates with ``cp_en``.
- The bench's bisection ran once only, because vectors made after an analysis vanish at the next one.
  Every vector is made before the first analysis.
- At reltol 1e-3 the zero-charge point moved by about 5 ps. The pump bench runs at reltol 1e-4.
- ``vc_hold`` held cp 39 mV short of VDD/2 after 1.2 µs through a 2 kΩ divider.
  The divider now has a 1 kΩ source resistance and a larger transmission gate.
- At ff, 1.89 V, −40 °C with high resistors and capacitors (a crossing outside CI) the sink current at cp = 0.45 V was 0.9494 of that at 0.9 V (limit 0.95), lost to the output resistance of the 0.5 µm sink units.
  Lengthening the sink, dummy, replica and bias units alone to 6 µm by 0.75 µm raised the ratio to 0.964 to 0.968, but the source's channel charge no longer matched, and the static phase error reached 53.2 ps at ss, 1.71 V, −40 °C with the spur at −49 to −54 dBc.
  The source and sink units are now lengthened together, 10 µm by 0.375 µm and 5 µm by 0.75 µm with equal gate areas, and the width keeps vbn, which also biases the clamp, within 2 mV.
  The ratio is 0.966 to 0.969 at the corners and crossings, and the worst static error of ten samples is 15.5 ps at slow_hot and 35.8 ps at ss, 1.71 V, −40 °C.
- At ss, 1.71 V, −40 °C one mismatch sample's search for zero net charge cycled between two runs 0.29 ps apart that straddled the zero, because the charge's numerical noise there was larger than the stop tolerance, and the sample gave no figure.
  The search now also stops on such a pair and takes the zero between them.
- The pump bench kept 0.845 pF for the varactors' load on vctrl, the smallest that the gain bench measured on the schematic bank, after the drawn bank brought the measured load down to 0.386 to 0.437 pF (clean-clone CI run on 571d6ca), so the spur row read too small a ripple.
  The bench now uses 0.386 pF, and the spur at slow_hot went from −66.26 to −62.17 dBc (``signoff sim pump --corner slow_hot`` on the working tree of 2026-12-23).

Loop bring-up
-------------

- The first closed loops slipped a cycle before they locked, although ref led fb by 1 ns.
  A tri-state PFD keeps whichever order of edges it saw first, and its flip-flops came out of the operating point with ``dn`` set, so the detector read fb as leading by 7 ns.
  The lock bench now holds the PFD's reset at the operating point, and places the first ref edge the phase error ahead of the first fb edge, which a short first run finds.
- The behavioural oscillator's B sources stalled the time step near 300 ns at reltol 1e-3.
  Runs with the behavioural oscillator use reltol 1e-4.
- The time step stalled at about 320 ns where a ref edge placed at an odd time (many decimals) met another breakpoint.
  The lock bench rounds the ref delay to 1 ps.
- The first fb edge can come after 8 ns when the divider starts with fb high, so a first run of 8 ns found no edge.
  The first run lasts 20 ns.
- Under signoff the lock run stopped at once with an unknown subcircuit, because signoff's netlist holds only the kit cells that the blocks use, not the bench's own buffers.
  The bench copies its two buffers from the PDK's standard-cell netlist into the run folder.
- The whole transistor run took 6 GB, because ngspice kept every node at 300,000 time points.
  The bench saves only the six vectors that it measures.

Peak detector and comparator
----------------------------

- A StrongARM with NMOS inputs never resolved, because the followers' outputs near 0.55 V left its input pair almost off, and ``pd_out`` kept its power-up state.
  The comparator has PMOS inputs, outputs that reset low, and a NOR latch that holds on both-low.
- A DC-coupled detector saw the top peak clamped near VDD and the tank common mode moving with code and corner, so its threshold moved by ±0.23 V over corners.
  Each tank side is now coupled through 100 fF with 22 kΩ to a bias tap.
- A divider of about 100 kΩ held the bias tap 20 mV high for more than 20 ns after start-up, so the detector read 3 % high.
  The divider is a 16 kΩ string of wide units.
- Running the reference follower at twice the current density cancelled the drift of the rectification loss with small followers, but over-corrected (−1.0 % and +1.2 %) once they were upsized.
  The followers run at equal currents (+0.9 % and −0.1 %).
- One tank side's peak exceeds half the differential swing by 0.5 % at slow_hot and 2 to 3.5 % at fast_cold, so a divider set with a sine would be 2 to 3 % off.
  The divider was set on the oscillator.
- The first sizes gave about 2.3 % sigma of threshold. Longer inputs and larger followers bring it to about 1 %.
- A comparator tail of W = 1 µm and L = 0.5 µm never resolved within the pulse at fast_cold. The tail is W = 4 µm, L = 0.15 µm.
- At fast_cold, codes 27 to 31 passed the threshold before the bench's clearing pulse, which now comes before the kick.

PFD, second cut
---------------

The first PFD, made of kit flip-flops, missed the static phase error under mismatch at slow_hot (52.75 ps in one of ten samples), because the up and dn pulse widths differed by −61 to +28 ps.
Its minimum-size devices have 20 to 55 mV of threshold mismatch and about ten stages between input and output.
The second cut has its own flip-flops with a two-stage set path and a three-stage clear path of 4 to 8 µm devices, one NAND and one inverter that clear both sides, and symmetric output inverters.
The worst of ten samples is now 10.25 ps.

- With keepers on both flip-flop nodes, the operating point parked dn high and up at 0.79 V, because a static PFD has several resting states with both clocks low.
  A weak bleed (a 0.42/20 µm PMOS behind a switch gated by the clock) now pulls the nodes high while the clock is low, so idle is the only resting state.
- A bleed of 0.42/4 µm made up droop at fast_cold and put 14 fF on ref. The bleed is 20 µm long behind a minimum switch.
- Two inverters of L = 0.35 µm in the reset path cost about 130 ps each and gave 454 ps of overlap. The reset is one NAND and one inverter.
- With the NAND at L = 0.3 µm the overlap fell to 156.5 ps at fast_cold, too close to 150 ps. The NAND is at L = 0.4 µm (170.7 ps).

Oscillator
----------

- A PMOS pair of W = 32 µm let the core carry only 1.4 mA at code 18, with the tail node at 0.04 V, because pfet_01v8 needs about 1 V of VSG.
  The PMOS pair is 100 µm wide and the NMOS pair 40 µm.
- The middle of the varactors' C(V) curve sat near vctrl = 1.25 V, because pfet_01v8 with its n-well at VDD has |Vt| near 0.85 V.
  The varactors are 0.15 µm long and their gates are biased at 66 mV instead of 0.3 V.
- Band 0 came out at 7.7 GHz, because the core, coil, loads and wires add only 0.21 pF.
  A fixed MIM pair of 0.48 pF in the bank puts band 0 at 4.45 GHz.
- vctrl carries about 100 mV of ripple at twice the tank frequency from the varactor channels, so its crossings were useless.
  The osc bench reads vctrl as a mean over whole oscillator cycles.
- The bench's curves were misplaced by up to 0.1 V, because the varactor gates settle through their bias resistors in 40 to 90 ns, far slower than the ramp.
  The bias resistors are at the 20 kΩ minimum, and each reading is placed at vctrl less the gates' offset, checked against runs with vctrl held for 300 to 400 ns.
- The swing was 10 % high for about 30 ns after start-up while a 3 pF mirror gate line at L = 0.5 µm recovered. The tail units are 0.25 µm long.
- Band 15 at slow_hot started slowly after a 60 fC kick on one side. The bench kicks 0.4 pC differentially and waits 10 ns.
- vctrl did not reach 1.8 V at slow_hot through R3 and the varactor load. The ramp runs to 2.0 V and holds.
- A 16 µm bank switch gave the unit a Q of 24 and 20 % more tank loss at code 15. The switch is 24 µm wide (Q of 35).

Oscillator core and calibration
-------------------------------

The figures below are from schematic runs of the startup, tail and osc benches.

- At ss, 1.71 V and −40 °C the first core never started, and the peak bench read 0.1 to 0.2 mV of swing at every code.
  The NMOS pair's VGS (0.755 V) and the PMOS pair's VSG (0.951 V) left 4 to 7 mV for the tail.
  The pairs are now nfet_01v8_lvt 40/0.15 µm and pfet_01v8_lvt 150/0.35 µm, and the core swings 346 mV at code 6 there.
- The peak bench passed all three of its rows on that run (code gap 0, monotonic and stable 1), because none of them looked at the swing itself.
  The startup bench now holds the swing after a start from rest at the calibrated and the fallback codes against the target.
- The low-threshold pair adds about 0.17 pF across the tank, which took most of the room left at the top band.
  The fixed MIM pair of the bank went from 10.82 to 8.6 µm a side.
- The tail unit went to W = 48 µm so that its Vdsat stays near 80 mV, and its gate line grew to about 3.2 pF.
  With the groups switched at their gates, a group that turned on started from 0 V and shared its charge with ib.
  At ss and −40 °C the oscillator stopped for the whole step when group 4 replaced groups 0 to 3 (code 15 to 16) and when group 3 turned on (code 6 to 9), even with the diode fed at 80 µA.
  The groups now keep their gates on ib and switch at their sources, with a switch of the same drop under the diode, and the sweep settles within about 4 mV at every condition.
- A current ladder taken with the core at its DC balance point shrank its top steps, because the tail node falls as the code rises (0.63 of the mean step at code 31 at slow_hot), and at ss and −40 °C it falls under Vdsat.
  The tail bench holds the tail node at 0.3 V, where every step is within 0.1 % of the mean.
- A target at a fixed share of VDD (the first divider, 0.25 VDD between the follower taps) calibrated at codes 21 to 31 against knees near code 14.
  The knee's swing falls with temperature, so the reference follower now sits a low-threshold diode drop above a tap of the divider.
  The attempts are in the table below. None holds one code at ss and −40 °C.
- The first startup bench built the logic's successive approximation from XSPICE gates, and ngspice then cut trtol to 1 for the whole run.
  The bench now holds each decision with a 1 ns sample-and-hold and forms the code lines with behavioural sources.
  Each code line reaches the oscillator through 1 kΩ with 100 ps edges, in place of the kit buffers it first had.
- With 8 ps steps and kit buffers on the code lines, the run stopped with a timestep too small at a pd_clk edge at 90 ns, and the bench stepped at 6 ps.
  With the code lines behind 1 kΩ it runs at 10 ps.
- At 10 ps the swing read as the largest less the smallest sample came out up to 0.8 % low, because the samples straddle each peak (1 − cos(π/N) at N steps a cycle), and code 17 read 2.5 mV low at tt.
  Each peak and trough is now read from the parabola through the extreme sample and its neighbours, which agrees with 6 ps steps within 0.2 mV at tt.
  At 12 ps the swings of codes 26 and 31 read 1 to 2 mV high and the fast_cold start margin 1 mV optimistic, so the step stays at 10 ps.
- The bench read the calibrated code one high when the last trial was reached, because that trial is still applied at the read.
  The bench now clears the trial's bit when pd_out is high.
- The code lines pass through other codes for a few ps at each change, and the post script took those as starts from rest.
  It now passes over codes that last less than 1 ns.

Each cell gives the knee, the calibrated code and their difference in band 8, from the startup bench unless marked.
Attempt 3 was not run in the bench. Its codes are predicted from attempt 1's sweep (the detector margin at each code) and the new reference's DC operating point.

.. list-table::
   :header-rows: 1

   * - Target reference
     - tt
     - slow_hot
     - fast_cold
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
   * - 1: nfet_01v8_lvt diode of 96/1 µm on bot1, 126 kΩ feed
     - 15.68, 15, −0.68
     - 16.07, 15, −1.07
     - 15.13, 14, −1.13
     - 16.38, 18, +1.62
     - 15.92, 15, −0.92
   * - 2: the same diode at 82/1 µm (kept)
     - 15.68, 15, −0.68
     - 16.07, 16, −0.07
     - 15.13, 14, −1.13
     - 16.38, 18, +1.62
     - 15.92, 16, +0.08
   * - 3: 96/1 µm diode on bot3, fed through 74 and 48 kΩ with the reference follower's gate between them (predicted)
     - 15.68, 15, −0.68
     - 16.07, 16, −0.07
     - 15.13, 14, −1.13
     - 16.38, 16, −0.38
     - 15.92, 18, +2.08
   * - 2 at 90/1 µm, extracted bank
     - 15.74, 16, +0.26
     - 15.92, 17, +1.09
     - 15.12, 15, −0.12
     - 16.83, 19, +2.17
     - 15.79, 17, +1.21
   * - 2 at 100/1 µm, extracted bank (kept)
     - 15.74, 16, +0.26
     - 15.92, 16, +0.08
     - 15.12, 15, −0.12
     - 16.84, 19, +2.16
     - 15.79, 16, +0.21

Fitted to the five conditions, the target would have to fall by about 0.6 mV/K and rise by about 0.2 V for each volt of supply.
The diode reference falls by about 0.7 mV/K but barely moves with the supply, so fast_cold (1.89 V) calibrates one code low and ss at −40 °C one to two codes high.

The diode went from 82 to 90 µm when the stress repairs raised the target by about 1 %.
On the extracted bank the decisions at code 16 fell 0.4 and 2.8 mV short at slow_hot and at ff, 1.71 V, 125 °C, so both calibrated a code high.
At 100 µm the target is about 1 % lower, and the knee row holds at the three corners and at ff, 1.71 V, 125 °C, while ss at 1.71 V and −40 °C stays two codes high.

Tail gate-line filter
---------------------

The figures below are from scratch decks of the bias and tail blocks with the tail node held at 0.3 V, and from tail and startup bench runs, the startup bench with the extracted bank.

- The first filter, 200 kΩ and 9.8 pF, left half of the tail current's noise at 1 MHz in its own resistor once that noise was counted (153.5 pA/√Hz against 1022.6 without a filter, tt, code 16).
  The kit's res_xhigh_po body is a behavioural resistor, which ``.noise`` leaves silent, so the scratch noise deck puts a linear resistor of the same value in its place. The jitter budget's own ``.noise`` runs do not yet, and the resistor is listed as open there.
  Above the corner the resistor's share falls as 1/(C·√R), and the filter is now 1.99 MΩ and 10.1 pF.
- A 3 µm switch across the resistor left the tail current 0.84 of a unit step high at the first calibration decision (code 25 to 16) at ss, 1.71 V, −40 °C, because the switch's source sits near 0.79 V there and body effect leaves it weak.
  At 20 µm the error was 0.13 of a step, but that switch alone moved the current at code 31 by 0.75 of a step when hold fell at ff, 1.89 V, −40 °C, and a dummy of half its width was needed to take its charge back.
- With the filter's capacitor left on the gate line through calibration, even with that 20 µm switch and the tail's feed doubled to 160 µA, the sweep's codes 26 and 31 read 0.45 of a unit step low 30 ns after their steps, and the start from rest at ss, 1.71 V, −40 °C fell 1.3 mV short of the target (startup bench).
  The filter now leaves the gate line while hold is asserted, a weak switch keeps it at ib, and the feed is back at 80 µA.
  The filter's switch turns on as the line's switch turns off, and at 15 µm against 20 µm its channel charge takes back most of what the line's switch leaves.
- That switch stays in series with the gate line in operation, and its channel noise is 13 % of the tail current's noise at 1 MHz and 42 % at 10 MHz (97.1 and 53.6 pA/√Hz in all, tt, code 16).
  Twice the width of both switches cut this to 7 and 27 %, but their charges then no longer cancel, and the current at code 31 moved by 0.25 of a unit step at ss, 1.71 V, −40 °C.
- With code 22 left out of the sweep, code 26 followed code 19 and was still settling 30 ns after the step, and its swing moved by 6.8 and 7.1 mV between the two windows at slow_hot and at ss, 1.71 V, −40 °C (1.2 mV at tt before).
  Code 22 is back in the sweep.
  Code 31 then still moved by 5.3 mV at ss, 1.71 V, −40 °C (1.3 mV without the filter), because the line's switch adds its resistance to the gate line's source there, and code 31 now runs 48 ns (0.7 mV).
- The first settled copy in the startup bench held a whole array, and its source nodes took the names q0 to q4, which the bench's decision latches already use.
  The calibration then tried code 4 after trial 8, where the logic tries 12.
  The copy is now a pair of single units with names of their own.

Bank layout
-----------

The figures below are from ``signoff run signoff/bank.toml --only drc,lvs,pex``, from a small AC deck of the bank alone and from osc bench runs through ``signoff sim``, on the extracted bank unless marked.

- The estimate before drawing gave about 29 fF of differential capacitance at the top band, and the first drawn bank added 98.6 fF.
  The estimate left out the switch's own source and drain metal, which couples a to b by about 39 fF across 15 units.
  Staggered switch contacts, off lines moved out from under the plates, resistors fed from the plates' far edge and metal4 straps between the top plates in place of metal5 buses brought it to 80 fF (85 fF against the bare devices).
- With that wiring, 4.0 GHz at slow_hot fell 0.47 band step from the centre of band 2, where the varactors' curve is flat, and the oscillator gain read 99.0 MHz/V (limit 110).
  The fixed capacitors went from 9.25 to 9.15 µm, which raises every band by 0.35 % and gives 157.0 MHz/V in band 3.
- The startup bench stopped with no vector ``xbank.xu3a_a``, because the units of a group are interchangeable in the schematic and the extraction can't name their nodes from the match.
  The top cell labels xu3a's switch nodes, and the layout's units carry the schematic's instance names.
- KLayout's deck wants 1.27 µm between n-wells of one net unless they merge (nwell.2a), and the inverter PMOS wells were 1.01 µm apart. The wells are now painted together.
- The generators leave gate pads of about 0.07 µm² on metal1 (m1.6), and isolated via stacks had metal3 landings of 0.34 to 0.4 µm (m3.6). A bar joins the PMOS pads, the NMOS pad is enlarged, and the landings are 0.5 µm.
- The li of the vss tap strip ended at its last contacts (li.5), an L joint of two 0.3 µm metal4 lines left a 0.15 µm notch (m4.1), and the vg via stack came within 1.2 µm of xcvp's bottom plate (capm.2b_a). Each was mended where it was drawn.
- LVS first found the right-hand resistor of each group's top unit open, because the off lines stopped 0.6 µm short of the last row, and then 34 unmatched nets after the resistor strips moved and their vias did not. Both were mended in the script.
- Magic exits with 0 when its script stops on a Tcl error, so ``make layout`` deletes the GDS first, and fails on an error in the log or on a missing GDS.
- In the first clean-clone CI run the bank configuration's osc runs stopped on an unknown subcircuit, because that configuration lists only the bank, and the osc deck also loads the peak detector, the output buffer and the kit's standard cells that the detector uses.
  ``signoff/bank.toml`` now includes them as schematics.
- ``make lock`` on a fresh clone stopped with no ``build/layout/bank.gds``, because only ``make test`` drew the bank.
  Every target whose benches hold the bank now depends on the GDS as a file target.

Tank stress
-----------

The figures below are from schematic runs of the startup, pump and osc benches through ``signoff sim`` and of short scratch decks of the oscillator with its loads, each at one corner.

- With the varactors' n-well at VDD, gate to well is VDD less the gate's lowest voltage, which stays above 1.95 V for any swing that tunes the tank.
  The n-well is now on vctrl, so gate to well equals gate to channel and the source and drain junctions sit at 0 V.
- pfet_01v8 with its well on vctrl has its C(V) midpoint near 0.77 V of VSG and a rise below about 0.2 V (accumulation), so the gates would have had to sit near 0.13 V and a coupling ratio near 0.5 would have needed a varactor about three times larger, with 2 to 3 pF on vctrl.
  The varactors are pfet_01v8_lvt, whose midpoint near 0.5 V lets the gates sit at 0.21 VDD with a coupling ratio near 0.7.
- With the gates at 0.22 VDD the lowest vctrl of band 15 at fast_cold tuned at only −4.5 MHz/V, where the accumulation rise begins, and f(VDD/2) sat at 0.637 of the band. At 0.21 VDD the least slope is −11.1 MHz/V and the position 0.608.
- A divider alone could not hold the off-bias tap while eight units turn off, because they draw about 1.7 pC. The tap is a follower.
- With a 5 µm follower and 2 µm inverter PMOS a unit, the nodes of a unit that turned off took 59.8 ns to settle within 10 mV at slow_hot, against a 64 ns band-search step. The follower is 20 µm and the PMOS 4 µm a unit, then 47 ns.
- With the coil's resistance at 0.61 of its value at fast_cold and code 31, an on unit's nodes, biased at 0 V, fell to −64 mV on the tank's common-mode ripple and the on switch's gate to drain reached 1.954 V.
  On units now hold their nodes at ``on_bias`` (about 90 mV), which gives 1.908 V and +22 mV.
- At ss, 1.71 V and −40 °C a unit that turned off stayed near −0.1 V mean and −0.6 V peak for over 60 ns, because the inverter's standard PMOS had only about 0.85 V of VSG from the tap and barely conducted, while the rectified swing held the nodes down.
  The inverter PMOS are pfet_01v8_lvt 8 µm a unit, and the nodes then settle above 0.2 V within about 30 ns.
- For a few ns after a unit turns off its nodes still dip below ground (−0.36 to −0.67 V), because the swing appears as soon as the switch opens while the DC level takes a few ns to rise. No terminal pair exceeds 1.95 V. This happens only at a band change and is listed as open.
- The stress bench first read band 0 24 ns after the band change, before those nodes had settled, and read the junction at −0.04 V at tt. Band 0 now runs 64 ns.
- A passive PMOS shunt on cp, with its gate from a replica at 0.85 VDD, found no window: the kit PMOS's subthreshold slope of 100 to 150 mV/decade against about 150 mV between full current at 1.35 V and the 1.65 V limit. The best sizes reached 1.63 V at fast_cold and leaked 15 to 20 µA at 1.35 V at slow_hot.
  The clamp is a flipped voltage follower referenced to 5/6 of VDD.
- The follower with about 0.7 µA of sense current let cp overshoot to 1.72 to 1.77 V at fast_cold, because the shunt's gate charged too slowly. With about 2 µA and a smaller shunt about 0.15 V of overshoot remains, for about 0.5 ns, and vctrl stays under 1.58 V.
- An NMOS differential pair with a low-threshold mirror, and a follower with a 16 µm sense device, both made a limit cycle on cp (0.93 to 1.77 V and 1.35 to 1.62 V), and a MIM from cp to the shunt's gate made the overshoot worse. All three were dropped.
- The new tank waveform raised the detector's target by about 11 mV (about 1 %) in swing, and at ss, 1.71 V and −40 °C the calibrated code then started 2.5 mV short of it.
  The tracking diode went from 82 to 90 µm, which restores the margins (4.5 mV there) and keeps every calibrated code but fast_cold's, which falls from 15 to 14 as it was before the bank changed.

Control logic and model
-----------------------

- A register write made on one of the first ``ref`` edges after reset was lost, and FALLBACK_TAIL read back its reset value in the logic bench.
  ``reg_ready`` was reset high, while the port's own reset was still passing its two-flop synchroniser and ignored the write.
  ``reg_ready`` is now reset low and rises on the first ``ref`` edge after the port's reset is released.
- The first logic testbench showed unknown outputs because it held ``rst_n`` low from time 0, which gives Icarus no falling edge for the asynchronous reset.
  The testbench starts with ``rst_n`` high. The reset test drives ``rst_n`` from unknown to low, which is a real edge.
- The logic bench's VCD came out empty, because the list of nodes to dump was split over two lines of the deck.
  The list is written on one line.
- The input bridges of the co-simulation made unknown states between their two levels, which hid edges from the VCD reader.
  Each bridge has a single threshold, and the reader times an edge through an unknown state.
- ``ngspice vlnggen`` names its library ``.so`` when every source is SystemVerilog.
  The Makefile renames it to ``pll_ctrl_cosim.so``.
- A register read made right after a write returned the old value.
  The bench's register driver waits for ``reg_ready`` before it reads.
- Once the model's tuning curve was refitted to the repaired oscillator, the logic bench's retry case stepped from band 9 to band 10, away from 4.0 GHz, and never locked.
  The retry took its direction from ``phase_early``, but a band that can't reach 4.0 GHz leaves a frequency error, so the phase slips and ``phase_early`` follows a sawtooth that a 32-sample block reads either way.
  The retry now counts ``fb`` over the band-search window with the loop closed and steps towards 4.0 GHz from the count.
- On the typical fit of the extracted bank the shifted-curve case stopped without lock (logic bench, model).
  The search kept band 7, which reaches 4.0 GHz only at about 0.48 V, on the flat end of its curve and 30 mV above the sink's roll-off.
  The loop was still acquiring when the lock detector's first block ended, the count read the oscillator fast, and the retry stepped to band 8, which can't reach 4.0 GHz.
  The count is only right once the loop rests at a rail, which is the open finding D-12. The case stays in the bench as a listed miss and in ``signoff/pending``.

Loop filter and model fits
--------------------------

The figures below are from schematic runs of the gain, loop and model benches through ``signoff sim``, one corner a run.

- The first-cut filter was sized for 0.2 pF of varactor load on vctrl, and the gain bench measures 0.76 to 1.08 pF at the lock points.
  Behind R3 that load joined C2 and put the second pole at 7 to 11 MHz, and the loop equations with 0.85 pF gave 57.6° at 220 MHz/V and tt.
  C2 is now 0.25 pF, R3 is 1 kΩ and C3 is gone, so the varactors are the filter's shunt capacitance, and C1 grew to 57 pF to keep the zero near 0.35 MHz.
  The margin is 62.5° or more over 110 to 220 MHz/V at every corner.
- The charge that the oscillator fit took from the vctrl source's mean current was swamped by the tank's ripple on that current (about 1 mA at 8 GHz).
  For a 20 mV step at tt it read −10.5 fC where the ripple-free charge was +16.9 fC.
  The running charge is now averaged over windows of whole ripple periods before the step is taken.
- Short runs started from the DC operating point were expected to leave the varactor gates at their bias.
  The growing swing moves the gates' mean by up to 19 mV and their bias node by about 9 mV, and both decay over about 60 ns, so a 24 ns run reads up to 4.9 MHz high at its applied vctrl.
  Every fit now uses vctrl less the measured gate offset, which agrees with 150 and 200 ns runs within 1.3 MHz, and the gain is unchanged.
- The ten-cycle runs first took the lock bench's start, with the tank forced to 0.95 and 0.85 V, and the run without a step drifted 237 ps at tt.
  Forcing the tank's common mode kicked the AC-coupled varactor gates by 0.1 V, which decay over about 100 ns.
  The tank is now started by a charge pulse and the gates are preset below their bias by the swing's lift, which leaves 28 ps at tt and 10.7 ps at slow_hot.
  The rest comes from the varactors' charge under swing, which the filter gives up in the first cycles, and it is listed as open against the 3 ps that the review asks.
- The settling run, with the Verilog-A oscillator beside the transistor PFD, pump and filter, stopped at 43 ns with a timestep too small at reltol 1e-6.
  It runs at reltol 1e-4 with a 200 ps largest step. Its phase deviation stays under 30 rad, which that tolerance holds to about 3 mrad (0.1 ps).
- The pump bench loaded vctrl with about 20 fF of varactor stand-in. Once C2 and C3 were cut, its spur at tt read −58.6 dBc against −66.5 dBc before, because the real load was missing.
  The stand-in is now a capacitor of the smallest load measured at the lock points, so the spur still errs high.
- With the code lines behind 1 kΩ the gain bench failed at fast_cold with the doublet's settling time "outside" its range.
  The least-squares time constant was 60.4 ns in a 62.3 ns step trace, and the search grid ended at the trace's length, so the best grid point was the last one, which the check took for a miss.
  The grid now runs to ten times the trace's length at the same density, which leaves tt and slow_hot unchanged and gives 60.4 ns at fast_cold.
- The model bench first printed the cold start's phase error from ``meas`` on ``fb`` and ``ref``, which keeps a time to seven digits, 10 ps at 20 µs.
  It now computes the error from the model's phase and frequency.
- With the lock bench cut from 1.5 to 1.0 µs to save CPU time, its largest phase error over the last ten cycles rose from 10.7 to 38.9 ps at tt, because the phase error's last part settles with the filter's R1 and C1, whose time constant is near 0.4 µs.
  The bench ran 1.3 µs, which gave 20.98 ps in the clean-clone CI run, and about 50 CPU minutes.
  With the filter preset at lock, a 1 ns error leaves a tail of about 400 ns, and the model's run from lock still read 86 ps at 300 to 500 ns.
  The filter is now preset short of lock by the charge that the error pumps in, from two short model runs, and a 280 ns run ends at 9.7 ps with the phase past its extreme.
- The lock bench placed ref 1 ns ahead of the first ``fb`` edge less a guessed 0.3 ns for the ``ref`` buffer, which put 1.15 ns at the PFD.
  The buffer's delay is now measured in the anchor run.
- With the static lines behind 1 kΩ, the loop bench stopped at fast_cold with no ``fb`` edge within half a period of a ``ref`` edge.
  The ten-cycle run's first ``fb`` edge came at 5.28 ns against the anchor's 9.285 ns, and with ``ref`` 4 ns off the PFD pulled the loop to 3.89 GHz.
  The TSPC stage and div4's flip-flops can settle either way at the operating point, and each deck settled them by its own small differences.
  Every later run now starts the divider's storage nodes where the anchor run started them.

- With the new bank the lock bench, still preset to band 9 at tt, locked at 4013.5 MHz with 217 ps of phase error, because band 9 reaches 4.0 GHz only near vctrl = 0.45 V and the search now chooses band 8.
  The lock bench starts in band 8, and the loop bench's local searches start from the bands and codes that the osc and startup benches now choose.
- With the clamp on cp the loop bench's settling run at slow_hot ended 137 ps from lock after 1 µs, because the clamp limits the current that reaches C1 while the loop slews (about 66 µA against 321 µA), and the error left decays with R1 and C1 (about 0.45 µs).
  The run is 2 µs, which ends at 7 ps.
- The logic bench's retry case stepped the model's curve by 0.5 V as the loop closed. With the clamp's rail near 1.5 V in the model, no step of 0.5 V took 4.0 GHz out of band 8, and a step of 0.75 V left band 7 holding 4.0 GHz only 0.4 MHz from its flat end, where the loop never locked.
  The case pushes the frequency instead, by the smallest of a half, three quarters and one band step that the searched band can't follow while a neighbour holds 4.0 GHz 0.1 V inside the pump's window.
- A warm-up shared by both ten-cycle runs was built on ngspice's ``snsave`` and ``snload``: the warm-up paused and saved its state, and each run loaded it with its own reference and resumed.
  A snapshot saved under KLU crashed ngspice with a segmentation fault on loading, so the warm-up and the resumed runs used the default sparse solver.
  At tt a resumed run followed the uninterrupted one within 0.03 ps over 112 tank cycles, but the sparse solver made each ten-cycle run cost 128 to 194 CPU-s against 94 to 128 CPU-s under KLU.
  At slow_hot the resumed runs did not continue the warm-up: at the reload the tank's swing rose from 0.98 to 1.33 V and its frequency fell from 4000.5 to 3919 MHz, and the run without the step lost an fb edge.
  The cause was not found, and the ten-cycle runs again start from the preset, each on its own.
- On that warm-up, five closed cycles from the anchor's preset, with the gates started lower by the offset that the anchor showed from 4 to 8 ns, left the gates within 0.1 mV of their bias, but the run without the step drifted 13.73 ps at tt, a steady ramp from a frequency about 0.75 MHz low.
  Setting C1 and cp through switches to the vctrl that the warm-up's last period called for, and moving the later ref edges onto the settling run's static phase error, gave 19.2 ps after three warm-up cycles and 6.34 ps after five, against 8.85 ps for runs from the preset on the same tree.
  Whatever error of phase or C1 is left decays with the loop's slow mode (R1 and C1, about 0.4 µs), so a warm-up of a few cycles does not settle it.
- The growing swing kicks the tail's gate line 4.5 to 4.9 mV above its operating point within 5 ns of the start (tt and slow_hot), and the first-cut filter (200 kΩ, 9.8 pF) then holds the kick for about 2 µs.
  Presetting the line that much lower raised the loop's frequency about 2 MHz above the trim's, whose tuning runs carry the same kick, and the warm-up's phase ran to −76 ps in five cycles.
  The line starts at its operating point, and the anchor reports the kick.
- Holding the varactor gates, cp, vctrl and C1 through switches while the swing grew (scratch deck at tt, released at 10 ns) moved the tank by 10 MHz while held and left the gates 6 mV off their bias after the release, decaying over about 25 ns.
- Starting the lock run's gates lower by the anchor's early gate offset, and its filter from the anchor's frequency corrected for the gates, moved the last ten cycles' trend from −46.62 to −52.69 ps and raised the phase error from 38.44 to 46.50 ps at tt, so the lock bench keeps its preset.
  The model's run of the same start shows −75 ps over those cycles, because the phase is still recovering from the 1 ns error at 280 ns, with a time constant near 50 ns.

CPU budget
----------

- The first attempt at the 180 CPU-minute budget cut the pump bench's nine-step bisection to a secant search of one or two runs, and the osc bench's ramps to the vctrl span that its rows read.
  Those two benches fell from about 104 to about 54 CPU minutes, but the new model, loop and gain benches added about 177, and the clean-clone CI job used 425 CPU minutes.
  The model bench's short oscillator runs (24 ns each, 128 a corner) and the two ten-cycle transistor runs of the loop bench are the next places to cut.
- The second attempt started from a profile of one tuning run (24 ns of the oscillator with its loads).
  The nine kit buffers that held its static code lines took about 40 % of its CPU time, so every static code and control line of the oscillator, pump and loop decks now comes from its source through 1 kΩ, with 100 ps edges where it steps.
  A larger time step on the tank was no lever, because trap at 10 ps moved the frequency by −25 MHz against 5 ps.
  The model bench now fits f(band, vctrl, code) from 39 or 40 runs a corner, the lock run is 280 ns, and the pfd, buffer, div, osc, startup and pump benches run shorter or at larger steps where their figures hold.
  One stepped transient a band was tried for the tuning points and dropped, because after a band or code step the frequency had not settled within 4 to 6 ns, and after a vctrl step the points sat up to 5 MHz off the fresh-run curve.
  The clean-clone CI job on ce1ac99 used 193.6 CPU minutes, against 425 before and the 180 allowed, and took 30.6 minutes on 8 cores.
  The loop bench (43.6 CPU minutes, of which the two ten-cycle runs, the settling run and the anchor are about two thirds) and the pump's thirty samples are the largest items left.
  After the loop and lock benches came to share one trim and one anchor procedure (7c898e5, one trim run more in the lock bench), the clean-clone CI job used 178.2 CPU minutes in 27.9 minutes, within the 180 allowed.
  The two runs did nearly the same work and differ by 8 %, so the budget holds with little margin.

Logic flow
----------

The figures below are from OpenROAD flow runs of ``pll_ctrl`` and from OpenSTA on the routed design at the slow and fast Liberty, one corner a session, with the 5 % derate.

- The first buffer after the divide-by-two flop was a ``sky130_fd_sc_hd__clkbuf_2``, and the tree builder skipped the logic clock's net because a clock buffer already drove it (CTS-0105).
  The buffer alone drove all 121 logic-clock flops with 1.1 to 1.2 ns of latency, and the worst hold slack at the fast corner was −0.24 ns, at ``auto_restart`` on the logic clock.
  The buffer is now a plain ``sky130_fd_sc_hd__buf_2``, the tree builder buffers the net, and the worst hold slack at the fast corner is 0.119 ns.
- The root buffer was first marked do-not-touch to keep it from the repairs, and ``global_connect`` then skipped it, so its VPWR and VGND pins were connected to no net in the final database.
  The mark is gone. The buffer survives every step, and its supplies are on VDD and VSS.
- The bounds from ``pd_out`` and ``phase_bad`` to their synchronisers were not timed, because OpenSTA starts no path at an unclocked input, and check_setup listed both first stages as unconstrained endpoints.
  An input delay of 0 on the logic clock gave them a start but added the generated clock's 1.7 ns of source latency to the arrival, even with ``-ignore_clock_latency``.
  The inputs and ``rst_n`` now take their input delay on ``ref``, whose port has no latency, and check_setup is clean.

Oscillator phase noise
----------------------

The figures below are from runs of ``benches/oscillator_noise.tcl`` at tt in band 6 at vctrl 0.9 V, tail code 16, with the extracted bank.

- The first kicks were ``pulse`` sources with a width of 0, and each one held its 5 mA across the tank for the rest of the run.
  ngspice takes a zero pulse width as its default, so every kick added 17 mV of differential offset through the coil, and the first kick moved the phase by 110 to 155 mrad against the 9 mrad that 10 fC can give.
  Each kick is now a ``pwl`` triangle of 2 ps rise and fall.
- Without a reference run, the drift of the kicked run was fitted as a polynomial in time beside the steps.
  Kicks of zero charge then read up to 12 mrad at degree 7 and up to 129 mrad at degree 3, because equal steps at even spacing make a ramp that the drift takes over, and the ISF's mean went with it.
  The kicked run's phase is now read against a run without kicks at the 5 ps frequency step, less a line fitted before the first kick.
- A fit with a second, slower settling mode for each kick (the tail node and the varactor gates, about 4 ns) could not be resolved at six cycles between kicks.
  Its time constant ran to the end of its search range, and on synthetic signals the steps came out 5 to 10 % low.
  The fit keeps the amplitude mode alone, and the slow part that it leaves out is about 2 % of the ISF's rms.
- The flicker term first took the square root of each device's density without a sign.
  For the tail mirror and the bias block, whose noise reaches the tank through the tail node and changes sign each half cycle, the term was then set by the error in the ISF's mean, and read L(1 MHz) of −127.5 and −124.4 dBc/Hz.
  An .ac run at each bias point now gives the sign of the tail node's transfer, and the same sources read −102.9 and −98.0 dBc/Hz.
- model/oscillator_noise.py took 142 s to read the 48 noise tables of one measurement, because it checked every column name against every device and mechanism.
  The names are now looked up in a set, and the script takes 2 s.

Jitter budget, loop side
------------------------

The figures below are from runs of ``benches/loop_noise.tcl`` and the ``model`` bench at the three corners, with the extracted bank.

- With its clock held at VDD, each PFD side came out disarmed at the operating point (``up_n`` at VDD, the driver's NMOS pulling ``up`` down with 1.8 mA), whatever the ``.nodeset``, because the keeper held the armed node low.
  A clock at VDD/2 let the precharge device win at tt and slow_hot, but at fast_cold the keeper held the flip-flop disarmed with the clock anywhere from 0.2 to 0.5 of VDD.
  The bench now takes a copy of ``circuits/pfd.spice`` with each driver's input as a port and holds it low, and it fails unless the hold's current flows out of the node and the driver's gate sits under a tenth of VDD.
- At fast_cold the clock at VDD/2 was not enough either (the armed node at 0.82 V, ``up_n`` at 1.67 V), so the model bench stopped there. A scan of the clock level found the set path holding the driver's gate low from 0.65 to 0.75 V only.
  Stepping the clock down from VDD/2 by 0.05 VDD until both sides held served for one run and took 54 CPU seconds at fast_cold, and the held driver input above has replaced it.
- ``.noise`` with its input source lacking an AC value stopped with "Too many iterations without convergence" and wrote nothing.
  Every input source of a ``.noise`` run now has ``ac 1``.
- The first deck held every part of the loop side in one circuit, and ``.noise`` with a per-device summary then wrote 21,328 vectors for the filter alone.
  The filter, pump, PFD, divider and buffer now have decks of their own.
- At slow_hot the ``.ac`` and ``.noise`` runs that followed the operating point in one ngspice process missed their own operating points and fell back on the transient one.
  The two divider ``.noise`` runs took about 4 minutes each, and in both div4's flip-flops came out in the other state (the output inverter's PMOS at 1.8e-12 A against 9.0e-5 A at the operating point), so the divider read three times its tt figure.
  A fresh process for each analysis still lost div4's state in its ``.noise`` run, and the TSPC stage that loads ``cml2cmos``, with its clock at mid-swing, took minutes to converge.
  Each analysis now runs in its own process and writes every pull-up's drain current, which must be within 5 % of the operating point's, div4's output stage is its kit ``inv_4`` alone with its input driven low, and the TSPC load gets a mid-swing guess. The edge decks now take 18 CPU seconds at slow_hot.
- The pump's noise while up and dn both conduct was first scaled by their share of the period, d = 0.04, at every offset.
  Slow noise changes every pulse's charge alike, so its mean density goes as d², and the first scaling overstated the pump's share by about three times (0.38 ps against 0.13 ps on a test table of the oscillator).
  The white part (the mean from 1 to 10 GHz) is now scaled by d and the rest by d².
- The first reset width was 0.32 ns, the widest overlap of up and dn at the corner crossings, while the ``pfd`` bench gives 327.2 ps at slow_hot itself.
  The width is now 0.33 ns.
- At fast_cold the per-device output of the filter's ``.noise`` run gave the ``id`` component of an off device in the idle pump as ``-nan``, while the device's total was a number, and reading the whole file stopped the ``model`` bench.
  The groups are now read from each device's total alone, and a total that is not a number still fails.
