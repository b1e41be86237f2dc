rosewood-tank datasheet
=======================

rosewood-tank is a 4.0 GHz integer-N charge-pump PLL for SKY130, delivered as hard IP to clock a wide stacked-memory PHY.
It multiplies a 125 MHz reference by 32.
The IP has two parts: the analog macro ``pll``, hand-written SPICE of the PDK's devices, and the control logic ``pll_ctrl``, synthesisable SystemVerilog that sets the macro's codes and runs its cold start.

A tri-state PFD with a reset delay drives a charge pump with a replica amplifier, which feeds a passive third-order filter of res_high_po and cap_mim_m3_1.
The oscillator is a complementary cross-coupled LC core tuned by a 16-band capacitor bank and inversion-mode varactors.
Two CML dividers, a TSPC divider and a static divider by four bring it down to the 125 MHz feedback clock ``fb``.
A CML buffer drives the 4.0 GHz output, and a peak detector with a clocked comparator tells the logic whether the swing has reached its target.

The oscillator's tail current is set by a 5-bit binary array.
In calibrated mode the logic sets the tail, band by band, at the knee between the current-limited and voltage-limited regimes, where the noise-to-carrier ratio is lowest.
Common practice is a fixed worst-case tail instead, and the IP keeps that as its fallback mode, which holds the code in FALLBACK_TAIL.
We give both modes side by side at every corner below, because the power saved and the jitter paid are what the calibration is for.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply ``vdd``
     - 1.8 V ± 5 % (1.71 to 1.89 V)
   * - Temperature
     - −40 to 125 °C
   * - Reference at ``ref``
     - 125 MHz, rail to rail
   * - Divide ratio
     - 32
   * - Output at ``outp``, ``outn``
     - 4.0 GHz differential CML into 100 fF per side
   * - Bias current into ``iref``
     - 20 µA
   * - Logic clock
     - 62.5 MHz, ``ref`` divided by two inside ``pll_ctrl``

The sign-off judges every figure at three corners.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - slow_hot
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - fast_cold
     - ff
     - 1.89 V
     - −40 °C
     - low

The coil is not drawn.
The netlist holds it as a pi model of 1.4 nH whose series resistance is a fixed 3.52 Ω, so every figure holds for Q = 10 at 4 GHz at every corner and temperature, and none covers a coil whose loss moves.

Ports
-----

The first group faces the chip.
The second group connects ``pll_ctrl`` to ``pll`` and is not meant to be driven from elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 18 30

   * - Port
     - Block
     - Direction
     - Domain
     - Meaning
   * - ``vdd``, ``vss``
     - ``pll``
     - supply
     - analog
     - 1.8 V supply and ground
   * - ``ref``
     - both
     - in
     - ``ref``
     - 125 MHz reference, to the PFD and to the logic
   * - ``iref``
     - ``pll``
     - in
     - analog
     - 20 µA bias current from the chip, mirrored into the tail array, dividers, detector and buffer
   * - ``outp``, ``outn``
     - ``pll``
     - out
     - 4.0 GHz
     - CML output
   * - ``rst_n``
     - ``pll_ctrl``
     - in
     - asynchronous
     - Reset, released synchronously in each clock domain
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_write``
     - ``pll_ctrl``
     - in
     - ``ref``
     - Register port, sampled on ``ref``
   * - ``reg_rdata[7:0]``, ``reg_ready``
     - ``pll_ctrl``
     - out
     - ``ref``
     - Registered read data, and high when a write can be taken
   * - ``locked``, ``lost_lock``, ``cal_failed``
     - ``pll_ctrl``
     - out
     - logic clock
     - Status, also readable in STATUS
   * - ``band[3:0]`` of ``pll_ctrl``, ``b3`` to ``b0`` of ``pll``
     - both
     - ``pll_ctrl`` to ``pll``
     - logic clock
     - Bank code, 0 the fastest band (about 4.45 GHz at typical) and 15 the slowest
   * - ``tail[4:0]`` of ``pll_ctrl``, ``t4`` to ``t0`` of ``pll``
     - both
     - ``pll_ctrl`` to ``pll``
     - logic clock
     - Tail code, a higher code giving more current
   * - ``cp_en``, ``vc_hold``
     - both
     - ``pll_ctrl`` to ``pll``
     - logic clock
     - Pump enable, and vctrl held at VDD/2 during band search
   * - ``pd_clk``
     - both
     - ``pll_ctrl`` to ``pll``
     - logic clock
     - Comparator clock, one pulse for each decision
   * - ``fb``
     - both
     - ``pll`` to ``pll_ctrl``
     - ``fb``
     - Oscillator divided by 32, counted on both edges during band search
   * - ``pd_out``
     - both
     - ``pll`` to ``pll_ctrl``
     - asynchronous
     - High when the swing reaches the calibration target, latched between ``pd_clk`` pulses
   * - ``phase_bad``, ``phase_early``
     - both
     - ``pll`` to ``pll_ctrl``
     - asynchronous
     - Lock window flag from the PFD, and which edge led (``phase_early`` is not read by the logic)

