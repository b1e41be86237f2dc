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
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from the oscillator's impulse sensitivity function (ISF) and the devices' ``.noise``.
The deck is the oscillator of ``fit::tuning``: ``circuits/vco.spice`` with the extracted bank, both CML dividers, the output buffer and the peak detector on the tank, the bias block, code lines behind 1 kΩ and vctrl from a source.

``oscnoise::measure`` makes three ngspice runs at one band, tail code and vctrl.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - reference
     - the oscillator without kicks at the 5 ps frequency step, as long as the kicked run would be at 3.5 GHz
   * - kicked
     - the same oscillator at 1/200 of its period, with 24 kicks from 12 ns on, six cycles apart
   * - noise
     - at 24 bias points, ``.noise`` from 1 kHz to 100 MHz and at the tank frequency, and an ``.ac`` run of a current into the tail node, all in one process

The reference's frequency, corrected for the trapezoidal rule's lag of (ωh)²/12 at its step, places the kicks and sets the kicked run's step.
It reads within 0.03 MHz of the kicked run.

Kicks
~~~~~

Each kick is a triangle of current from n to p with 2 ps rise and fall, carrying 20 fC.
At tt in band 6 at code 16 that is 1.8 % of the tank's charge swing C·A = 1.107 pC, with C from the frequency and the coil's 1.4 nH and A the differential amplitude.
Successive kicks fall a golden share of a cycle later in the cycle, which spreads them evenly for any count.
On an exploration deck with kicks seven cycles apart, 40 fC gave the same ISF rms as 20 fC to 0.1 %.

Every zero crossing of v(p) − v(n) in the kicked run is paired with the reference's, and their time difference gives the phase, an advance being positive.
Successive crossings are averaged in pairs, so that an offset of the tank's DC level cancels.
A line fitted over the twelve cycles before the first kick removes the two runs' different lag.
The rest is fitted by least squares as a step for each kick plus a term that decays with the amplitude, whose time constant (0.53 ns at code 16) is shared by all kicks.
The step over the kick's charge is h(x) in rad/C, where x is the kick's phase, 0 a quarter cycle after the rising zero crossing (the positive peak of a sine), and a Fourier series of five harmonics through the 24 samples gives h at the bias points.

Against a reference at the kicked run's own step (an exploration run with zero-charge kicks), the ISF rms moved by 0.35 % and L(1 MHz) by 0.08 dB.
Bias settling of the tail node and the varactor gates follows the amplitude with about 4 ns, which six cycles between kicks can't resolve.
Fitted as a second mode with kicks seven cycles apart and the fine reference, it adds about 2 % to the ISF's rms, and it is left out.

Bias points
~~~~~~~~~~~

The bias points are spaced evenly over the kicked run's last whole cycle, five cycles after its last kick.
At each point p and n are held by sources at the cycle's values, and the tail node is held through 1 H to a source at its value, so its DC value is the cycle's and it moves freely at every noise frequency.
vctrl stays on its source.
The noise output is half the difference of the currents into the two holding sources, the floating current that a kick stands for.
Flicker (the ``1overf`` part of each device) is read at the offset frequency, and every other mechanism at the tank frequency, where the bank's MIM capacitors pass the noise of the varactor gates' resistors and the switches, and where the coil's series resistance gives the short-circuit current of its parallel equivalent.
At code 16, in an earlier version that took the points before the first kick, 48 points gave L(1 MHz) within 0.01 dB of 24, and 100 H in place of 1 H gave the same figures.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - nmos_pair, pmos_pair
     - the core's cross-coupled pairs
   * - tail
     - the tail array with its switches and reference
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

Each device d contributes

.. math::

   S_{\phi,d}(f) = \frac{\overline{h^2 S_{w,d}}}{(2\pi f)^2}
                 + \frac{\left[\,\overline{h\, s_d \sqrt{S_{f,d}(f)}}\,\right]^2}{(2\pi f)^2}

where the bars are means over the cycle's bias points, S_w and S_f are the device's single-sided white and flicker densities in A²/Hz, and S_φ is single-sided in rad²/Hz.
A source is the sum of its devices, which are uncorrelated, and L = S_φ/2.
With Γ = q_max·h this is the white and 1/f³ result of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998): L = Γ_rms² (i²/Δf) / (2 q_max² Δω²) for white noise and L = c₀² (i²/Δf) / (8 q_max² Δω²) for flicker with c₀ = 2·mean(Γ), each with the noise's modulation folded into Γ.
s_d is the sign of the device's transfer to the tank, which the form needs where the transfer changes sign over the cycle.
It is +1 for the devices on the tank and the sign of the tail node's ``.ac`` transfer for the tail, the bias and the lines, whose noise reaches the pair through the tail node.

