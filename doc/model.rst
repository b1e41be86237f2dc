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

Oscillator phase noise
----------------------

``benches/oscillator_noise.tcl`` estimates the phase noise of the free-running transistor oscillator by source, and ``model/oscillator_noise.py`` turns its runs into the table that ``model/jitter.py`` reads.
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from the oscillator's impulse sensitivity function (ISF), the pushing of its tail current and the devices' ``.noise``.
The deck is the oscillator of ``fit::tuning``: ``circuits/vco.spice`` with the extracted bank, both CML dividers, the output buffer and the peak detector on the tank, the bias block, code lines behind 1 kΩ and vctrl from a source.
The tail's gate-line filter is in place (``hold`` low), as in the running loop, and the tail node is brought out of the oscillator level so that a current can be injected into it.

``oscnoise::measure`` makes three ngspice runs at one band, tail code and vctrl.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - reference
     - the oscillator without kicks at the 5 ps frequency step, as long as the kicked run would be at 3.5 GHz, followed by steps of current into the tail node
   * - kicked
     - the same oscillator at 1/200 of its period, with 20 kicks from 12 ns on, five cycles apart
   * - noise
     - at 16 bias points, ``.noise`` from 1 kHz to 100 MHz and at the tank frequency, an ``.ac`` run of a current into the tail node, and ``.noise`` of the current into the held tail node from 1 kHz to 100 MHz, all in one process

The reference's frequency over the 4 ns before its steps, corrected for the trapezoidal rule's lag of (ωh)²/12 at its step, places the kicks and sets the kicked run's step.
It also gives the core's supply current, which the code sweep's figure of merit uses.

Kicks
~~~~~

Each kick is a triangle of current from n to p with 2 ps rise and fall, carrying 20 fC.
At the calibrated point at tt (band 6, code 16) that is 1.76 % of the tank's charge swing C·A = 1.138 pC, with C from the frequency and the coil's 1.4 nH and A the differential amplitude.
Successive kicks fall a golden share of a cycle later in the cycle, which spreads them evenly for any count.
On an exploration deck with kicks seven cycles apart, 40 fC gave the same ISF rms as 20 fC to 0.1 %.

Every zero crossing of v(p) − v(n) in the kicked run is paired with the reference's, and their time difference gives the phase, an advance being positive.
Successive crossings are averaged in pairs, so that an offset of the tank's DC level cancels.
A line fitted over the twelve cycles before the first kick removes the two runs' different lag.
The rest is fitted by least squares as a step for each kick plus a term that decays with the amplitude, whose time constant (0.55 ns at code 16) is shared by all kicks.
The step over the kick's charge is h(x) in rad/C, where x is the kick's phase, 0 a quarter cycle after the rising zero crossing (the positive peak of a sine), and a Fourier series of five harmonics through the samples gives h at the bias points.

At tt in band 6 at code 16 and vctrl 0.9 V, 20 kicks five cycles apart with 16 bias points read L(1 MHz) and L(10 MHz) within 0.01 dB of 24 kicks six cycles apart with 24 points, and the ISF rms within 0.2 %.
Kicks four cycles apart leave too few phase samples between kicks, and only 10 of the 20 were read.
Bias settling of the tail node and the varactor gates follows the amplitude with about 4 ns, which the kicks can't resolve.
Fitted as a second mode with kicks seven cycles apart, it adds about 2 % to the ISF's rms, and it is left out.

Pushing
~~~~~~~

Charge kicks across the tank move it differentially and miss the common-mode path by which the tail current moves the frequency.
The noise of the tail current is therefore converted with a pushing measured by injection.
After the part of the reference run that the kicked run is paired with, a source holds the current into the tail node at 0, then +40 µA, then −40 µA, each level for 3 ns after a 0.1 ns ramp and 3 ns of settling.
The frequency over every run of four whole cycles in the three windows is fitted as a line in time, shared by the windows, plus the pushing times each window's current.
The line takes out the slow drift of the varactor gates' bias, and the runs of four cycles average out the dividers' load, which makes single cycles alternate by some 100 kHz at fast_cold.
A fit whose rms residual exceeds 5 % of the step between the two currents fails.

