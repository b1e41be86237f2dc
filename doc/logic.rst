Control logic
=============

The control logic ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``, one module a file.
It divides ``ref`` by two and runs its sequencer on the 62.5 MHz logic clock.
At cold start it calibrates the tail at band 8, searches the band by counting ``fb``, calibrates again in the chosen band and closes the loop.
A lock detector then watches the PFD's lock window, steps one band where the loop cannot reach 4.0 GHz, and reports loss of lock.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - ``pll_ctrl``
     - Top level, the divide-by-two, reset synchronisers and input synchronisers
   * - ``sequencer``
     - Cold start, calibration, band search, lock detector and band retry
   * - ``register_port``
     - Host port on ``ref``, write handshake and the configuration registers
   * - ``edge_counter``
     - Counters on both edges of ``fb`` with their window synchronisers
   * - ``synchroniser``, ``reset_synchroniser``
     - Two-flop level synchroniser, and a reset that releases on a clock edge

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Meaning
   * - ``ref``
     - in
     - 125 MHz reference, divided by two for the logic clock
   * - ``rst_n``
     - in
     - Asynchronous reset, released synchronously in each domain
   * - ``fb``
     - in
     - Divided oscillator clock (125 MHz at lock), both edges counted during band search and the band retry
   * - ``pd_out``
     - in
     - Comparator result, high when the swing reaches the target
   * - ``phase_bad``, ``phase_early``
     - in
     - Lock window flag from the PFD, and high when ``fb`` led (not read by the logic)
   * - ``band[3:0]``
     - out
     - Bank code, 0 the fastest band (about 4.45 GHz) and 15 the slowest
   * - ``tail[4:0]``
     - out
     - Tail code, a higher code giving more current
   * - ``cp_en``, ``vc_hold``
     - out
     - Pump enable, and vctrl held at VDD/2
   * - ``pd_clk``
     - out
     - Comparator clock, one logic cycle high for each decision
   * - ``locked``, ``lost_lock``, ``cal_failed``
     - out
     - Status
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_write``
     - in
     - Register port, sampled on ``ref``
   * - ``reg_rdata[7:0]``, ``reg_ready``
     - out
     - Registered read data, and ready for a write

``ref`` is a keyword in SystemVerilog, so the port is written as the escaped identifier ``\ref`` (with a space after it) and appears as ``ref`` in the netlist.
Every output comes from a flop with an asynchronous reset.

Clocks and resets
-----------------

There are three clock domains:

- ``ref`` at 125 MHz, which holds the register port and the divide-by-two.
- The logic clock, ``ref`` divided by two in a flop, which holds the sequencer and the registers.
- Both edges of ``fb``, which hold the band-search counters.

``rst_n`` asserts every flop at once.
The ``ref`` domain and the logic domain each release it through their own two-flop reset synchroniser.
The ``fb`` domain is cleared by ``counter_run`` from the sequencer instead, which is low in reset and between counts.
It is released only while the window is closed, so every ``fb`` flop holds its value at the release and no recovery race can disturb it.
The counters are therefore zero at the start of every window even when the oscillator does not run.

``phase_bad`` and ``pd_out`` pass through two-flop synchronisers on the logic clock.
The window start and stop cross into the ``fb`` domain through two-flop synchronisers, one on each edge, so the two counters open up to half an ``fb`` cycle apart and their sum resolves single edges.
The count crosses back only after the window has closed and stayed quiet for four logic cycles.
It is then quasi-static, so the flow must treat the path from the ``fb`` counters to the logic clock as a false path or a maximum delay, not as a timed single-cycle path.
The logic clock is made from ``ref``, so the reads from the logic domain into ``reg_rdata`` are timed as synchronous paths.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 9 17 8 34 10 22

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
     - tail code for fallback mode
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

The band and tail codes take nine bits together, so RESULT occupies two addresses.
Unused bits and addresses 6 and 7 read as zero.
A write of CTRL that sets enable from 0, or that sets enable and restart together, starts a cold start.
Clearing enable returns the outputs to their reset state (band 8, the FALLBACK_TAIL code, vctrl held, pump off) and clears ``locked``.
The mode bit, FALLBACK_TAIL and BAND_OVERRIDE are copied when a cold start begins, so a write takes effect at the next cold start and never while the loop is closed.
A new loss of lock wins over a clear of ``lost_lock`` written in the same cycle.
``busy`` is high from the start of a cold start until lock.