``ref`` is a keyword in SystemVerilog, so the RTL port of ``pll_ctrl`` is the escaped identifier ``\ref`` (with a space after it), which appears as ``ref`` in a netlist.
``pd_out`` and ``phase_bad`` pass through two-flop synchronisers in the logic.
Every output of ``pll_ctrl`` comes from a flop with an asynchronous reset.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 9 17 8 36 8 22

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0
     - CTRL
     - 0
     - enable
     - 0
     - read and write
   * -
     -
     - 1
     - mode (0 calibrated, 1 fallback)
     - 0
     - read and write
   * -
     -
     - 2
     - restart
     - 0
     - write, reads 0
   * -
     -
     - 3
     - auto_restart on loss of lock
     - 0
     - read and write
   * - 1
     - FALLBACK_TAIL
     - 4:0
     - tail code of fallback mode
     - 25
     - read and write
   * - 2
     - BAND_OVERRIDE
     - 3:0
     - band code
     - 0
     - read and write
   * -
     -
     - 7
     - override enable
     - 0
     - read and write
   * - 3
     - STATUS
     - 0
     - locked
     - 0
     - read
   * -
     -
     - 1
     - lost_lock (sticky)
     - 0
     - read, write 1 to clear
   * -
     -
     - 2
     - cal_failed
     - 0
     - read
   * -
     -
     - 3
     - busy
     - 0
     - read
   * - 4
     - RESULT
     - 3:0
     - band code applied
     - 8
     - read
   * - 5
     - RESULT
     - 4:0
     - tail code applied
     - 25
     - read

Unused bits and addresses 6 and 7 read as zero.
A write is taken only while ``reg_ready`` is high, which it is again once the logic clock has taken the previous write (``doc/logic.rst`` gives the handshake).
A write of CTRL that sets enable from 0, or that sets enable and restart together, starts a cold start.
The mode bit, FALLBACK_TAIL and BAND_OVERRIDE are copied when a cold start begins, so a write takes effect at the next cold start and never while the loop is closed.

Modes
-----

In calibrated mode (mode = 0, the reset value) a cold start calibrates the tail at band 8, searches the band by counting ``fb``, calibrates again in the chosen band and closes the loop.
Calibration keeps the lowest code whose swing reaches the detector's target.
RESULT then holds the band and the tail code in use.
The band and the tail code do not follow the die temperature once the loop is closed.
A die calibrated at room temperature that then warms to 125 °C, or one calibrated at one end of the temperature range that then moves to the other, holds a band that no longer reaches 4.0 GHz (open-loop run at tt and 1.8 V with the extracted bank at tail code 15 over vctrl 0.3 to 1.45 V, outside CI), and the loop loses lock: ``locked`` falls and ``lost_lock`` is set.
A host whose die temperature can move that far while the PLL runs must set auto_restart, which starts a new cold start on loss of lock, or write restart.