Current injected into the tail node lowers the core's current by as much, so the pushing K of the tail current is minus the slope against the injected current.
In runs of the reference deck outside CI (working tree of 2026-12-23, extracted bank), at tt in band 6 at code 16 and vctrl 0.9 V, K was −54.5 MHz/mA, against −21.3 MHz/mA that the ISF's mean gives through the tail node's transfer to the tank (``isf_pushing_mhz_per_ma``).
The same steps read −55.5 MHz/mA at a 1.25 ps step, and −55.2 MHz/mA with 17 ns windows and a quadratic drift, so 3 ns windows at the reference's 5 ps step are kept.

The sine check below reads the pushing at 10 MHz at the calibrated point of each corner, and ``oscnoise::pushing_response`` reads it at other frequencies and codes outside CI.

Bias points
~~~~~~~~~~~

The bias points are spaced evenly over the kicked run's last whole cycle, five cycles after its last kick.
At each point p and n are held by sources at the cycle's values, and the tail node is held through 1 H to a source at its value, so its DC value is the cycle's and it moves freely at every noise frequency.
vctrl stays on its source.
The noise output is half the difference of the currents into the two holding sources, the floating current that a kick stands for.
Flicker (the ``1overf`` part of each device) is read at the offset frequency, and every other mechanism at the tank frequency, where the bank's MIM capacitors pass the noise of the varactor gates' resistors and the switches, and where the coil's series resistance gives the short-circuit current of its parallel equivalent.

For the baseband current, the 1 H is altered to 1 pH, which holds the tail node at every noise frequency, and ``.noise`` reads the current into the holding source at 1 V/A from 1 kHz to 100 MHz.
Every mechanism of a device behind the tail node is kept, flicker and thermal, each read at the offset frequency.
The amplitude of each device's current is averaged over the points, since the array's gain from its gate to the tail node follows the cycle.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - nmos_pair, pmos_pair
     - the core's cross-coupled pairs
   * - tail
     - the tail array with its switches, reference and gate-line filter
   * - bias
     - the bias block and the cml2cmos diode of ``fit::supplies``
   * - bank
     - every device of the extracted bank
   * - coil
     - the coil's series resistance
   * - loads
     - both CML dividers, the output buffer and the peak detector
   * - lines
     - the code lines' 1 kΩ and the clock line's resistor

Phase noise
~~~~~~~~~~~

A device d on the tank contributes

.. math::

   S_{\phi,d}(f) = \frac{\overline{h^2 S_{w,d}}}{(2\pi f)^2}
                 + \frac{\left[\,\overline{h \sqrt{S_{f,d}(f)}}\,\right]^2}{(2\pi f)^2}

where the bars are means over the cycle's bias points, S_w and S_f are the device's single-sided white and flicker densities in A²/Hz, and S_φ is single-sided in rad²/Hz.
A source is the sum of its devices, which are uncorrelated, and L = S_φ/2.
With Γ = q_max·h this is the white and 1/f³ result of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998): L = Γ_rms² (i²/Δf) / (2 q_max² Δω²) for white noise and L = c₀² (i²/Δf) / (8 q_max² Δω²) for flicker with c₀ = 2·mean(Γ), each with the noise's modulation folded into Γ.

A device behind the tail node (the tail, the bias and the lines) contributes

.. math::

   S_{\phi,d}(f) = \frac{K^2 S_{i,d}(f)}{f^2}
                 + \frac{\overline{h^2 S_{w,d}} - \left[\,\overline{h\, s \sqrt{S_{w,d}}}\,\right]^2}{(2\pi f)^2}

