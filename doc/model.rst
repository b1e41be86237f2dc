Behavioural model
=================

The model is the whole loop in ngspice at behavioural level, closed by the control logic itself.
A Verilog-A oscillator (``model/oscillator.va``, compiled by OpenVAF) gives the divided clock ``fb``, the swing and the phase.
An XSPICE detector with the two-sided lock window (``model/pfd.spice``), a behavioural pump (``model/pump.spice``), the kit netlist of the filter (``circuits/filter.spice``) and a latched comparator (``model/comparator.spice``) close the loop around it.
``pll_ctrl`` runs in Verilator through ``d_cosim``, and ``model/loop.spice`` connects the parts.
The ``model`` bench fits the parameters to the transistors at each corner, and ``model/params_tt.spice`` holds its typical fit for the logic bench.

Building
--------

``make model`` compiles the oscillator into ``build/model/oscillator.osdi`` and builds ``pll_ctrl`` with its register driver into ``build/model/pll_ctrl_cosim.so`` with ``ngspice vlnggen``.
The library is rebuilt whenever a file in ``rtl/`` or ``model/cosim/`` changes.

Because ``vlnggen`` reorders ports, ``d_cosim`` sees one wrapper (``model/cosim/pll_ctrl_cosim.sv``) with one input and one output vector.
Element 0 of a vector is its most significant bit.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, first element first
   * - ``from_spice[5:0]``
     - ``ref``, ``rst_n``, ``fb``, ``pd_out``, ``phase_bad``, ``phase_early``
   * - ``to_spice[25:0]``
     - ``band[3:0]``, ``tail[4:0]``, ``cp_en``, ``vc_hold``, ``pd_clk``, ``locked``, ``lost_lock``, ``cal_failed``, ``reg_ready``, ``reg_write``, ``push``, ``reg_rdata[7:0]``

The wrapper also holds a register driver (``model/cosim/register_driver.sv``), which plays the host on the register port.
It reads its script from ``register_script.hex`` in the run folder and prints each write that the port takes and each value it reads.
Writes follow the port's handshake: address and data are held until ``reg_ready`` is high at a rising edge of ``ref``, and a following write is requested on the very next cycle.
The driver can also wait for ``locked`` to rise or fall, wait for the loop to close, and raise the ``push`` line that disturbs the oscillator in test cases.

.. list-table::
   :header-rows: 1

   * - Operation
     - Code
     - Action
   * - end
     - 0
     - idle for the rest of the run
   * - write
     - 1
     - write data to address, held until taken
   * - read
     - 2
     - wait for ``reg_ready``, set the address, print ``reg_rdata`` after the count of ``ref`` cycles
   * - wait
     - 3
     - wait the count of ``ref`` cycles
   * - locked, unlocked
     - 4, 5
     - wait until ``locked`` is high, or low
   * - push
     - 6
     - set ``push`` to bit 0 of the data
   * - closed
     - 7
     - wait until ``vc_hold`` is low

Each script word holds the operation in bits 31 to 28, the address in bits 26 to 24, the data in bits 23 to 16 and the count in bits 15 to 0.

Equations
---------

The oscillator reads its band code ``band_code`` and tail code ``tail_code`` from the code lines, each bit high above ``supply``/2.
With p = V(push)/``supply``, its frequency in band b is

.. math::

   f = f\_centre_b - f\_span_b \tanh\left(\frac{v_{ctrl} - v\_shift - v\_push \cdot p - v\_centre}{v\_width}\right) + f\_push \cdot p

so a higher vctrl lowers the frequency, as the varactors add capacitance.
Centre and span move linearly with the tail code t away from ``tail_reference``, the calibrated code of the fit:

.. math::

   f\_centre_b(t) = f\_centre_b + f\_centre\_code_b \,(t - tail\_reference), \qquad
   f\_span_b(t) = f\_span_b + f\_span\_code_b \,(t - tail\_reference)

``v_shift``, ``v_push`` and ``f_push`` are zero except in test cases.

