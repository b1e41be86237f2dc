Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan.
They worked concrete cases by hand and reported only faults they could show.
Each finding below was checked by recomputing it, and the plan was fixed before any circuit was drawn.
A second reading of the plan, also by hand, added the cases R2-1 and R2-2.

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
     - ``gain`` bench at three corners and outside CI at both passive crossings (not built yet). The ``pump`` bench prints the pump current at each corner now.
   * - DR-2
     - A single flip-flop sampling up or dn after the reference edge sees both low for any lead of fb, so ``locked`` asserts without lock and ``lost_lock`` almost never sets.
     - high
     - A two-sided window in the PFD: fb is sampled on ref delayed by W, and ref on fb delayed by W, through one delay cell design. ``phase_bad`` is asserted unless both read high, and ``phase_early`` keeps which edge led.
     - ``pfd`` bench at three corners, fb leading and lagging by 100, 300 and 3000 ps and 1 % fast and slow (rows ``pfd_window_errors`` and ``pfd_window``). The logic-bench case with the oscillator held fast is not built yet.
   * - DR-3
     - The ten-cycle transistor run measured the handover from the fitted curve (about 11 MHz off, 220 ps of drift in ten cycles) rather than the response to a 30 ps step.
     - high
     - Curves fitted on at least five points a band, the chain delay from the ``div`` bench, vctrl trimmed on the transistor oscillator to 4000 ± 0.1 MHz, two runs with and without a 200 ps step judged on their difference.
     - The ``div`` bench prints the chain delay (``div.delay_ns``). The ``loop`` bench with its drift and preset-sensitivity checks is not built yet.
   * - DR-4
     - An inversion-mode pfet_01v8 with its gate on the tank forms no channel below vctrl of about 0.95 V, so VDD/2 sits at the top edge of every band.
     - high
     - Varactor gates are AC-coupled to the tank through cap_mim_m3_1 and biased near 0.3 V through res_high_po, which centres the capacitance curve near vctrl = 0.9 V.
     - ``osc`` bench at three corners, rows ``osc_mid_position_low`` and ``osc_mid_position_high`` (f(VDD/2) in the middle third of each band) and ``osc_gain`` (110 to 220 MHz/V).
   * - DR-5
     - The band nearest 4.0 GHz at VDD/2 can miss 4.0 GHz once the varactor midpoint moves with the tank common mode, and a model centred on VDD/2 cannot show it.
     - medium
     - The ``osc`` bench reports the margin of 4.0 GHz inside the chosen band. The sequencer steps one band when the window still shows one sign after settling.
     - ``osc`` bench, row ``osc_margin`` (at least 0.2 of a band step at every corner). The model cold start with the curve shifted by 0.2 V is not built yet.
   * - DR-6
     - A StrongARM precharges both outputs high, so a read while ``pd_clk`` is low says "reached" at every step, calibration ends at code 1 and the oscillator stops. The tank follower's rectification loss also eats the target margin.
     - medium
     - The comparator is followed by a latch, and the peak detector runs on transistors with the oscillator in the ``peak`` bench, from which the model takes its threshold.
     - ``peak`` bench at three corners, tail codes 8 to 31, rows ``peak_monotonic``, ``peak_code_gap`` (decisions within one code of the measured swing) and ``peak_stable``.
   * - DR-7
     - At fast_cold the model oscillator's phase deviation reaches about 2.7·10³ rad in a cold start, and reltol 1e-3 leaves it good to about 62 ps.
     - medium
     - Model decks run at reltol 1e-6 or tighter and print the largest phase deviation.
     - Model cold start at fast_cold repeated at a ten times tighter reltol (not built yet).
   * - DR-8
     - The register port was timed on ref/2, a clock made inside ``pll_ctrl``, so half of the one-cycle writes were lost.
     - medium
     - The port is sampled on ref, and writes cross to the 62.5 MHz domain through a toggle handshake.
     - Logic bench with strobes in both phases of the divided clock, and the flow timing reg_* on ref (not built yet).
   * - R2-1
     - ``pd_clk`` rises at logic edge n, the two synchroniser flops take the new ``pd_out`` at n+1 and n+2, so a read at n+2 takes the previous trial's decision. With codes from 21 up reaching the target, the second calibration keeps code 16, about 24 % short of the swing, and ``cal_failed`` stays clear. A model that gives the decision directly hides it.
     - high
     - The logic reads ``pd_out`` at least three logic edges after ``pd_clk`` rises, inside the eight-cycle step. The model's ``pd_out`` changes only on ``pd_clk`` and holds between pulses.
     - Logic bench against the model with a latched comparator (not built yet). The ``peak`` bench's row ``peak_stable`` shows that ``pd_out`` holds between pulses on transistors.
   * - R2-2
     - Writes on successive ref cycles toggle the handshake twice inside one 16 ns logic period, so the logic may see no write, and a slightly wider spacing lets the second write overwrite the first before it is taken.
     - medium
     - A ``reg_ready`` output stays low until the handshake completes, and address and data are held meanwhile.
     - Logic bench with writes requested on successive ref cycles in both phases of the divided clock (not built yet).