In fallback mode (mode = 1) both calibrations are skipped and the tail holds the code in FALLBACK_TAIL throughout, band search included.
The logic also falls back on its own, and sets ``cal_failed``, when code 31 does not reach the target.

FALLBACK_TAIL resets to 25.
That is the calibrated code of the worst band found (band 15 at ss, 1.71 V and −40 °C, code 23, startup deck outside CI, schematic) plus two codes for mismatch, and it was chosen before the core saving was measured.
A chip team that writes a different code should note that every fallback figure below is taken at 25.

Performance
-----------

The table below is written by ``doc/datasheet.tcl`` from the output folder of a sign-off run (``tclsh doc/datasheet.tcl build/signoff/pll`` from the root), and the sentence at its head names that run.
The generator fails on any figure that it cannot find, except those that the benches do not print yet, which it writes as not measured yet and lists under the table.

Every figure comes from one of three kinds of simulation, which its Source column names:

- The bank is drawn, and every bench that holds it simulates its layout as Magic extracts it (capacitance only), with the other blocks as schematics. The osc, buffer and loop benches are of this kind.
- The pump bench holds no bank and is schematic.
- The gain and model benches fit the behavioural model to those transistor blocks at each corner and then run the model. Their figures are the model's.

Random jitter and phase noise are estimates.
ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench builds them from the oscillator's impulse sensitivity function and the ``.noise`` of the blocks at their bias points, with the pump and PFD noise shaped by the fitted loop.
The jitter of a noiseless transient is never given as random jitter.

Notes on the rows:

- Analog power is the supply power of the loop bench's transistor run in lock at the calibrated code. Its fallback figure is the same lock state with the tail at FALLBACK_TAIL, averaged over one reference cycle.
- Logic power is OpenSTA's report on the routed ``pll_ctrl`` with its extracted wiring, at the kit's typical Liberty corner (1.8 V, 25 °C). Its activity is assumed, not simulated: 0.1 transitions on every data input in each cycle of the fastest clock, and every clock running throughout. It is one figure, added to the analog power in every column.
- The figure of merit is FOM = 10 log10((σ / 1 s)² · (P / 1 mW)) dB, with σ the random jitter and P the total power. Lower is better.
- Lock time runs from the enable write to ``locked``, on the fitted model with ``pll_ctrl`` co-simulated.
- Loop bandwidth is the open-loop unity-gain frequency in the band that holds 4.0 GHz.
- The sign-off takes ten mismatch samples with fixed seeds for the static phase error and the duty cycle at each corner. The table gives the worst sample, the one nearest its limit.
- The pump bench holds no oscillator, so its spur and static phase error do not depend on the mode, and one figure fills both columns. The spur is taken at 220 MHz/V, the top of the oscillator gain range.
- The buffer and osc benches hold the oscillator at tail code 15 and are not run at FALLBACK_TAIL, so their fallback columns repeat the figure taken at code 15. The model bench does measure tuning curves at FALLBACK_TAIL, but only from 0.33 to 0.67 of VDD, short of the 0.45 and 1.35 V ends that define the band edges, and it prints neither band edges nor a gain at 4.0 GHz for that code. The larger swing at FALLBACK_TAIL lowers every band: at typical and vctrl = 0.9 V, code 25 runs 41 MHz (band 15) to 75 MHz (band 0) below the calibrated code 16 in the model bench's transistor points of the clean-clone CI run on 571d6ca (extracted bank). Band search runs at the code that the mode applies, so it chooses its band for that code.

The Limit column gives the specification's limit for each figure and its stretch goal where it has one.
A limit applies at every corner unless it names one.
The power limit and its stretch hold at tt.
The range of the oscillator gain is a row of the project's own, not of the specification.
Fallback figures are printed for this datasheet and have no limit.

.. datasheet performance start

.. Generated by doc/datasheet.tcl from a sign-off output folder. Edit the generator, not this block.