FALLBACK_TAIL reset value
~~~~~~~~~~~~~~~~~~~~~~~~~

The reset value is the parameter ``FALLBACK_TAIL_RESET`` in ``pll_ctrl``, which is the one place that holds it.
It is the calibrated code of the worst band at the worst corner, crossings included, plus a margin of two codes for mismatch.
The value is chosen from the calibration results before the core saving is measured, and it is never moved to suit the saving.
The worst calibrated code found is 23, in band 15 at ss, 1.71 V and −40 °C (calibration runs of the startup deck in band 15 at tt, slow_hot, fast_cold and that crossing, schematic), so the value is 25.
Band 15 at ff, 1.71 V and 125 °C was not run.

Cold start
----------

Times are in logic cycles of 16 ns.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Phase
     - Cycles
     - Time
     - Skipped
   * - Fallback tail, band 8, vctrl held, pump off
     - 32
     - 0.51 µs
     -
   * - Calibration at band 8, five steps of eight cycles
     - 40
     - 0.64 µs
     - fallback mode
   * - Band search, four steps of 136 cycles
     - 544
     - 8.70 µs
     - band override
   * - Calibration in the chosen band
     - 40
     - 0.64 µs
     - fallback mode, or after a failed calibration
   * - Close the loop and settle
     - 125
     - 2.00 µs
     -
   * - Lock detector, 32 clean samples
     - 32
     - 0.51 µs
     -
   * - Total
     - 813
     - 13.0 µs
     -
   * - Each band retry (count with the loop closed, 16 cycles held, settle and 32 clean samples)
     - 309
     - 4.94 µs
     -

A cold start with its one retry takes 1122 cycles (18.0 µs), within the specification's 20 µs.
A second retry would take it to 1431 cycles (22.9 µs), so only one is made.
The band-search step is four cycles longer than the architecture's 132, because the count is read four quiet cycles after the window closes and the next trial band depends on it.

Calibration
~~~~~~~~~~~