where K is the pushing in Hz/A and S_i the device's single-sided baseband current density in A²/Hz at the offset f.
A current i moves the frequency by K·i, so the frequency's density is K² S_i in Hz²/Hz, and the phase, 2π times its integral, has the density K² S_i / f² with no factor of 2π left.
The second term is the device's white noise near the harmonics.
Its weighted mean, with s the sign of the tail node's ``.ac`` transfer to the tank, is the baseband part that the first term already counts, so it is taken out.

Sine check
~~~~~~~~~~

A sine of 40 µA at 10 MHz into the tail node, from 12 ns on at the 5 ps step, checks the conversion at each corner's calibrated point.
The frequency of every cycle from 17 ns over two periods of the sine is fitted with a quadratic in time, for the slow settling, and a sine and cosine at 10 MHz.
The conversion above turns the sine, a line of power I²/2, into a phase line of K² I² / (2 f²), with K the pushing that the budget used at that point, and the measured line is (Δf/f)²/2 for a deviation Δf.
``sine_error_db`` is the measured line over the predicted one, and the ``pushing_sine_error`` row holds it within 1 dB.
A modulation more than 90° from the pushing's sign fails the check.

What it leaves out
~~~~~~~~~~~~~~~~~~

- The common-mode path of the devices on the tank. The pairs' flicker moves the tail node as the tail's noise does, and only its differential path through the ISF is counted.
- The slow part of the pushing. The steps are read 3 ns after each step, and the varactor gates' bias follows the swing more slowly with the opposite sign, so the pushing at a few MHz is lower than the steps give (table below). The budget's tail share is on the high side there.
- Cyclostationary noise at the tail node near twice the tank frequency, which the white reading at the tank frequency does not see.
- Noise near the harmonics that differs from the noise at the tank frequency. The white density is taken as the same at all of them.
- The slow bias settling after a kick (about 2 % of the ISF's rms), amplitude noise, and its conversion to phase beyond the ISF and the pushing.
- The cycle's swing on the varactor gates, the bank's switch nodes and the loads' inputs, which keep their DC bias at the bias points.
- The reference current from the chip (an ideal 20 µA), vctrl's own noise (the filter's, which the loop side carries) and supply noise.

Results at typical
~~~~~~~~~~~~~~~~~~

The figures come from ``signoff sim signoff/pll.toml model --corner tt`` outside CI, on the extracted bank with the tail's gate-line filter, on the working tree of 2026-12-23 after 7c6d685, at the cold start's lock point (band 6, vctrl 0.8237 V) and at FALLBACK_TAIL in its band. They are estimates.

.. list-table::
   :header-rows: 1

   * - Tail code
     - 16 (calibrated)
     - 25 (FALLBACK_TAIL)
   * - Band, vctrl (V)
     - 6, 0.8237
     - 5, 0.7842
   * - Frequency (MHz)
     - 4008.2
     - 4005.3
   * - Swing, half the differential peak-to-peak (V)
     - 1.011
     - 1.301
   * - Kick over the tank's charge swing
     - 1.76 %
     - 1.36 %
   * - ISF rms, mean and lag behind −sin, times the charge swing
     - 0.762, 0.002, 27.4°
     - 0.760, 0.006, 26.7°
   * - Pushing from the steps, and the ISF's own (MHz/mA)
     - −56.9, −21.6
     - −38.5, −16.6
   * - Tail current noise at 1 MHz and 10 MHz (pA/√Hz)
     - 97.2, 56.8
     - 122.0, 75.9
   * - L(1 MHz), L(10 MHz) (dBc/Hz)
     - −107.86, −132.02
     - −109.25, −132.91
   * - L(1 MHz) by source: tail, nmos_pair, pmos_pair, coil, bias, bank (dBc/Hz)
     - −108.17, −123.70, −125.09, −125.79, −131.55, −135.95
     - −109.57, −124.61, −125.89, −128.00, −131.55, −138.50
   * - L(10 MHz) by source: tail, nmos_pair, pmos_pair, coil, bias (dBc/Hz)
     - −132.79, −143.71, −145.24, −145.79, −176.25
     - −133.62, −144.62, −146.01, −148.00, −176.24
   * - Leeson with F = 1, Q = 10, at 1 MHz (dBc/Hz)
     - −126.4
     - −128.6