What it leaves out
~~~~~~~~~~~~~~~~~~

- Common-mode kicks, and every path through the tank's common mode. The ISF's pushing of a current into the tail node, mean(h·a)/2π, is 21.3 MHz/mA at code 16, while the reference runs' frequencies fall by 8.55 MHz a code from code 13 to 19, about 63 MHz/mA at 135 µA a code. The tail and bias flicker may therefore be up to 9.5 dB higher than the table gives.
- Cyclostationary noise at the tail node through its capacitance near twice the tank frequency, which the white reading at the tank frequency does not see.
- Noise near the harmonics and at low frequency that differs from the noise at the tank frequency. The white density is taken as the same at all of them.
- The slow bias settling after a kick (about 2 % of the ISF's rms), amplitude noise, and its conversion to phase beyond the ISF.
- The cycle's swing on the varactor gates, the bank's switch nodes and the loads' inputs, which keep their DC bias at the bias points.
- The reference current from the chip (an ideal 20 µA), vctrl's own noise (the filter's, which the loop side carries) and supply noise.

Results at typical
~~~~~~~~~~~~~~~~~~

The figures come from ``oscnoise::measure`` and ``oscnoise::code_sweep`` through ``signoff sim`` at tt with the extracted bank, in band 6 at vctrl 0.9 V, on the working tree of 7a5bda1 outside CI. They are estimates.

.. list-table::
   :header-rows: 1

   * - Tail code
     - 16 (calibrated)
     - 25 (FALLBACK_TAIL)
   * - Frequency (MHz)
     - 4001.2
     - 3941.5
   * - Swing, half the differential peak-to-peak (V)
     - 0.979
     - 1.264
   * - Kick over the tank's charge swing
     - 1.81 %
     - 1.36 %
   * - ISF rms, mean and lag behind −sin, times the charge swing
     - 0.768, 0.016, 26.0°
     - 0.746, 0.020, 22.4°
   * - L(1 MHz), L(10 MHz) (dBc/Hz)
     - −96.75, −125.28
     - −96.83, −125.42
   * - L(1 MHz) by source: bias, tail, nmos_pair, pmos_pair, coil, bank, loads (dBc/Hz)
     - −98.0, −102.9, −123.6, −125.0, −125.5, −135.7, −142.9
     - −98.1, −103.0, −125.0, −126.3, −128.1, −138.5, −145.7
   * - Leeson with F = 1, Q = 10, at 1 MHz (dBc/Hz)
     - −126.1
     - −128.6
   * - CPU (s), reference, kicked and noise runs
     - 81.3 (16.7, 56.9, 7.7)
     - 78.0 (17.0, 53.6, 7.4)

The ISF follows −sin with a lag of 22 to 26°, the share that the varactors convert from amplitude to phase, and its mean is under 2 % of its peak.
The coil alone reads 0.7 dB above Leeson's form with F = 1, which is the ISF rms of 0.768 against the 0.707 of a pure sine.
At code 16 the white sources (both pairs, coil, bank and loads) read −119.7 dBc/Hz together at 1 MHz, 5.8 dB above the coil alone, a noise factor of 3.8 in Leeson's form.
Flicker of the bias block and the tail array, converted through the ISF's lag, sets L(1 MHz) and still leads at 10 MHz.

The sweep runs 21 kicks and 16 bias points a code, which read L(1 MHz) at code 16 within 0.1 dB of ``oscnoise::measure``, and its four codes took 277.7 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Tail code
     - 6
     - 8
     - 11
     - 16
   * - Swing (V)
     - 0.385
     - 0.544
     - 0.742
     - 0.979
   * - ISF lag (°)
     - 3.1
     - 10.3
     - 26.3
     - 26.0
   * - L(1 MHz) (dBc/Hz)
     - −109.02
     - −104.90
     - −97.10
     - −96.82

Runs of ``oscnoise::measure`` outside the sweep read −96.50, −96.89 and −96.44 dBc/Hz at codes 13, 19 and 31.
L(1 MHz) has no minimum near the knee in this estimate. It is within 0.5 dB from code 11 to 31 and falls towards the lowest codes, where the ISF's lag and with it the conversion of tail flicker vanish.
Below 10 MHz the free-running noise is set by the bias and tail flicker, and the white noise alone would favour the highest codes.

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