The figures come from the sign-off output ``build/signoff/pll`` of commit ``508dda0``, whose values.csv was written at 2026-12-24 00:25 UTC.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 8 8 8 8 8 20

   * - Figure
     - Limit
     - tt calibrated
     - tt fallback
     - slow_hot calibrated
     - slow_hot fallback
     - fast_cold calibrated
     - fast_cold fallback
     - Source
   * - Analog power (mW)
     - ≤ 40 at tt, stretch ≤ 30 at tt
     - 15.12
     - 17.35
     - 13.88
     - 15.78
     - 16.54
     - 19.09
     - loop bench, transistors in lock with the extracted bank
   * - Logic power (mW)
     -
     - 1.97
     - 1.97
     - 1.97
     - 1.97
     - 1.97
     - 1.97
     - flow bench, routed logic at the typical Liberty corner, one figure for every column
   * - Total power (mW)
     -
     - 17.09
     - 19.32
     - 15.86
     - 17.75
     - 18.51
     - 21.06
     - sum of the two rows above
   * - Random jitter, 10 kHz to 62.5 MHz (ps rms)
     - ≤ 1.5, stretch ≤ 1.2
     - 0.221
     - 0.211
     - 0.234
     - 0.209
     - 0.204
     - 0.204
     - model bench, estimate
   * - Phase noise at 1 MHz (dBc/Hz)
     -
     - -113.9
     - -113.8
     - -112.1
     - -114.4
     - -114.3
     - -114.0
     - model bench, estimate
   * - Phase noise at 10 MHz (dBc/Hz)
     -
     - -127.4
     - -128.8
     - -130.0
     - -128.1
     - -128.6
     - -129.2
     - model bench, estimate
   * - Figure of merit (dB)
     -
     - -240.8
     - -240.7
     - -240.6
     - -241.1
     - -241.1
     - -240.6
     - random jitter and total power, estimate
   * - Lock time from cold start (µs)
     - ≤ 20
     - 13.06
     - 11.78
     - 13.26
     - 11.78
     - 13.06
     - 11.78
     - model bench, fitted model with the logic
   * - Loop bandwidth (MHz)
     - 1.5 to 4.5
     - 2.71
     - 2.25
     - 1.60
     - 2.25
     - 2.88
     - 2.58
     - gain bench (calibrated) and the model bench's jitter budget (fallback), fitted gains
   * - Phase margin (degrees)
     - ≥ 55
     - 67.3
     - 72.2
     - 69.2
     - 73.1
     - 66.0
     - 70.6
     - gain bench (calibrated) and the model bench's jitter budget (fallback), fitted gains
   * - Reference spur (dBc)
     - ≤ -40
     - -63.4
     - -63.4
     - -62.2
     - -62.2
     - -62.3
     - -62.3
     - pump bench, schematic, both modes
   * - Static phase error under mismatch (ps)
     - ≤ 50
     - 12.46
     - 12.46
     - 15.18
     - 15.18
     - 9.04
     - 9.04
     - pump bench, schematic, worst sample, both modes
   * - Duty cycle under mismatch (%)
     - 47 to 53
     - 49.75
     - 49.75
     - 49.66
     - 49.66
     - 49.80
     - 49.80
     - buffer bench at tail code 15, extracted bank, worst sample
   * - Lowest band frequency (MHz)
     - ≤ 3900
     - 3556.6
     - 3556.6
     - 3370.6
     - 3370.6
     - 3728.6
     - 3728.6
     - osc bench at tail code 15, extracted bank
   * - Highest band frequency (MHz)
     - ≥ 4100
     - 4416.9
     - 4416.9
     - 4232.4
     - 4232.4
     - 4568.5
     - 4568.5
     - osc bench at tail code 15, extracted bank
   * - Oscillator gain at 4.0 GHz (MHz/V)
     - 110 to 220 (project row)
     - 166.1
     - 166.1
     - 157.0
     - 157.0
     - 126.6
     - 126.6
     - osc bench at tail code 15, extracted bank

Every figure of the table was measured in this run.

.. datasheet performance end

Open items
----------

These conditions lie inside the operating range but outside the three corners, and they are open in the sign-off's list of open items:

- At ss, 1.71 V and −40 °C the calibrated code sits more than one code above the knee, because the calibration target follows temperature and not the supply.
- At ss, 1.71 V and −40 °C, and at ff, 1.71 V and 125 °C, the varactors' curve moves off the centre of each band and the band that the search chooses misses 4.0 GHz (``doc/crossings.rst``). Lock there depends on the band retry, which was not run at these crossings. At ff, 1.71 V and 125 °C the gain bench's lock point in the searched band has a bandwidth and phase margin under their limits.
- With the passives of the other corner the calibrated code sits up to about 1.4 codes from the knee, because the target does not follow the coil's loss.

These limitations hold at the three corners too, and are open in the same list. Their figures come from the clean-clone CI run on 508dda0, the table's run:

- The random jitter is an estimate from the oscillator's impulse sensitivity, the pushing of its tail current and the devices' ``.noise`` (extracted bank). Every baseband source behind the tail node is converted through the pushing of ±40 µA steps into the tail node, −56.9, −46.3 and −52.2 MHz/mA at the calibrated point at tt, slow_hot and fast_cold, and a 10 MHz sine into the tail node reads within 0.27 dB of that conversion at every corner. The gate-line filter's resistor is silent in the budget's ``.noise`` runs. In a scratch ``.noise`` deck of the bias and tail at tt it gave 12.5 % of the tail current's noise power at 1 MHz and 0.4 % at 10 MHz, and it is not yet counted.
- In the budget's sweep at tt over codes 13 to 19 around the knee (15.76), L falls by about 0.27 dB a code at 1 MHz with no minimum near the knee, while the oscillator's figure of merit stays within 0.06 dB at 1 MHz and 0.34 dB at 10 MHz. Code 19 is 0.74 dB quieter at 1 MHz and 0.55 dB at 10 MHz than the calibrated code 16, for 0.71 mW more core power. What the calibration buys is power at an unchanged figure of merit: 31.3 % less core current than FALLBACK_TAIL at tt (model bench, model fitted on the extracted bank), and 2.2 mW less power in lock (loop bench, 15.12 against 17.35 mW, extracted bank).
- The loop bench's ten cycles on transistors start before the loop has settled (drift of 5.3 to 12.4 ps, against the 3 ps that the design review asks), and the lock bench ends with a phase trend of −44.1 ps over its last ten cycles, with its largest phase error at 46.3 ps of the 50 ps limit (extracted bank). Their step and phase figures are read on a loop that is still moving.

The logic's slow setup and hold slacks are the worse of ``ss_100C_1v60`` and ``ss_n40C_1v60``, and both come from ``ss_n40C_1v60`` (0.344 and 0.185 ns).

Plots
-----

``plots/make_plots.tcl``, ``plots/bode.tcl``, ``plots/phase_noise.tcl``, ``plots/phase_noise_code.tcl`` and ``plots/bank_layout.py`` make the plots, and the README names the run that each was made from (the clean-clone CI run on 508dda0 for all but the layout).

.. datasheet plots start

.. Generated by doc/datasheet.tcl from the files in plots/. Edit the generator, not this block.

.. figure:: ../plots/phase_noise_tt.png

   Phase noise by source at typical, calibrated against fallback mode (model bench, estimate)

.. figure:: ../plots/phase_noise_code.png

   Phase noise against tail code (model bench, estimate)

.. figure:: ../plots/tuning_curves_tt.png

   Tuning curves at typical (osc bench, extracted bank)

.. figure:: ../plots/lock_tt.png

   Lock transient of the whole transistor loop at typical (lock bench, extracted bank)

.. figure:: ../plots/cold_start_tt.png

   Cold start of the model at typical (logic bench, model)

.. figure:: ../plots/bode.png

   Open-loop Bode plot at the three corners (gain bench, model with bench-fitted gains)

.. figure:: ../plots/bank_layout.png

   Layout of the bank, turned a quarter with the tank end on the right (drawn in Magic)

.. datasheet plots end