The tail current's noise sets L at both offsets.
At code 16, flicker of the array's own group 4 gives 76 % of that noise at 1 MHz, and the channel noise of the filter's series switch (``xsf``) 14 %.
At 10 MHz the switch gives 42 %, the group's flicker 32 % and its thermal noise 20 %.
The bias chain's flicker, which the gate-line filter now holds back, reads −131.6 dBc/Hz at 1 MHz, under 1 % of the total.
The fallback code reads 1.4 dB quieter than the calibrated code at 1 MHz, because its pushing is 3.4 dB lower while its current noise is 2.0 dB higher.

Pushing against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~

``oscnoise::pushing_response`` measured the pushing with steps and with sines of 40 µA in band 6 at vctrl 0.9 V at tt, outside CI, on the header and netlist that ``signoff sim`` wrote for a gain bench run at tt on the same tree with an earlier cut of the gate-line filter (about 200 kΩ), which does not load the tail node.
The error is the sine's line against the level that the steps' pushing predicts.

.. list-table::
   :header-rows: 1

   * - Code
     - Steps (MHz/mA)
     - 3 MHz sine (MHz/mA), error (dB)
     - 10 MHz sine (MHz/mA), error (dB)
   * - 16
     - −54.50
     - −49.89, −0.77
     - −55.92, +0.22
   * - 25
     - −35.71
     - −32.16, −0.91
     - −35.53, −0.04

The modulation lags the current by 2° at 10 MHz and 6 to 8° at 3 MHz.
At 3 MHz the two periods of the read-out span 667 ns, over which the varactor gates' bias settles, so part of the lower reading can be the quadratic that stands for that settling.
Either way the steps' pushing is at most 0.9 dB high at 3 MHz and within 0.25 dB at 10 MHz, so the budget's conversion errs towards more noise.

Code sweep at typical
~~~~~~~~~~~~~~~~~~~~~

The same run swept codes 13 to 19 around the fitted curve's knee at code 15.76, in band 6 at 0.8237 V.

.. list-table::
   :header-rows: 1

   * - Code
     - L(1 MHz) (dBc/Hz)
     - L(10 MHz) (dBc/Hz)
     - FOM at 1 MHz, 10 MHz (dB)
     - Pushing (MHz/mA)
     - Core power (mW)
   * - 13
     - −107.00
     - −131.34
     - 173.44, 177.78
     - −70.06
     - 3.70
   * - 14
     - −107.29
     - −131.57
     - 173.41, 177.69
     - −65.23
     - 3.96
   * - 15
     - −107.59
     - −131.81
     - 173.42, 177.64
     - −60.73
     - 4.21
   * - 16 (calibrated)
     - −107.86
     - −132.02
     - 173.42, 177.58
     - −56.90
     - 4.46
   * - 17
     - −108.10
     - −132.19
     - 173.41, 177.50
     - −53.64
     - 4.71
   * - 18
     - −108.38
     - −132.42
     - 173.47, 177.51
     - −50.39
     - 4.94
   * - 19
     - −108.60
     - −132.57
     - 173.47, 177.44
     - −47.76
     - 5.18

L falls by about 0.27 dB a code at 1 MHz and 0.2 dB a code at 10 MHz, with no minimum near the knee.
The array's flicker current grows with the code while the pushing falls by some 7 % a code, and the second wins.
The figure of merit stays within 0.35 dB over the sweep, so above the knee the extra current buys about as much as it costs.
The calibrated code reads 0.55 dB over the sweep's best at 10 MHz (code 19) and 0.74 dB at 1 MHz, and ``pn_code_offset`` is −3, the sweep's top code.
The six codes besides the calibrated one took 591 CPU seconds.