The phase is kept as its deviation φ from 2π·``f_reference``·t, with ``f_reference`` = 4.0 GHz:

.. math::

   \frac{d\varphi}{dt} = 2\pi\,(f - f\_reference), \qquad \varphi(0) = 0

The divided clock is a smooth square wave of the phase at the output of the divider chain:

.. math::

   \theta = \frac{2\pi\, f\_reference\, t + \varphi - 2\pi f \cdot divider\_delay}{divider\_ratio}, \qquad
   fb = \frac{supply}{2}\left(1 + \tanh\left(edge\_sharpness \cdot \sin(\theta - divider\_start)\right)\right)

The last term of θ takes the chain's delay back off the present phase at the present frequency, which is exact to first order in the change of frequency over one delay.
``divider_start`` keeps ``fb`` low for its first 3.6 ns, so the detector sees a ``ref`` edge first.

The swing (differential amplitude) follows its settled value ``goal`` with one time constant:

.. math::

   swing\_time \cdot \frac{d\,swing}{dt} = goal - swing, \qquad
   goal = \frac{swing\_ceiling \cdot L}{\left(L^{k} + swing\_ceiling^{k}\right)^{1/k}}, \qquad
   L = swing\_slope\,(tail\_code - swing\_offset)

with k = ``swing_knee``, and ``goal`` = 0 below ``tail_start`` or where L ≤ 0.
L is the current-limited line and ``swing_ceiling`` the voltage-limited ceiling.

The comparator's ``pd_out`` is set to swing ≥ ``swing_target`` ``comparator_delay`` after each rising edge of ``pd_clk``, and holds between pulses.

The detector is a tri-state PFD whose reset follows both outputs by ``pfd_reset_delay``.
Its window samples ``fb`` on ``ref`` delayed by ``pfd_window`` and ``ref`` on ``fb`` delayed by ``pfd_window``.
On the falling edge of ``ref``, ``phase_bad`` takes the inverse of both samples high, and ``phase_early`` the inverse of the ``ref`` sample, so it is high only when ``fb`` leads by more than the window.

The pump sources ``pump_current`` into cp on dn and sinks it on up, gated by ``cp_en``.
The sink rolls off over 20 mV as cp falls past ``pump_low``. The source rolls off as cp rises past ``pump_high``, the pump's top rail, where a clamp term of the same current takes over, so with dn held cp settles at ``pump_high`` as the transistor pump's clamp holds it.
While ``vc_hold`` is high, cp is pulled to ``supply``/2 through ``hold_resistance``.
``varactor_load`` adds the varactors' capacitance on vctrl beside the filter.

The model decks run at reltol 1e-6 with trapezoidal integration and a time step of at most 25 ps, which bounds the lag that a bridge adds to an edge of ``ref`` or ``fb``.
They report the largest phase deviation, because a deviation of 10³ rad is good to about 10⁻³ rad at that tolerance, and the deviation can't be wrapped in a continuous-time model.

What the model leaves out
-------------------------

- Noise of every kind. A run of the model says nothing about jitter.
- The tail code's pull on the frequency between and beyond the two fitted codes, which is taken as a straight line.
- Start-up behaviour beyond a first-order settling, including the time a stopped oscillator takes to start.
- The dividers' behaviour while the oscillator is stopped or starting. The model's ``fb`` runs from the phase at every tail code, whereas the CML dividers can free-run and the TSPC stage loses its state.
- The dependence of the varactors' load on vctrl, which is one fixed capacitor, and the slow settling of the varactor gates' bias after a change of swing or vctrl (about 60 to 100 ns).
- Charge injection, mismatch and finite output resistance in the pump, and the detector's own delays beyond its reset and sampling delays.
- Swing settling, comparator delay, the detector's window and reset delay and the pump's compliance window, which keep their typical values at every corner.

Fits
----

One Tcl script (``model/fit.tcl``, with ``benches/gain.tcl``, ``benches/coldstart.tcl`` and ``benches/settle.tcl``) measures the transistor blocks at the corner that signoff gives it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, fits the model and runs it.
``benches/model.tcl`` runs it as the ``gain``, ``model`` and ``loop`` benches.
Benches share no results, so each measures only what its own run uses.