- The gate-bias doublet of the ``gain`` bench, which the ``model`` bench does not measure. Without it the loop reads 70.6 to 73.2° of margin at the six lock points below, where the ``gain`` bench, with it, reads 65.30° at its worst (fast_cold).
- The varactors' load at the corner. ``varactor_load`` keeps its typical value (0.42 pF) at every corner.
- The reference's own noise, supply noise and the 20 µA from the chip.
- The divider's two CML stages and its TSPC stage, the PFD's set path before its output driver, and the CML buffer's input coupling at low frequency. The CML latches and the TSPC stage have no DC state at their switching point, so the divider's share is low by theirs.
- The sampled nature of the loop near f_ref/2, and the reference spur, which is deterministic.
- The static phase error's unequal pulse widths, and the pump's noise outside the overlap of up and dn.

The bench prints ``rj_ps``, ``pn_1mhz_dbc`` and ``pn_10mhz_dbc`` of the calibrated mode and ``rj_fallback_ps``, ``pn_fallback_1mhz_dbc`` and ``pn_fallback_10mhz_dbc`` of the fallback mode, each source's share, the band, code, vctrl, K_vco, bandwidth and margin of each mode's point, and ``cpu_jitter_s`` with its parts.
The calibrated mode runs at the cold start's lock point (its band and code, vctrl over its last 0.5 µs), and the fallback mode at FALLBACK_TAIL in the band that the search chooses at that code, where its fitted curve reaches 4.0 GHz.
It writes ``phase_noise_calibrated.txt`` and ``phase_noise_fallback.txt`` (S_φ by source) into its run folder, and at tt also ``phase_noise_code.txt``, the oscillator bench's code sweep in the lock band with ``pn_code_min`` (the code of least L(1 MHz)) and ``pn_code_offset`` (calibrated code less that code).
``plots/phase_noise.tcl`` plots the two tables of a run folder.

Results
~~~~~~~

The figures come from ``signoff sim signoff/pll.toml model`` at each corner outside CI, on the extracted bank, at tt on the working tree after 3957831 and at slow_hot and fast_cold on the working tree after 2ac05c8. The loop side's code was the same in both. They are estimates.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Band, code, vctrl (V)
     - K_vco (MHz/V), bandwidth (MHz), margin (°)
     - rj (ps)
     - oscillator, pump, filter, divider, pfd, buffer (ps)
     - L(1 MHz), L(10 MHz) (dBc/Hz)
   * - tt, calibrated
     - 6, 16, 0.881
     - 186.0, 2.878, 71.5
     - 0.515
     - 0.490, 0.141, 0.070, 0.014, 0.013, 0.004
     - −105.34, −122.71
   * - tt, fallback
     - 5, 25, 0.821
     - 153.9, 2.387, 72.1
     - 0.621
     - 0.603, 0.131, 0.063, 0.013, 0.012, 0.003
     - −103.20, −122.84
   * - slow_hot, calibrated
     - 3, 16, 0.701
     - 166.8, 2.443, 72.8
     - 0.563
     - 0.534, 0.157, 0.085, 0.020, 0.013, 0.005
     - −104.53, −123.19
   * - slow_hot, fallback
     - 2, 25, 0.738
     - 152.6, 2.245, 73.2
     - 0.512
     - 0.482, 0.152, 0.080, 0.019, 0.012, 0.004
     - −105.20, −124.64
   * - fast_cold, calibrated
     - 10, 15, 0.842
     - 171.9, 2.865, 70.6
     - 0.598
     - 0.583, 0.121, 0.052, 0.012, 0.014, 0.003
     - −103.70, −121.68
   * - fast_cold, fallback
     - 8, 25, 0.895
     - 163.0, 2.730, 70.6
     - 0.694
     - 0.681, 0.119, 0.051, 0.012, 0.014, 0.003
     - −102.24, −120.86

The worst calibrated figure is 0.598 ps at fast_cold, against the specification's 1.5 ps and its stretch of 1.2 ps.
The oscillator's noise, high-passed by the loop, is most of every figure, and the pump is next.
The fallback mode is worse than the calibrated mode at tt and fast_cold and better at slow_hot, where its free-running oscillator reads 1.4 dB quieter at 1 MHz (−98.71 against −97.27 dBc/Hz).
At tt the code sweep gives ``pn_code_min`` = 6 and ``pn_code_offset`` = 10, since L(1 MHz) falls towards the lowest codes in this estimate (section above).

The jitter part took 506, 237 and 241 CPU seconds at tt, slow_hot and fast_cold.
At tt that is 175 s for the two ``oscnoise::measure`` runs, 20 s for the loop side and 311 s for the code sweep, and at the other corners the loop side took 30 and 23 s.

.. image:: ../plots/phase_noise_tt.png