.. image:: ../plots/phase_noise_code.png

Jitter budget
-------------

``model/jitter.py`` adds the free-running oscillator's phase noise and the loop side's sources, each shaped by the loop, and integrates the sum into random jitter.
The ``model`` bench runs it once for each mode after its cold start, and every figure it gives is an estimate from ``.noise`` and the oscillator's sensitivity, because ngspice has no periodic noise analysis and its devices are silent in a transient.

Loop shaping
~~~~~~~~~~~~

The open loop is the ``gain`` bench's, L(s) = I_cp Z(s) K_vco e^{−sT/2} / (N s) with N = 32 and T = 8 ns, without the gate-bias doublet.
Each source reaches the output through one of three paths:

- the oscillator's own noise and any noise at vctrl through the high-pass 1/(1 + L), vctrl's noise first through the oscillator, S_φ = S_v (K_vco/f)²,
- noise at the detector's inputs through the low-pass L/(1 + L) with gain N, a timing error δt at either input giving 2π·4.0 GHz·δt at the output,
- the buffer's noise, added outside the loop.

The pump's noise current i_n joins the detector's inputs as a phase of 2π i_n/I_cp.
The loop values come from the corner's own runs: K_vco is the slope of the model's fitted curve at the lock point, I_cp the mean of the transistor pump's sink and source currents with cp held there, and Z the ``.ac`` impedance of ``circuits/filter.spice`` from cp current to vctrl, with the idle pump beside it and ``varactor_load`` on vctrl.

Sources
~~~~~~~

``benches/loop_noise.tcl`` makes the loop side's runs at the corner, in decks of its own that include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, from 1 kHz to 100 GHz at 20 points a decade.
The ``.noise`` runs use the default sparse solver, because KLU gives wrong results there.

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - Taken as
   * - oscillator
     - ``oscnoise::measure`` (section above)
     - its total S_φ, through the high-pass
   * - filter
     - ``.noise`` at vctrl of the filter with the idle pump and the varactor load, summed over the filter's devices
     - V²/Hz at vctrl
   * - pump
     - ``.noise`` of the current into a source holding cp at the lock point, up and dn both high; the idle pump's share of the filter run
     - the white part (the mean from 1 to 10 GHz) times d, the rest times d², with d = t_r/T and t_r = 0.33 ns, and the idle share times 1 − d
   * - pfd
     - each side's output held at VDD/2 and its driver's input held low, the pump as its load
     - edge jitter, both sides added
   * - divider
     - the output inverters of ``cml2cmos`` and of ``div4`` (its kit ``inv_4`` alone, driven low) held at VDD/2, each with its next stage as the load
     - edge jitter, both stages added
   * - buffer
     - ``.noise`` of the differential output with its inputs balanced from sources, and its gain at 4.0 GHz
     - σ_t = σ_v / (G·2π·4.0 GHz·A), once a carrier cycle

t_r is the widest overlap of up and dn that the ``pfd`` bench gives at the three corners (327.2 ps at slow_hot, against 238.9 ps at tt and 172.6 ps at fast_cold), so the pump's share is on the high side at tt and fast_cold.
White noise adds an independent charge in every pulse, so its mean current density is d·S, while slow noise changes every pulse's charge alike and counts as d²·S.