Calibration is a successive approximation over five steps, from bit 4 down to bit 0.
In each step the trial code (the result so far with the step's bit set) is applied in step cycle 0.
``pd_clk`` is high in step cycle 4, and the synchronised ``pd_out`` is read at the end of step cycle 7.
A low reading means that the trial did not reach the target, so the trial becomes the new result.
The calibrated code is the result plus one, which is the lowest code that reaches the target.
Where the result is 31, code 31 did not reach the target, so ``cal_failed`` is set and FALLBACK_TAIL is applied.
The rest of that cold start then runs as in fallback mode, without the second calibration.
In fallback mode no calibration runs, FALLBACK_TAIL is applied throughout and ``cal_failed`` stays low.

``pd_out`` passes through a two-flop synchroniser, so a decision made on a ``pd_clk`` pulse at logic edge n is first usable at edge n+3.
Calibration must read ``pd_out`` at least three logic edges after ``pd_clk`` rises, inside its eight-cycle step.
The logic reads it four edges after, which leaves one cycle of margin.
The model's comparator output must change only on ``pd_clk`` and hold between pulses, as the latched comparator does on transistors.

Band search
~~~~~~~~~~~

The search is binary over four steps from the most significant bit, starting at band 8, with vctrl held at VDD/2.
Each step applies the trial band in cycle 0, releases the counters in cycle 1, opens the window from cycle 4 to cycle 131 (128 cycles) and reads the count at the end of cycle 135.
At exactly 4.0 GHz the window holds 512 ``fb`` edges, so one count is 0.2 %.
A count below 512 means that the trial band is too slow, so its bit is cleared.
A count of 512 or more keeps it.

The search ends at the slowest band that counted at least 512, and its slower neighbour was always the last trial that counted short.
Both counts are kept, and the band whose count lies nearer to 512 is chosen, the faster one on a tie.
Where every trial counted short, band 0 is chosen without a count of its own, and where every trial counted at least 512, band 15 is chosen.
A BAND_OVERRIDE with its enable set replaces the search with its band code, and also turns off the band retry.

Lock detection
~~~~~~~~~~~~~~

The loop is closed by releasing ``vc_hold`` and enabling the pump, and is left to settle for 125 cycles.
The lock detector then takes one sample of the synchronised ``phase_bad`` each logic cycle.
``locked`` is asserted after 32 clean samples in a row.

While it waits for lock, the detector also counts the bad samples in blocks of 32.
Where 24 or more samples of a block are bad, the loop stays closed and ``fb`` is counted in one band-search step of 136 cycles, with the same counters and window.
The pump has then driven vctrl to the rail nearer 4.0 GHz, so the count says on which side of the band's range 4.0 GHz lies.
A count below 512 means that the oscillator is slow, so the next faster band (band − 1) is applied.
A count of 512 or more applies the next slower band (band + 1).
The sign of ``phase_early`` is not used, because a band that misses 4.0 GHz leaves the phase slipping and ``phase_early`` follows a sawtooth that a block reads either way.
One count is 0.2 %, so a rail within about 8 MHz of 4.0 GHz can give either direction.
For a retry the pump is switched off and vctrl is held for 16 cycles, then the loop is closed again and settles as before.
One retry is made in a cold start, and none beyond band 0 or band 15. Adjacent bands overlap by at least 30 %, so the neighbour holds 4.0 GHz whenever the searched band misses it by less than a band step.
Where the count points beyond band 0 or band 15, the band is kept and the detector waits for its timeout without another count.

Loss of lock is four bad samples in a row after ``locked``.
It clears ``locked`` and sets ``lost_lock``.
Where auto_restart is set a new cold start begins, and otherwise the detector goes back to waiting for lock with the loop closed.
Eight blocks without lock and without a retry (256 cycles) also set ``lost_lock`` and restart where auto_restart is set.
This is the case of an oscillator held fast at the pump limit, in which ``locked`` must stay low and ``lost_lock`` must still set.

Register writes
---------------

The register port is sampled on ``ref`` and crosses to the 62.5 MHz domain through a toggle handshake.
A write is accepted on a rising edge of ``ref`` that finds ``reg_write`` and ``reg_ready`` high.
``reg_ready`` stays low from that write until the handshake completes, and the host holds address and data meanwhile.
``reg_ready`` is low in reset and rises on the first ``ref`` edge after the port's own reset synchroniser releases, so a write made while the port is still in reset is never signalled as taken.
The handshake passes one synchroniser into the logic domain and one back, and ``reg_ready`` was low for seven to eight ``ref`` cycles a write in the testbench.
The logic bench requests writes on successive ``ref`` cycles, in both phases of the divided clock, and checks that each takes effect.

Oscillator and divider facts
----------------------------

- Tail codes 1 to 3 do not start the oscillator at tt, and codes above about 22 add little current, because the tail mirror leaves saturation (tail-code sweep at tt in band 7, schematic).
- While the oscillator is stopped or starting, the CML dividers can free-run and toggle ``fb`` on their own, so band search must not count ``fb`` before the swing has settled.
- The TSPC divider is dynamic and loses its state when its clock stops for long. Any state is valid once the clock runs again.

Physical design
---------------

We take ``pll_ctrl`` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) with ``make flow``.
It runs ``flow/flow.tcl``, which builds in a fresh ``build/flow/`` with ``flow/config.mk`` and ``flow/pll_ctrl.sdc`` and then writes the power report at typical.
Make reruns it only when the RTL or a flow file is newer than the routed design.
NUM_CORES comes from ``nproc`` and OR_SEED is 1, so a rerun routes the same design.
Note that ``nproc`` gives 1 under ``signoff``, which sets OMP_NUM_THREADS to 1, so the flow bench routes on one thread.

Yosys reads the RTL with ``read_slang`` and synthesises it with ``-noabc``, because otherwise the adders become ripple chains on sky130hd.
The synthesised netlist has 1,008 cells (9,747 µm²).
The die is 180 µm by 180 µm with the core 10 µm inside it, and the routed core is 47 % full.
The flow repairs at two corners, slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``), with 0.1 ns of setup and hold margin.

Two hooks serve the clock tree:

- ``flow/clock_root.tcl`` runs after synthesis. It puts a buffer (``logic_clock_root1``) after the divide-by-two flop and reads the SDC again, so that the logic clock starts at the buffer's output. The tree builder crashes on a generated clock at a divider's own output.
- ``flow/clock_tree.tcl`` replaces the flow's repair after the tree. It reads the SDC again once the tree is built, so that the register port's budgets count from the tree's mean arrival, then repairs timing and legalises.