A tuning point is one short transient of the oscillator with its loads (dividers, buffer and peak detector), started from the DC operating point by a 0.4 pC pulse across the tank, 24 ns long and read over its last 4 ns.
The swing lifts the mean of the AC-coupled varactor gates by up to 20 mV, and the lift decays over about 60 ns, so every curve is fitted against vctrl less the measured gate offset.
Against 150 and 200 ns runs this reads within 1.3 MHz, and the gain is unchanged.
A curve is the tanh of the equations, fitted by Levenberg-Marquardt on at least five vctrl points.
In these runs every static code line comes from its source through 1 kΩ, about the output resistance of the logic's drivers, in place of a kit buffer.
The nine buffers took about 40 % of a tuning run's CPU time, and at tt in band 0 the frequency moved by 0.08 MHz without them.

The ``model`` bench fits f(band, vctrl, code) jointly (D-4).
At the calibrated code, bands 0, 8 and 15 are measured on five vctrl points each and every other band at VDD/2.
The three full bands fix the shared centre voltage and width, and their spans give the span as a quadratic in the band's centre frequency, so one point places each other band.
At FALLBACK_TAIL the same three bands are measured on three points each, and the code's shift of centre and span is a quadratic in the band.
VDD/2 at FALLBACK_TAIL in the search band and its two neighbours gives the core current for ``core_saving_pct`` and checks the shift.
That is 39 or 40 runs a corner in place of 128.
Against all 128 points of the previous full grid, the joint fit is within 1.94, 1.76 and 1.95 MHz at the calibrated code at tt, slow_hot and fast_cold, where the band-by-band fit was within 2.04, 2.77 and 1.55 MHz.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it fits
     - What it runs
   * - ``gain``
     - calibrated code (the sequencer's trials), band search at VDD/2, the chosen band's curve on five points (four runs and the search's point), pump current at the lock point, varactor load and gate-bias doublet from two runs with and without a 20 mV step of vctrl
     - ``.ac`` of the kit filter with the measured load on vctrl, then the loop equations below
   * - ``model``
     - swing against tail code in band 8 in the calibration's order and timing, with the detector's decisions, f(band, vctrl, code) from 39 or 40 points as above, divider delay, pump current at VDD/2
     - the cold start with ``pll_ctrl`` co-simulated, from reset to ``locked``
   * - ``loop``
     - calibrated code, chosen band, its curve on five points, divider delay traced in the anchor run, pump current, varactor load
     - the settling run, then ten reference cycles on transistors twice, and the model's run of the same step
   * - ``lock``
     - the chosen band's curve on five points and vctrl trimmed to 4000 ± 0.1 MHz at typical, pump current, varactor load, an anchor run, and two model runs for the filter preset
     - the whole transistor loop for 280 ns from a 1 ns phase error, with the filter preset short of lock by the charge that the error pumps in, then the model's run of the same start to 500 ns

The ``model`` bench places ``swing_target`` halfway between the fitted swings of the two codes where the transistors' decision turns high, so the model calibrates to the transistors' code.
It fails when the model's tail code at lock differs from it.

The open-loop gain of the ``gain`` bench is

.. math::

   L(s) = I_{cp}\, Z(s)\, \frac{K_{vco}}{N s}\, \frac{1 + s\,a\,\tau}{1 + s\,\tau}\, e^{-sT/2}

with N = 32 and T = 8 ns, where Z is the filter's impedance from cp current to vctrl, and a and τ are the fast share and time constant of the oscillator's step response to vctrl (the gate-bias doublet).
The bench prints the unity-gain frequency and margin at the fitted gain and at both ends of the ``osc_gain`` range (110 and 220 MHz/V), and the closed-loop −3 dB frequency.

The ten-cycle runs of the ``loop`` bench start in lock.
vctrl is trimmed on the transistor oscillator to 4000 ± 0.1 MHz by secant steps from the curve (the bench prints ``trim_trials`` and ``trim_error_mhz``).
An anchor run of the whole transistor loop with the pump off then gives the ``fb`` edges, the divider delay and the loop's own frequency, which moves vctrl once more on the curve's slope, because in the loop the varactors' charge under swing comes from the filter.
Every filter node is preset to that vctrl, the varactor gates are preset below their bias by the swing's lift, and the divider's storage nodes start where the anchor's started, because the TSPC stage and div4's flip-flops can settle either way at the operating point.
The runs are made with and without a 200 ps delay of every ``ref`` edge from the second one on, and the phase at the PFD is the nearest ``fb`` rising edge less the ``ref`` rising edge.
The step response is the stepped run's phase less the unstepped run's, edge by edge.
``divide_ratio`` counts tank cycles in each ``fb`` cycle, and ``correction_sign`` is +1 where the step response shrinks.

``step_error_pct`` is the largest difference between the model's and the transistors' phase responses over the compared cycles, as a share of the largest transistor response.
In the ``loop`` bench the responses are the step responses over the ten edges from the step on, and the largest transistor response is the 200 ps step itself.
In the ``lock`` bench the response is each run's phase over the whole run, less its own settled value (the mean of its last ten cycles).

The ``lock`` bench places its 1 ns phase error at the PFD, from the anchor's first ``fb`` edge and the measured delay of the ``ref`` buffer.
Preset at lock, a 1 ns error leaves a tail of about 400 ns with R1 and C1, which would need a run of over 1 µs on transistors.
Two model runs of 0.5 µs, from the lock vctrl and from 20 mV off it, give the filter offset that cancels their phase from 300 to 500 ns, and every filter node starts at the trimmed vctrl plus that offset, about 40 mV at tt.
The error then settles on the loop's fast response within the 280 ns run.
The bench prints the phase trend over the last ten cycles (``phase_trend_ps``) and the model's largest phase after the transistor run's last edge (``model_after_stop_ps``), which show where the run stops.

The model decks run at reltol 1e-6, except the ``loop`` bench's settling run, which stops with a timestep too small there.
It mixes the Verilog-A oscillator with the transistor PFD, pump and filter and runs at reltol 1e-4 with a 200 ps largest step.
Its phase deviation stays under 30 rad, which that tolerance holds to about 3 mrad (0.1 ps).

Logic bench
-----------

The logic bench (``benches/logic.tcl``) runs ``pll_ctrl`` against the model at the typical parameters, one ngspice run per case, and checks each case itself.
It prints ``failures`` (failed checks over all cases), ``reset_unknowns`` (from the reset test in ``tests/reset/``), ``lock_time_us`` for the normal cold start and ``phase_max_rad``, and writes the normal cold start to ``cold_start_tt.txt`` in its run folder for plots (columns ``time_us``, ``band_code``, ``tail_code``, ``vctrl_v``, ``locked``, ``frequency_mhz``, at 1 ns steps).

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Checks
   * - normal
     - enable written through the register port
     - lock within 20 µs, the band nearest 4.0 GHz at VDD/2, the lowest tail code whose swing reaches the target, no ``cal_failed``, 3996 to 4004 MHz in lock, STATUS read back
   * - no_target
     - target at 1.05 times ``swing_ceiling``
     - ``cal_failed`` set, FALLBACK_TAIL used, lock
   * - shifted_curve
     - tuning curve shifted by 0.2 V
     - lock within 20 µs in a band that holds 4.0 GHz
   * - band_retry
     - frequency pushed by the smallest of a half, three quarters and one band step that the searched band can't follow while a neighbour holds 4.0 GHz 0.1 V inside the pump's window, as the loop first closes
     - the searched band is left by one step, lock within 20 µs
   * - lost_lock
     - auto_restart set, frequency pushed up by two band steps after lock
     - ``locked`` falls, ``lost_lock`` sets and reads back, a new cold start relocks within 20 µs, the clear write clears ``lost_lock``
   * - registers
     - three groups of three writes on successive ``ref`` cycles, the first on the first ``ref`` edge after reset, the waits between groups one cycle apart
     - every write taken and read back, writes taken in both phases of the logic clock, ``reg_ready`` back within 16 ``ref`` cycles, no cold start
   * - late_decision
     - target between the swings of codes 20 and 21
     - the first calibration keeps code 21
   * - fallback_mode
     - FALLBACK_TAIL 26, then enable with the mode bit
     - no ``pd_clk`` pulse, tail code 26, lock, no ``cal_failed``

Every case but the register case reads STATUS (reset value 0) before its first write, so that its own writes come after the port has left reset.

A failing case stops the cases after it, and the bench prints their names as not run.
A case on the bench's list of misses runs in full and prints its checks, but its failures are counted in ``listed_failures`` and not in ``failures``, and it stays in ``signoff/pending`` until the design meets it.
A broken logic fails nearly every case at about a minute of CPU each, and the reset test still runs.

A 0.2 V shift of the tuning curve does not take 4.0 GHz out of the band that the search chooses at VDD/2, because the search sees the shifted curve and adjacent bands overlap by more than half.
The retry is therefore forced by pushing the frequency after the search, and the bench reports for the shifted case whether a retry was needed.
On the typical fit of the extracted bank the shifted case is a listed miss.
The search keeps band 7, whose curve reaches 4.0 GHz only at about 0.48 V, 30 mV above the point where the sink rolls off and on the flat end of the curve.
The loop is still acquiring when the lock detector's first block ends, the retry's count reads the oscillator fast, and the retry steps to band 8, which can't reach 4.0 GHz, so the cold start ends without lock.
This is the mechanism of D-12, whose repair gives the retry a direction that resolves a narrow miss.
A step of the curve in vctrl served until the pump's clamp raised its top rail to about 1.5 V, which widened each band's reach, so that no step of 0.5 V took 4.0 GHz out of the searched band and larger steps left the neighbours on the flat ends of the curve.

Results at typical
------------------

The figures below come from the model with the RTL of ``rtl/`` and the typical fit of ``model/params_tt.spice`` (fitted on the extracted bank), in the logic bench of the clean-clone CI run on 8012c06 (``signoff run signoff/pll.toml``).
The eight runs took 201 s of CPU time in all.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Lock (µs)
     - Largest phase deviation (rad)
   * - normal
     - pass, band 6, tail code 16, 4000.030 MHz in lock
     - 13.06
     - 2188
   * - no_target
     - pass, ``cal_failed`` set, FALLBACK_TAIL 25 used
     - 12.42
     - 3774
   * - shifted_curve
     - listed miss, band 7 searched, retry to band 8, no lock
     -
     - 1495
   * - band_retry
     - pass, pushed −53.3 MHz as the loop closes, band 6 then 5
     - 18.01
     - 2188
   * - lost_lock
     - pass, ``locked`` fell 0.10 µs after the push, relock in band 8
     - 13.01 after the loss
     - 6392
   * - registers
     - pass, nine writes taken in both phases of the logic clock and read back, ``reg_ready`` back after 8 to 11 cycles
     -
     - 1360
   * - late_decision
     - pass, the first calibration keeps code 21
     -
     - 1964
   * - fallback_mode
     - pass, no calibration, tail code 26
     - 11.85
     - 3572

The reset test reports no unknown output after reset.

The ``model`` bench fits the model at each corner and runs the normal cold start on it (clean-clone CI run on 8012c06, model fitted to the transistor blocks with the extracted bank).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock (µs)
     - Band, tail code
     - Largest phase deviation (rad)
     - Phase error in lock (ps)
     - Core saving (%)
   * - tt
     - 13.064
     - 6, 16
     - 2188
     - −0.1
     - 32.91
   * - slow_hot
     - 13.064
     - 3, 16
     - 7532
     - 0.1
     - 32.22
   * - fast_cold
     - 13.064
     - 10, 15
     - 1543
     - −15.3
     - 36.65

The calibrated codes and the chosen bands are the transistors' at every corner (startup, gain and loop benches of the same run).