An edge held at mid-swing gives its charging current I (the hold's current at the operating point), the node's capacitance C (from the hold's current in ``.ac`` at 1 GHz) and the noise current S_i into the hold.
The edge takes t* = C·VDD/(2I) to reach mid-swing, and its white noise moves the crossing by σ_t² = S_w t*/(2I²), with S_w the mean of S_i from 1 to 10 GHz.
Once a reference cycle this is white timing noise of 2σ_t²/f_ref, and the slow part moves every edge by t*·δI/I.
This is a short, plain estimate of each stage's output edge alone.
The PFD's flip-flop keeps either state with its clock static, so the bench brings each driver's input out of a copy of ``circuits/pfd.spice`` as a port and holds it low, where the armed flip-flop's set path holds it during the edge.
Each analysis runs in its own ngspice process, and each run must find every pull-up's drain current within 5 % of the operating point's, or the bench fails.

A is the tank's differential amplitude that ``oscnoise::measure`` reads at the same point.
The integral runs from 10 kHz to 62.5 MHz, each interval of a 200-point-a-decade grid taken as a power law, and the random jitter is σ_φ/(2π·4.0 GHz).
Each source's share is the jitter that it alone would give (``rj_<source>_ps``), and the shares add in squares to the total.

What it leaves out
~~~~~~~~~~~~~~~~~~

- The gate-bias doublet of the ``gain`` bench, which the ``model`` bench does not measure. Without it the loop reads 70.6 to 73.1° of margin at the six lock points below, where the ``gain`` bench, with it, reads 65.30° at its worst (fast_cold).
- The varactors' load at the corner. ``varactor_load`` keeps its typical value (0.42 pF) at every corner.
- The reference's own noise, supply noise and the 20 µA from the chip.
- The divider's two CML stages and its TSPC stage, the PFD's set path before its output driver, and the CML buffer's input coupling at low frequency. The CML latches and the TSPC stage have no DC state at their switching point, so the divider's share is low by theirs.
- The sampled nature of the loop near f_ref/2, and the reference spur, which is deterministic.
- The static phase error's unequal pulse widths, and the pump's noise outside the overlap of up and dn.

The bench prints ``rj_ps``, ``pn_1mhz_dbc`` and ``pn_10mhz_dbc`` of the calibrated mode and ``rj_fallback_ps``, ``pn_fallback_1mhz_dbc`` and ``pn_fallback_10mhz_dbc`` of the fallback mode, each source's share, the free-running levels of the tail, bias, pairs and coil, the pushing of each mode's point (``pushing_mhz_per_ma``, ``pushing_fallback_mhz_per_ma``) beside the ISF's own, the band, code, vctrl, K_vco, bandwidth and margin of each mode's point, the sine check's ``sine_error_db``, and ``cpu_jitter_s`` with its parts.
The calibrated mode runs at the cold start's lock point (its band and code, vctrl over its last 0.5 µs), and the fallback mode at FALLBACK_TAIL in the band that the search chooses at that code, where its fitted curve reaches 4.0 GHz.
The sine check runs at the calibrated mode's point with that point's pushing.
It writes ``phase_noise_calibrated.txt`` and ``phase_noise_fallback.txt`` (S_φ by source) into its run folder.
``plots/phase_noise.tcl`` plots the two tables of a run folder.

Code sweep
~~~~~~~~~~

At tt the bench measures the free-running oscillator at seven tail codes in the lock band at the settled vctrl, from three codes under the knee of the fitted swing curve to three over it.
The knee is taken as the startup bench takes it, where the lines through the curve's values up to code 12 and from code 26 cross, and the calibrated mode's own run stands for its code.
Every code has its own pushing, so no code is favoured by another's conversion.
The sweep is written to ``phase_noise_code.txt`` with L(1 MHz), L(10 MHz), the figure of merit at both offsets, the pushing, the frequency and the core's power, and the bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pn_knee_code``
     - the knee of the fitted swing curve
   * - ``pn_code_min``, ``pn_code_offset``
     - the code of least L(1 MHz), and the calibrated code less that code
   * - ``pn_calibrated_excess_10mhz``
     - L(10 MHz) of the calibrated code less the sweep's lowest L(10 MHz), at most 1 dB
   * - ``pn_calibrated_excess_1mhz``
     - the same at 1 MHz, with no limit

The figure of merit is FOM = −L + 20 log₁₀(f₀/Δf) − 10 log₁₀(P/1 mW), with P the core's power from the reference run's supply current.
``plots/phase_noise_code.tcl`` plots L(1 MHz), L(10 MHz) and both figures of merit against the code, with the calibrated code marked.

Results
~~~~~~~

The figures come from ``signoff sim signoff/pll.toml model`` at each corner outside CI, on the extracted bank with the tail's gate-line filter, on the working tree of 2026-12-23 after 7c6d685. They are estimates.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Band, code, vctrl (V)
     - K_vco (MHz/V), bandwidth (MHz), margin (°)
     - Pushing (MHz/mA)
     - rj (ps)
     - oscillator, pump, filter, divider, pfd, buffer (ps)
     - L(1 MHz), L(10 MHz) (dBc/Hz)
   * - tt, calibrated
     - 6, 16, 0.824
     - 173.7, 2.685, 71.9
     - −56.90
     - 0.221
     - 0.159, 0.137, 0.067, 0.014, 0.012, 0.004
     - −113.88, −127.37
   * - tt, fallback
     - 5, 25, 0.784
     - 145.3, 2.253, 72.2
     - −38.50
     - 0.211
     - 0.155, 0.128, 0.061, 0.013, 0.011, 0.003
     - −113.77, −128.80
   * - slow_hot, calibrated
     - 2, 16, 1.069
     - 98.1, 1.484, 73.1
     - −46.27
     - 0.234
     - 0.184, 0.129, 0.063, 0.016, 0.010, 0.004
     - −112.11, −130.00
   * - slow_hot, fallback
     - 2, 25, 0.734
     - 153.1, 2.252, 73.1
     - −29.60
     - 0.209
     - 0.117, 0.152, 0.081, 0.019, 0.012, 0.004
     - −114.37, −128.09
   * - fast_cold, calibrated
     - 9, 15, 1.015
     - 170.8, 2.874, 70.7
     - −52.15
     - 0.204
     - 0.154, 0.121, 0.052, 0.012, 0.014, 0.003
     - −114.29, −128.57
   * - fast_cold, fallback
     - 8, 25, 0.854
     - 153.9, 2.578, 70.6
     - −38.54
     - 0.204
     - 0.159, 0.117, 0.049, 0.011, 0.013, 0.003
     - −113.96, −129.25

The worst figure is 0.234 ps, in calibrated mode at slow_hot, against the specification's 1.5 ps and its stretch of 1.2 ps.
The oscillator's noise, high-passed by the loop, is the largest share in every case but the fallback mode at slow_hot, and within it the tail current through the measured pushing.
The pump is next, and leads in the fallback mode at slow_hot.
The gate-line filter keeps the bias chain's flicker, which the pushing multiplies as it does the array's own noise, out of the tail current.

The sine check at each corner's calibrated point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pushing from the steps (MHz/mA)
     - 10 MHz sine (MHz/mA)
     - Lag (°)
     - ``sine_error_db``
   * - tt
     - −56.90
     - −58.37
     - 1.3
     - 0.222
   * - slow_hot
     - −46.27
     - −46.14
     - 0.0
     - −0.025
   * - fast_cold
     - −52.15
     - −53.74
     - 2.5
     - 0.261

The jitter part took these CPU seconds, on a machine that ran other simulations at the same time:

.. list-table::
   :header-rows: 1

   * - Corner
     - Both modes' oscillator runs
     - Loop side
     - Sine check
     - Code sweep, six codes
     - Total
   * - tt
     - 199
     - 21
     - 95
     - 591
     - 907
   * - slow_hot
     - 190
     - 35
     - 87
     -
     - 312
   * - fast_cold
     - 208
     - 27
     - 103
     -
     - 337

One ``oscnoise::measure`` takes about 95 s with the pushing steps.
The 20 kicks five cycles apart and 16 bias points, against 24 kicks six cycles apart and 24 points before, pay for the steps, so a code costs about what it did, and the three codes added to the sweep and the three sine checks are the growth.

.. image:: ../plots/phase_noise_tt.png