The flow times both corners in one session, so the divided clock gets the slow corner's latency up to its divider at the fast corner too.
Its repair after the tree therefore ends with hold misses of up to 0.6 ns that the timing at one corner doesn't show (RSZ-0064 in the tree's log).

Clocks and constraints
~~~~~~~~~~~~~~~~~~~~~~

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty, and every delay a derate of 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Clock
     - Defined on
     - Period
     - Note
   * - ``ref``
     - port ``ref``
     - 8.0 ns
     - 125 MHz reference
   * - ``logic_clock``
     - ``logic_clock_root1/X``, ``ref`` divided by 2
     - 16.0 ns
     - Generated clock on the buffer after the divider
   * - ``fb``
     - port ``fb``
     - 7.4 ns
     - Above the top band's 132 MHz at slow_hot, both edges used

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Ports
     - Constraint
     - Reason
   * - ``reg_addr``, ``reg_wdata``, ``reg_write``
     - Input delay 4.0 ns (max) and 0.5 ns (min) on ``ref``
     - The host launches the bus from its own flops on ``ref`` and takes half the period
   * - ``reg_rdata``, ``reg_ready``
     - Output delay 4.0 ns (max) and 0 ns (min) on ``ref``
     - The host captures on ``ref`` and takes half the period
   * - ``pd_out``, ``phase_bad``
     - At most 8.0 ns to the synchroniser's first stage, no hold check
     - Asynchronous, read three logic edges after the synchroniser at the earliest
   * - ``rst_n``
     - At most 8.0 ns to both reset synchronisers, no hold check
     - Asserted asynchronously, released in each domain
   * - ``band``, ``tail``, ``cp_en``, ``vc_hold``, ``pd_clk``, ``locked``, ``lost_lock``, ``cal_failed``
     - At most 4.0 ns from the flop
     - Levels on no clock, which must settle well inside a logic cycle
   * - ``phase_early``
     - None
     - Not read

The register port's delays count from the mean arrival of ``ref`` at the registers once the tree is built, as for a host whose clock is balanced with this tree.
The ``fb`` driver is the divider's ``sky130_fd_sc_hd__inv_4``, every other input is driven by ``sky130_fd_sc_hd__buf_4``, and every output carries 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 24 22 32

   * - From
     - To
     - Exception
     - Reason
   * - ``window`` (logic clock)
     - ``rise_first`` and ``fall_first`` (``fb``)
     - At most 3.7 ns, no hold check
     - Two-flop synchroniser on each edge, and half an ``fb`` period keeps the two windows on neighbouring edges
   * - ``counter_run`` (logic clock)
     - Clear of every ``fb`` flop
     - At most 16 ns, no removal check
     - Released three logic cycles before the window opens, while every flop holds its reset value
   * - ``rise_count``, ``fall_count`` (``fb``)
     - Logic clock flops
     - At most 16 ns, no hold check
     - Read four logic cycles after the window closes, when the count has stood still for about 30 ns
   * - ``ref``
     - Logic clock, and back
     - None
     - Synchronous, because the logic clock is made from ``ref``

Results
~~~~~~~

