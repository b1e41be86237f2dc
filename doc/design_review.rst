Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan.
They worked concrete cases by hand and reported only faults they could show.
Each finding below was checked by recomputing it, and the plan was fixed before any circuit was drawn.
A second reading of the plan, also by hand, added the cases R2-1 and R2-2.
The first cut was reviewed once the loop locked at typical, by reading every circuit, bench and CI result and by three short simulations, which gave the cases D-1 to D-6.
The repaired oscillator, the logic and the fitted model were reviewed the same way, which gave D-7 to D-11, and a randomised test of the logic gave D-12 and D-13.
The drawn bank, the logic's flow and the jitter budget were reviewed from a clean-clone sign-off run and the reviewer's own decks (tail-current injection, ``.noise`` of the bias and tail, OpenSTA on the routed logic), which gave D-14 to D-18.
The work plans were read against the specification before the work was filed, which gave WP-1 to WP-15.
Where a repair changed the architecture, one more reviewer who had no part in it read the change against the specification before it was built and worked the worst corner through it. Its cases are A-1 onwards.

Where the covering test belongs to a bench or part that is not built yet, the table says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The first filter (8 kΩ, 34 pF, 1.8 pF, 4 kΩ, 0.6 pF) gave 53.7° of phase margin at typical and 44° at slow_hot with 220 MHz/V, once the whole filter impedance, the PFD's half-period sampling delay and the varactor load on vctrl were counted. The bandwidth fell to 1.48 MHz at fast_cold with 110 MHz/V.
     - high
     - The pump current is a voltage across a res_high_po matched to R1, so Icp·R1 holds over process and temperature. The filter became R1 8 kΩ, C1 50 pF, C2 0.8 pF, R3 2 kΩ, C3 0.2 pF.
     - ``gain`` bench at three corners (rows ``loop_bandwidth`` and ``phase_margin``). It measures the pump current, the oscillator gain in the chosen band, the varactors' load and the gate-bias doublet, takes the filter's impedance from ``.ac`` on the kit filter with that load on vctrl, and adds the sampling delay. It prints the margin and bandwidth at both ends of the ``osc_gain`` range, 110 and 220 MHz/V. Outside CI, ``make crossings`` runs it at both passive crossings and at the two transistor crossings: at both ends of the gain range the bandwidth stays within 1.583 to 3.386 MHz and the margin at or above 57.17° (corner crossings note). At ff, 1.71 V, 125 °C the fitted gain itself falls to 28.3 MHz/V on the flat end of the searched band, which is listed open with the varactors' centring.
   * - DR-2
     - A single flip-flop sampling up or dn after the reference edge sees both low for any lead of fb, so ``locked`` asserts without lock and ``lost_lock`` almost never sets.
     - high
     - A two-sided window in the PFD: fb is sampled on ref delayed by W, and ref on fb delayed by W, through one delay cell design. ``phase_bad`` is asserted unless both read high, and ``phase_early`` keeps which edge led.
     - ``pfd`` bench at three corners, fb leading and lagging by 100, 300 and 3000 ps and 1 % fast and slow (rows ``pfd_window_errors`` and ``pfd_window``). Logic bench case ``lost_lock`` (the model pushed fast after lock: ``locked`` falls, ``lost_lock`` sets, auto restart locks again), and the RTL testbench's case with the oscillator held fast, in which ``locked`` stays low and ``lost_lock`` sets.
   * - DR-3
     - The ten-cycle transistor run measured the handover from the fitted curve (about 11 MHz off, 220 ps of drift in ten cycles) rather than the response to a 30 ps step.
     - high
     - Curves fitted on at least five points a band, the chain delay from the ``div`` bench, vctrl trimmed on the transistor oscillator to 4000 ± 0.1 MHz, two runs with and without a 200 ps step judged on their difference.
     - ``loop`` bench at three corners: curve on five points in the chosen band, chain delay, vctrl trimmed to 4000 ± 0.1 MHz on the transistor oscillator, two ten-cycle runs judged on their difference (rows ``ten_cycle_count``, ``ten_cycle_correction`` and ``model_agreement``). Its row ``loop_drift`` holds the unstepped run's drift to the 3 ps asked and fails (5.32 to 12.41 ps on the extracted bank in the clean-clone CI run on 508dda0, 6.74 to 24.66 ps in the one on 571d6ca, 13.1 to 16.1 ps in the one on 8012c06, 13.5 to 22.3 ps on the schematic on 40b920c, 7.1 to 10.2 ps on ce1ac99 before the varactors changed) and listed as open. vctrl reaches 4000 ± 0.1 MHz in two trials at every corner (``trim_trials``, ``trim_error_mhz``). Outside CI, ``make dr3`` runs the bench at tt again with the ten cycles' vctrl preset moved by 5 mV (``LOOP_PRESET_SHIFT``) and compares the two step responses with ``measure/preset_post.tcl``. On a3f1633 the response moved by at most 0.27 % of the 200 ps step and ``step_error_pct`` by 0.19 points (7.62 to 7.43 %), within the 2 % asked, while the unstepped run's drift grew from 13.1 to 21.9 ps.
   * - DR-4
     - An inversion-mode pfet_01v8 with its gate on the tank forms no channel below vctrl of about 0.95 V, so VDD/2 sits at the top edge of every band.
     - high
     - Varactor gates are AC-coupled to the tank through cap_mim_m3_1 and biased near 0.3 V through res_high_po, which centres the capacitance curve near vctrl = 0.9 V.
     - ``osc`` bench at three corners, rows ``osc_mid_position_low`` and ``osc_mid_position_high`` (f(VDD/2) in the middle third of each band) and ``osc_gain`` (110 to 220 MHz/V).
   * - DR-5
     - The band nearest 4.0 GHz at VDD/2 can miss 4.0 GHz once the varactor midpoint moves with the tank common mode, and a model centred on VDD/2 cannot show it.
     - medium
     - The ``osc`` bench reports the margin of 4.0 GHz inside the chosen band. The sequencer steps one band when the window still shows one sign after settling.
     - ``osc`` bench, row ``osc_margin`` (at least 0.2 of a band step at every corner). Logic bench cases ``shifted_curve`` (the model's curve shifted by 0.2 V, lock within 20 µs) and ``band_retry`` (the model's frequency pushed by up to one band step as the loop closes, so the searched band misses and the one-band retry locks). A static shift moves the searched band with it in the typical model, so only the second case forces the retry.
   * - DR-6
     - A StrongARM precharges both outputs high, so a read while ``pd_clk`` is low says "reached" at every step, calibration ends at code 1 and the oscillator stops. The tank follower's rectification loss also eats the target margin.
     - medium
     - The comparator is followed by a latch, and the peak detector runs on transistors with the oscillator in the ``startup`` bench, from which the model takes its threshold.
     - ``startup`` bench at three corners and two crossings, rows ``startup_monotonic``, ``startup_code_gap`` (decisions within one code of the measured swing) and ``startup_stable``.
   * - DR-7
     - At fast_cold the model oscillator's phase deviation reaches about 2.7·10³ rad in a cold start, and reltol 1e-3 leaves it good to about 62 ps.
     - medium
     - Model decks run at reltol 1e-6 or tighter and print the largest phase deviation.
     - The logic and ``model`` benches run the model at reltol 1e-6 and print the largest phase deviation. ``make dr7`` repeats the ``model`` bench's fast_cold cold start at reltol 1e-7 on the same fitted parameters. With the first fits the lock time agreed (13.064 µs both) but the phase error over the last ten cycles moved from −14.0 to −0.4 ps, more than the 5 ps asked. With the joint fit of ce1ac99 the repeat, made with the environment that ``make dr7`` sets in a separate run folder, again locks at 13.064 µs, and the phase error moves from −4.42 ps (the CI run at 1e-6) to −0.43 ps, within the 5 ps asked. The repeat was not made again after the varactors changed (40b920c).
   * - DR-8
     - The register port was timed on ref/2, a clock made inside ``pll_ctrl``, so half of the one-cycle writes were lost.
     - medium
     - The port is sampled on ref, and writes cross to the 62.5 MHz domain through a toggle handshake.
     - Logic bench case ``registers`` (writes in both phases of the divided clock, each read back). The ``flow`` bench times the routed port on ``ref``, with 4.0 ns of the 8 ns period given to the host each way, at both slow Liberty corners and the fast one (rows ``setup_slow``, ``hold_slow``, ``setup_fast`` and ``hold_fast``). Its worst setup path is ``reg_addr`` to ``reg_rdata``, with 0.344 ns of slack at ``ss_n40C_1v60``, the worse of the two slow corners.
   * - R2-1
     - ``pd_clk`` rises at logic edge n, the two synchroniser flops take the new ``pd_out`` at n+1 and n+2, so a read at n+2 takes the previous trial's decision. With codes from 21 up reaching the target, the second calibration keeps code 16, about 24 % short of the swing, and ``cal_failed`` stays clear. A model that gives the decision directly hides it.
     - high
     - The logic reads ``pd_out`` at least three logic edges after ``pd_clk`` rises, inside the eight-cycle step. The model's ``pd_out`` changes only on ``pd_clk`` and holds between pulses.
     - Logic bench case ``late_decision`` (codes from 21 up reach the target, calibration keeps 21) against the model's latched comparator. The ``startup`` bench's row ``startup_stable`` shows that ``pd_out`` holds between pulses on transistors.
   * - R2-2
     - Writes on successive ref cycles toggle the handshake twice inside one 16 ns logic period, so the logic may see no write, and a slightly wider spacing lets the second write overwrite the first before it is taken.
     - medium
     - A ``reg_ready`` output stays low until the handshake completes, and address and data are held meanwhile.
     - Logic bench case ``registers``, with writes requested on successive ref cycles in both phases of the divided clock, each read back. A write right after reset was lost in the first run of this case, which is now mended (see the design-failure notes).
   * - D-1
     - The oscillator does not start at ss, 1.71 V, −40 °C. VGS of the NMOS pair (0.755 V) and VSG of the PMOS pair (0.951 V) take 1.706 V of the supply and leave the tail 4 to 7 mV. At slow_hot the tail sits at its saturation voltage at code 20.
     - high
     - Low-threshold pairs (nfet_01v8_lvt 40/0.15 µm, pfet_01v8_lvt 150/0.35 µm), whose added 0.17 pF is given back by smaller fixed bank capacitors (0.30 instead of 0.48 pF differential). Tail units of W = 48 µm for a Vdsat near 80 mV. The core now starts at code 6 and above at ss, 1.71 V, −40 °C.
     - ``startup`` bench rows ``startup_start``, ``startup_start_slow_cold`` (ss, 1.71 V, −40 °C) and ``startup_start_fast_hot`` (ff, 1.71 V, 125 °C): the swing after a start from rest at the calibrated and the fallback codes reaches the target. ``osc`` bench band rows at three corners.
   * - D-2
     - The osc ramps show 0.9 to 1.2 pF of varactor load on vctrl at the lock points against the 0.2 pF the filter was sized for. The second pole falls from 25 MHz to 7 to 11 MHz, and the loop equations give 58 to 60° of phase margin at the lock points and 53° at 220 MHz/V.
     - high
     - Re-balance the filter with the varactors counted in C2, for at least 60° over the whole gain range that ``osc_gain`` allows, at every corner.
     - The filter is now R1 8 kΩ, C1 57 pF, C2 0.25 pF, R3 1 kΩ and no C3, so the varactors are its shunt capacitance. ``gain`` bench at three corners: rows ``loop_bandwidth`` and ``phase_margin``, with the margin printed at 110 and 220 MHz/V (``phase_margin_low_gain_deg``, ``phase_margin_high_gain_deg``). In the clean-clone CI run on 40b920c, with the varactors' smaller load (0.34 to 0.41 pF), the least margin is 65.40° at the measured gain and 64.74° at 220 MHz/V (fast_cold, model with bench-fitted gains), and the bandwidth is 2.465 to 3.237 MHz. Fault ``filter_r1_bypass`` (R1 cut to one unit) is caught by ``loop_bandwidth`` at every corner (0.943 to 1.391 MHz).
   * - D-3
     - Calibration decides 13.5 ns after its kick while the swing settles with a 13 ns time constant, and a target at a fixed share of VDD stops calibration short of the knee at tt and past it at slow_hot.
     - high
     - The ``startup`` bench steps the codes in the calibration's own order and timing. The knee is where a line fitted to the settled swing at the running codes among 6 to 12 meets a line fitted to codes 26 to 31 (a code under the 20 mV rest limit is left out). The reference follower's gate sits a low-threshold diode drop above a tap of the divider, so the target falls with temperature as the knee's swing does. FALLBACK_TAIL is 25, the calibrated code of band 15 at ss, 1.71 V, −40 °C (23, the worst found) plus two codes.
     - ``startup`` bench rows ``startup_knee_offset`` at three corners and the two crossings (within one code, not met at fast_cold and at ss, 1.71 V, −40 °C, and listed as open), ``startup_knee`` (4 to 27) and ``startup_core_ratio`` at tt (at most 0.8).
   * - D-4
     - From tail code 15 to 31 band 7 moves by −37, −15 and −74 MHz at tt, slow_hot and fast_cold, while the osc bench characterises every corner at one code, so a model fitted there misplaces the fallback curves.
     - medium
     - Fit the tuning curves at the calibrated and fallback codes of each corner, or as a function of the code.
     - The ``model`` bench fits f(band, vctrl, code) jointly at each corner: five vctrl points in bands 0, 8 and 15 and one at VDD/2 in every other band at the calibrated code, three points in bands 0, 8 and 15 at FALLBACK_TAIL with the code's shift a quadratic in the band, and VDD/2 at FALLBACK_TAIL in the search band and its neighbours. The model's curve moves with the tail code between the two fits, and the bench prints the fit errors and band 7's shift between the codes (``band7_code_shift_mhz``).
   * - D-5
     - Band 0 reaches 4337.9 MHz at slow_hot with 0.953 pF of tank capacitance, and 4.1 GHz allows 1.066 pF. The 0.113 pF left is about a tenth of the bank's MIM capacitance, within what a drawn bank adds.
     - medium
     - Estimate the layout's capacitance before drawing and re-centre the bands against it. After the repair of D-1 band 0 reaches 4472 MHz at slow_hot (osc bench at tail code 15, schematic), which leaves about 0.17 pF, scaled from the first cut's 0.953 pF at 4337.9 MHz.
     - ``osc`` bench rows ``band_high_edge`` and ``band_low_edge`` at three corners on the extracted bank, in ``signoff/pll.toml`` and in ``signoff/bank.toml``. The estimate before drawing (about 29 fF differential at the top band) and the extraction (85 to 87 fF) are compared in the bank layout note, and the fixed capacitors were resized to re-centre the bands on the extracted bank.
   * - D-6
     - Near vctrl = 1.35 V with the full swing coupled to their gates, the varactors see about 2 V between gate and channel, more at the larger codes.
     - low
     - The ``startup`` bench prints the largest voltage across each class of oscillator device at vctrl 0.45 V and at the pump's top rail (1.65 V), bands 8 and 0, at the calibrated and the fallback codes. Every class stays within the 1.95 V operating range of the SKY130 PDK documentation (Device Details) once the varactors were repaired (D-10).
     - ``startup`` bench rows ``startup_stress_nmos``, ``startup_stress_pmos``, ``startup_stress_tail`` and ``startup_stress_varactor``.
   * - A-1
     - With four times the tail's gate area, a group that turns on draws its gate charge from ``ib``. At ss, −40 °C the tail reached only 38 % of its new current 48 ns after a code step, so calibration would judge trial 24 on the current of code 20.
     - high
     - Every group keeps its gate on the gate line and is switched at its source, with a switch of the same drop under the diode, which runs at 80 µA. While ``vc_hold`` is asserted the gate line's filter is off the line, so a group's channel charge settles within a step.
     - ``startup`` bench, which steps the codes in the calibration's timing at three corners and two crossings, prints the sweep's settling and the tail current's error at each decision (``startup_decision_error``).
   * - A-2
     - A current ladder taken with the core at its DC balance point shrinks its top steps to 0.45 of a unit at ss, −40 °C, because the tail node falls under Vdsat, so a ladder row fails with no fault present.
     - high
     - The ladder is taken on the tail array alone with its node held at 0.3 V.
     - ``tail`` bench rows ``tail_step_min`` and ``tail_step_max`` (0.8 to 1.2 of the mean step) at three corners.
   * - A-3
     - The saving ratio taken at the fractional knee (0.75) passes, but code 17 at tt gives 0.802 and fails, so the saving row and a target allowed to sit one code high disagree.
     - high
     - The ratio is taken at the integer calibrated and fallback codes. At tt calibration keeps code 15 and FALLBACK_TAIL is 25, for a ratio of 0.63.
     - ``startup`` bench row ``startup_core_ratio`` at tt.
   * - A-4
     - With a target at 0.56 of VDD band 15 calibrates at code 23 at slow_hot, above a fallback of 22, so the fallback code would not reach the target.
     - high
     - FALLBACK_TAIL is set from the measured worst calibrated code of band 15 with the final target (23 at ss, 1.71 V, −40 °C) plus two codes.
     - Band 15 calibration runs of the ``startup`` deck outside CI at tt, slow_hot, fast_cold and ss, 1.71 V, −40 °C. Band 15 at ff, 1.71 V, 125 °C and a row on the swing at the fallback code in band 15 are not built yet and are listed as open.
   * - A-5
     - The calibration rows preset band 8 only, while the knee sits 1.4 to 3.8 codes higher in band 15 at the slow conditions.
     - medium
     - Band 15 is run outside CI for the fallback choice (A-4). The rows stay in band 8 to keep the bench's cost.
     - Listed as open with A-4.
   * - A-6
     - A tail-slip fault caught by a row of the calibration bench reruns that bench at every corner, about 34 CPU-minutes.
     - medium
     - The fault is aimed at the ``tail`` bench, a DC ladder of a few seconds a corner.
     - Fault ``tail_group_short`` (group 3 with four units), caught by ``tail_step_min`` at every corner.
   * - A-7
     - The resized tail diode kept the junction areas of the old one, and its comment gave the old Vdsat.
     - low
     - Areas and comment corrected.
     - Read in ``circuits/tail.spice``.
   * - D-7
     - An off bank unit held its switch nodes at VDD through 40 kΩ, and the 78 fF MIM couples about 0.82 of the tank swing onto them, so the off switch's drain to gate reached 2.19 V at tt (band 8, code 15), 2.40 V (band 0, code 25) and 2.45 V at fast_cold, against the 1.95 V operating range.
     - high
     - The code inverters run from ``off_bias``, an nfet_01v8_lvt follower at about 1 V, so an off unit's nodes swing around 1 V. On units hold their nodes at ``on_bias`` (about 90 mV), because with a low-loss coil the tank's common-mode ripple took them 64 mV below ground. The inverter PMOS are pfet_01v8_lvt, because at ss and −40 °C the standard device had too little VSG from ``off_bias`` and a unit that turned off stayed below ground for over 60 ns.
     - ``startup`` bench rows ``startup_stress_switch_off``, ``startup_stress_switch_on`` and ``startup_switch_junction`` at three corners, read at vctrl 0.45 and 1.65 V, bands 8 and 0, calibrated code and FALLBACK_TAIL. Outside CI, with the coil's resistance scaled by 0.61 at fast_cold and by 1.55 at slow_hot at code 31 (scratch deck, schematic): off switch 1.81 V, on switch 1.91 V, lowest node of an off switch 0.38 V.
   * - D-8
     - The coil's series resistance is 3.52 Ω at every corner, so the knee barely moves and FALLBACK_TAIL was chosen in band 15, not at 4.0 GHz.
     - high
     - Not built yet: the coil on the kit's met5 resistor model, a calibration that finds the knee at any Q, and FALLBACK_TAIL chosen at 4.0 GHz. The stress repairs of D-7 and D-10 were sized and checked for the met5 coil's extremes.
     - Listed as open (``startup_knee_offset`` rows in ``signoff/pending``).
   * - D-9
     - The calibration target tracks temperature too strongly and the supply the wrong way, so fast_cold calibrates one code low and ss, 1.71 V, −40 °C one to two codes high.
     - high
     - Repaired with D-8, not yet built. The detector's tracking diode went from 82 to 90 µm when the varactors' n-well moved to vctrl, because the new tank waveform raised the target by about 11 mV (1 %) and ss, 1.71 V, −40 °C then started 2.5 mV short of it.
     - ``startup`` bench rows ``startup_knee_offset`` (listed at fast_cold, −1.08) and ``startup_knee_offset_slow_cold`` (listed, +1.60), ``startup_start_slow_cold``.
   * - D-10
     - The varactor gates swing to about −0.46 V, the pump drives cp to within 50 mV of VDD (1.86 V at fast_cold with dn held), and during acquisition cp reaches that rail on every long dn pulse, so gate to channel passed 1.95 V and gate to n-well was 2.15 to 2.37 V.
     - medium
     - The varactors are pfet_01v8_lvt (7/0.35 µm, 16 in parallel a side) with the n-well on vctrl, so gate to well equals gate to channel and the source and drain junctions sit at 0 V. Their C(V) midpoint near 0.5 V of VSG lets the gates sit at 0.21 VDD, and a 0.76 pF coupling capacitor passes about 0.7 of the swing. A flipped voltage follower in the pump holds cp near 0.83 VDD (1.43 to 1.57 V over the corners). The low-threshold device is the 1.8 V PMOS family's, with the same gate oxide and rating as pfet_01v8, and was chosen because pfet_01v8's midpoint near 0.77 V would have left the gates too little bias for the swing.
     - ``pump`` bench rows ``pump_top_rail`` (at most 1.65 V), ``pump_source_full`` and ``pump_sink_full`` (at least 0.95 of the current at 0.9 V). ``startup`` bench row ``startup_stress_varactor`` at vctrl 1.65 and 0.45 V. Outside CI with the met5 coil extremes at code 31 (scratch deck, schematic): 1.875 V at fast_cold. cp overshoots the clamp to 1.72 V for about 0.5 ns at fast_cold, while vctrl stays under 1.58 V.
   * - D-11
     - ``make lock`` on a fresh clone stopped at the model's run, because ``build/model/oscillator.osdi`` was built only by ``make test``.
     - medium
     - Every make target builds the model files that its benches load.
     - ``make lock`` on a copy of the tree without ``build/`` and with an empty HOME compiled the oscillator and ran to the end.
   * - D-12
     - A band retry stepped away from 4.0 GHz when the searched band's rail stopped 0.14 % short of it, and the cold start then ended with ``lost_lock`` and no lock.
     - high
     - Not built yet (with the calibration rework of D-8).
     - Listed as open (``review_d12_retry_direction`` in ``signoff/pending``). On the typical fit of the extracted bank the logic bench's ``shifted_curve`` case meets the same mechanism from the fast side and runs as a listed miss (``logic_shifted_curve``).
   * - D-13
     - After a retry the tail stays calibrated for the searched band.
     - medium
     - Not built yet (with the calibration rework of D-8).
     - Listed as open (``review_d13_retry_calibration`` in ``signoff/pending``).
   * - D-14
     - The budget converts the tail's and the bias chain's noise through the ISF's mean (21.3 MHz/mA at tt, band 6, code 16), while ±40 µA injected into the tail node moves the tank by −54.8 MHz/mA and a 40 µA sine at 3 and 10 MHz by about 62 MHz/mA, through the common-mode path that differential kicks miss. Baseband thermal noise of the bias chain is left out. With the injected pushing the budget gives 1.52 to 1.73 ps at tt against the 1.5 ps limit.
     - high
     - Every baseband source behind the tail node (array, mirror, bias chain and the gate-line filter's devices, flicker and thermal, read at the offset frequency) is converted through the pushing that ±40 µA steps into the tail node show at the end of each code's reference run, at every code that the budget uses. A 40 µA sine at 10 MHz into the tail node, read from the zero crossings over two periods, checks the conversion at the calibrated point of every corner.
     - ``model`` bench rows ``pushing_sine_error`` at every corner (+0.222, −0.025 and +0.261 dB at tt, slow_hot and fast_cold, pushing −56.9, −46.3 and −52.2 MHz/mA, clean-clone CI run on 508dda0) and ``random_jitter`` (0.204 to 0.234 ps, estimate). Outside CI, ``oscnoise::pushing_response`` read the steps' pushing 0.8 and 0.9 dB above a 3 MHz sine at codes 16 and 25, with an earlier cut of the filter. The filter's resistor is silent in the budget's ``.noise`` runs and is listed as open (``budget_filter_resistor_noise``).
   * - D-15
     - At code 16, 79 % of the tail current's noise at 1 MHz is flicker of the bias reference (``xbias.xmn0`` and ``xmn1``) and of the tail's diode (``xtail.xmd``), multiplied by about 117 on the way to the array and unfiltered on ``ib``, so the noise grows with the square of the code and hides the knee at 1 and 10 MHz.
     - high
     - The array's gate line is filtered by 1.99 MΩ of res_xhigh_po and 10.1 pF of MIM (a corner near 7 kHz). While ``vc_hold`` is asserted the line sits on the diode and the filter is off it, kept at the diode's level by a weak switch, and a switch that joins them when ``vc_hold`` falls takes back the charge that the line's switch leaves. In a scratch ``.noise`` deck of bias and tail at tt, code 16, the tail current's noise fell by 20.5 dB at 1 and 10 MHz, and the reference's devices now give under 0.5 % of it.
     - ``startup`` bench row ``startup_decision_error`` (at most 0.053 of a unit step at a decision, three corners and both crossings), ``tail`` bench row ``tail_release_shift`` (at most 0.212 of a step, fast_cold), and ``model`` bench row ``pn_calibrated_excess_10mhz`` (0.55 dB at tt), all met in the clean-clone CI run on 508dda0. ``pn_code_offset`` stays open at −3: with the line filtered L falls by about 0.27 dB a code over codes 13 to 19 with no minimum at the knee, while the figure of merit stays within 0.34 dB.
   * - D-16
     - At ss, 1.71 V, −40 °C and at ff, 1.71 V, 125 °C the varactor curve moves off centre and the searched band misses 4.0 GHz, so lock rests on one retry whose direction a narrow miss can't decide (D-12).
     - high
     - Not built yet: a varactor gate bias that follows the device's threshold within the stress limit, and a window on vctrl that gives the retry its direction.
     - Listed as open (``crossing_varactor_centre`` and ``review_d12_retry_direction`` in ``signoff/pending``). ``make crossings`` shows both points (corner crossings note).
   * - D-17
     - The loop bench's unstepped ten cycles drift 6.7 to 24.7 ps because vctrl and the varactor gates are still settling, and ``make lock`` ends with a phase trend of −32.6 ps over its last ten cycles.
     - medium
     - Not built: a warm-up shared by both ten-cycle runs through ngspice's ``snsave`` and ``snload``, warm-ups of three and five cycles with the filter set through switches, and the lock bench's slow nodes preset from the anchor were tried, and none held the drift under 3 ps or the trend under 5 ps (design-failure notes, loop filter and model fits).
     - Rows ``loop_drift`` (5.32 to 12.41 ps) and ``lock_phase_trend`` (−44.14 ps), both failing in the clean-clone CI run on 508dda0 and listed as open.
   * - D-18
     - The flow bench times setup at ``ss_100C_1v60`` alone (0.905 ns), while the same routed design has 0.344 ns at ``ss_n40C_1v60``.
     - low
     - The flow bench times the routed logic at both slow Liberty corners and takes each slow figure as the worse, printing the corner that sets it.
     - ``flow`` bench rows ``setup_slow`` (0.344 ns) and ``hold_slow`` (0.185 ns), both set at ``ss_n40C_1v60`` in the clean-clone CI run on 508dda0.
   * - WP-1
     - Calibration at the knee and a worst-case fallback could leave the saving row unreachable, because above the tail's saturation a larger code adds little current.
     - high
     - The knee is taken from the swing curve, and the core current ratio at tt is a row.
     - ``startup`` bench row ``startup_core_ratio`` at tt, and the ``model`` bench's ``core_saving``.
   * - WP-2
     - Fitting every block in every bench would cost about 195 CPU-minutes more.
     - high
     - Each bench measures only what its own run uses.
     - The README's cost table.
   * - WP-3
     - Once the bank is drawn, a unit-count patch to its schematic changes no simulated netlist.
     - high
     - The second circuit fault is a slip in the tail array.
     - Fault ``tail_group_short``.
   * - WP-4
     - A low-threshold PMOS pair adds about 0.18 pF, more than the room left at the top band.
     - high
     - The fixed bank capacitors were cut to give it back.
     - ``osc`` bench row ``band_high_edge``.
   * - WP-5
     - Gate stress read at code 15 understates the product's codes.
     - medium
     - Stress is read at the calibrated code and at FALLBACK_TAIL.
     - ``startup`` bench stress rows.
   * - WP-6
     - A target at a fixed share of the code-31 swing misses the knee by more than one code on today's curves.
     - high
     - No rule is built yet (D-8).
     - Listed with the knee rows.
   * - WP-7
     - A cp clamp near 1.4 V and an n-well below VDD would both have to sit in a 150 mV window, and no row checks a clamp.
     - high
     - The gates' negative peak was shrunk (D-10), which left room for a clamp at 0.83 VDD, and the pump bench holds its top rail with a typed maximum.
     - ``pump`` bench rows ``pump_top_rail``, ``pump_source_full`` and ``pump_sink_full``.
   * - WP-8
     - Repairs sized on the fixed coil at codes up to 25 would not hold with the met5 coil at code 31.
     - high
     - The D-7 and D-10 repairs were checked with the coil's resistance at 0.61 and 1.55 of its value and code 31.
     - Scratch stress deck outside CI, figures under D-7 and D-10 and in the design-failure notes.
   * - WP-9
     - The startup bench has no pump and calibrates only in band 8, and eight settling windows in each of its five runs would cost about 83 % more.
     - medium
     - Two short stress runs hold vctrl at 1.65 and 0.45 V from the operating point, and step band 8 to band 0 at the calibrated code and FALLBACK_TAIL.
     - ``startup`` bench stress rows, and the README's cost table.
   * - WP-10
     - The CPU figure moves with the machine's load.
     - medium
     - The budget is judged on a quiet machine's ``times``.
     - The README's cost table.
   * - WP-11
     - A 200 kΩ, 10 pF gate-line filter holds a turning-on group's channel charge (about 85 fC, 8 mV on ``ib``) for about 2.2 µs, while the comparator decides 64 ns after each step, so calibration would end about two codes off.
     - high
     - The filter is kept off the gate line while ``vc_hold`` is asserted, and the startup bench decides the near-knee codes 64 ns after their step with the filter in place.
     - ``startup_decision_error`` and ``tail_release_shift`` (D-15).
   * - WP-12
     - The cold start has no room for a second retry (1122 cycles, 18.0 µs, with one).
     - high
     - Not built yet: a read of vctrl's window replaces the retry's count, and one retry is made.
     - Listed with D-12.
   * - WP-13
     - The varactor bias rework checked only at codes up to 25 and the coil's nominal loss would miss the tightest stress case (coil at 0.61 of its resistance, code 31, fast_cold).
     - high
     - Not built yet: stress read at code 31 and the coil's extremes before the bank is redrawn.
     - Listed with D-16.
   * - WP-14
     - A sweep converted with two codes' pushing favours the knee, and above the knee a code offset is set by the estimate's scatter.
     - high
     - Pushing measured at every swept code, the calibrated code judged in dB against the sweep's best at 10 MHz, and an injected-sine run that the conversion must predict within 1 dB. The sweep at slow_hot and fast_cold, where the knee moves with the coil's loss, comes with the calibration rework.
     - ``pn_calibrated_excess_10mhz`` and ``pushing_sine_error`` (D-14, D-15).
   * - WP-15
     - The tail-noise, lock-range and calibration work would add about 77 CPU-minutes to a quiet baseline near 152.
     - medium
     - Allowances of 10, 12 and 6 CPU-minutes net for the three pieces of work, with one warm-up shared by both ten-cycle runs and the slow and fast code sweeps outside CI.
     - The README's cost table. The clean-clone CI run on 508dda0 used 184.8 CPU minutes, 8.9 less than on 571d6ca but still over the 180 allowed (``ci_cpu_budget`` in ``signoff/pending``).