The figures come from the ``flow`` bench (``signoff sim`` on a scratch copy of ``signoff/pll.toml`` with the bench's entry, into ``build/work/flow/sim``), which read the design routed by ``make flow`` on the working tree after 18acca9.
The bench reads ``6_final.odb`` with its extracted parasitics at one Liberty corner a session (``ss_100C_1v60``, ``ss_n40C_1v60`` and ``ff_n40C_1v95``), with the 5 % derate.
A second routing of the same sources on a fresh clone, on one thread inside ``signoff sim``, gave the same figures.

At 1.60 V some paths are slower at −40 °C than at 100 °C, so each slow figure is the worse of the two slow corners, and the bench prints the corner that sets it.
Both slow figures of the routed design come from ``ss_n40C_1v60`` (``signoff sim`` on the working tree of 23 December 2026), where ``ss_100C_1v60`` gives 0.905 ns of setup and 0.279 ns of hold slack.

.. list-table::
   :header-rows: 1
   :widths: 40 18 42

   * - Figure
     - Value
     - Where
   * - Worst setup slack, slow
     - 0.344 ns
     - ``reg_addr[0]`` to ``reg_rdata[2]``, at ``ss_n40C_1v60``
   * - Worst hold slack, slow
     - 0.185 ns
     - Removal of the ``ref`` domain's reset at ``reg_rdata``, at ``ss_n40C_1v60``
   * - Worst setup slack, fast
     - 2.862 ns
     - ``reg_addr[0]`` to ``reg_rdata[2]``
   * - Worst hold slack, fast
     - 0.119 ns
     - Removal of the logic domain's reset, and ``fall_first`` to ``fall_window``
   * - Routing DRC and antenna violations
     - 0
     - Router's check and ``check_antennas`` on the final database
   * - Cells, without fill and tap cells
     - 1,136
     - Of which 25 clock buffers and 122 repair buffers
   * - Core area
     - 25,182 µm²
     - Die 32,400 µm²
   * - Logic power at typical (``tt_025C_1v80``)
     - 1.97 mW
     - Flops 0.74 mW, clock trees 0.64 mW, other logic 0.60 mW

The power report assumes OpenSTA's default activity, which ``flow/power.tcl`` sets explicitly: every data input makes 0.1 transitions in each cycle of the fastest clock (``fb`` at 135 MHz), and every clock runs throughout at its constrained frequency.
In lock ``fb`` runs at 125 MHz and the counters are held clear, so the figure errs high.
It is about four times the architecture's estimate of 0.5 mW, mostly in the clock trees and the flops, which every clock edge reaches.

``make flow`` took 147 s on eight threads (301 CPU seconds).
In ``signoff sim`` on a fresh clone the flow bench took 289 s of wall time and 289 CPU seconds on one thread, and about 5 s once the design was routed.
The routing DRC figure covers the router's rules only. KLayout's DRC and LVS of the GDS are not run.

Verification
------------

The RTL is checked by the following commands from the project root.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Command
     - Check
   * - ``verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv``
     - Lint, with a waiver for the captured write-data bits 6 and 5, which belong to no register field, and one for the unread ``phase_early`` port
   * - ``make rtl``
     - Yosys reads the RTL with ``read_slang`` and synthesises ``pll_ctrl`` into ``build/rtl/``, failing on an unresolved module or a latch
   * - ``make reset-test``
     - Icarus reset test, which prints ``reset_unknowns``
   * - ``tclsh tests/logic/run.tcl``
     - Self-checking Icarus testbench against a behavioural environment
   * - ``tclsh tests/logic/fault.tcl``
     - Applies ``tests/faults/band_search_inverted.patch`` to a copy of the RTL and expects the testbench to fail

The reset test starts with every flop and input unknown, drives ``rst_n`` low with the inputs still unknown, and counts the unknown output bits three times: before the clocks run, after 200 ns of running clocks in reset, and 1 µs after a release with quiet inputs.

The testbench's environment is behavioural.
Its oscillator runs at 4300 MHz minus 56.67 MHz per band code (4320 MHz at band 0 in one case), its comparator is latched on ``pd_clk`` and reaches the target from a set tail code, and its lock window reads clean 1 µs after the loop closes where 4.0 GHz lies within ±60 MHz of the band's closed-loop centre.
Where it does not, the closed-loop oscillator sits at the nearer end of that range and ``phase_early`` follows the slip between ``fb`` and ``ref``.
It checks the reset codes, the calibrated, nearer-neighbour, fallback, failed-calibration and band-override cold starts, the band retry after a fast and after a slow miss, loss of lock with and without auto_restart, the oscillator held fast, disable, and writes on successive ``ref`` cycles in both phases of the divided clock.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Result (RTL in Icarus, behavioural environment)
     - Value
   * - Failed checks of the testbench
     - 0
   * - Lock time, calibrated mode, from the enabling write
     - 13.06 µs
   * - Lock time, fallback mode
     - 11.78 µs
   * - Lock time, calibration failed
     - 12.42 µs
   * - Lock time, one band retry
     - 18.01 µs
   * - Unknown output bits in the reset test
     - 0
   * - Failed checks with the band-search fault applied
     - 20
   * - Generic Yosys cells (flops)
     - 937 (166)

These figures come from RTL simulation and generic synthesis.
The logic bench runs the same RTL against the model in ngspice, and the flow's figures are under Physical design.
