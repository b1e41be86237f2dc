Corner crossings
================

The three corners of the specification pair slow transistors with heat and high passives, and fast transistors with cold and low passives.
Before the corners count as closed, we run every block's shortest bench once more, outside CI, at the crossings that the supply and temperature ranges allow.
These runs simulate the extracted bank with every other block as a schematic, with no mismatch samples, and this note keeps what they showed.

Crossings
---------

The crossings are made from the locked slow_hot and fast_cold corners when the script runs, so they follow the limits file.
A transistor crossing keeps the process and the passives of its corner and takes the temperature, and for ff the supply, of the other corner.
A passive crossing keeps the process, supply and temperature of its corner and swaps the passives.

===============  ==============================================  =======  ======  ===========  ========
Crossing         Made from                                       Process  Supply  Temperature  Passives
===============  ==============================================  =======  ======  ===========  ========
ss_cold          slow_hot at the −40 °C of fast_cold             ss       1.71 V  −40 °C       high
ff_hot_low       fast_cold at the 1.71 V and 125 °C of slow_hot  ff       1.71 V  125 °C       low
ss_passive_low   slow_hot with the passives of fast_cold         ss       1.71 V  125 °C       low
ff_passive_high  fast_cold with the passives of slow_hot         ff       1.89 V  −40 °C       high
===============  ==============================================  =======  ======  ===========  ========

ss_cold and ff_hot_low are exactly the two conditions of the startup bench's crossing rows in CI (slow_hot at −40 °C, and fast_cold at 1.71 V and 125 °C), which is why they keep their corner's passives.
The startup bench therefore runs only at the passive crossings here.

Benches
-------

=============================  =======  ========================
Block                          Bench    Crossings
=============================  =======  ========================
bank, core, coil and tail      osc      all four
tail                           tail     all four
peak detector and comparator   startup  the two passive crossings
dividers                       div      all four
PFD                            pfd      all four
pump                           pump     all four
output buffer                  buffer   all four
filter and loop gain           gain     all four
=============================  =======  ========================

The bias block is in every bench.
The logic has no corners, and the lock, loop and model benches were not run.

``make crossings`` runs ``benches/crossings.tcl``.
It writes ``build/crossings/crossings.toml``, which includes ``signoff/pll.toml`` and adds the four corners, so the library, the benches and any ``layout`` key of that file are used as they stand.
Every run is ``signoff sim build/crossings/crossings.toml BENCH --corner X --out build/crossings/BENCH_X --samples 0 -j 1``, and two run at a time.
The script then reads every run folder, writes ``build/crossings/results.rst`` and rewrites the tables at the end of this note.
``tclsh benches/crossings.tcl gather`` reads the last runs again without simulating.
The script exits with 1 when a run crashed, printed no figures or could not be read, and lists every miss.

How signoff treats a corner that it is given:

- ``--corner`` replaces the corners of every row, so a row held to tt (``startup_core_ratio``) is judged at the crossing too.
- ``--samples 0`` leaves out the mismatch rows (static phase error and duty cycle), so signoff gives them no verdict here. The tables show the nominal run's figure.
- The ``at`` conditions of a row are run at any corner given. The startup bench's crossing rows made each startup run three simulations, at the corner, at the corner and −40 °C, and at the corner, 1.71 V and 125 °C. At ss_passive_low the third repeats the first, and at ff_passive_high the second repeats the first, so about 300 of the bench's 900 CPU seconds went on repeats. The other two are crossings of their own: ss at 1.71 V and −40 °C with low passives, and ff at 1.71 V and 125 °C with high passives.
- The verdicts in the tables are the lines that ``signoff sim`` printed for each row (``row NAME, VERDICT: ...``), copied as printed. The script judges no figure itself. A row that signoff missed or could not measure counts as a miss.

Results
-------

The runs below were made with ``make crossings`` on the tree of commit 584449c (no circuit, bench, layout or configuration file changed between the runs and that commit, and the tables' own header names the commit before it with those files changed).
The 30 runs used 63.0 CPU minutes and took 33 minutes with two runs at a time.
The tables were written again from the same run folders by ``tclsh benches/crossings.tcl gather`` once the script took its verdicts from signoff's own lines, and no bench was run again for that.
Two runs printed no figures, and signoff gave 20 verdicts of missed or not measured, 14 of them on rows that those two runs could not give.
The pfd, div, buffer and tail benches met every row at every crossing.

The first run of the script, on the bank's schematic before the layout (commit 0f1a8d1), found the divider and the knee fit below, which are mended, and the misses that are still open.
Its scratch decks, run apart from the script on copies of the circuits under ``build/crossings/scratch``, used about 16 CPU minutes.

Dividers at 125 °C with low resistors (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- In the first run the div bench found no fb edge at ff_hot_low and ss_passive_low. The 4 GHz stage divided, and the output of the 2 GHz stage stayed balanced, under 1 mV, at a 4.0 GHz input as well, so speed was not the limit.
- The hold latches of ``cml_div2_2g`` had pairs half the width of the first stage's at half its current. With the res_high_po loads at the low corner and the devices hot, the latch ran near a loop gain of one.
- The hold pairs are now 6 µm wide. The chain divides by 32 at all four crossings and at their 125 °C, 1.71 V conditions (delay 0.48 to 0.82 ns), and the row ``div_ratio_fast_hot`` keeps ff at 1.71 V and 125 °C with low resistors in CI.

Knee fit with a stopped code (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ff, 1.71 V and 125 °C with high passives the oscillator did not start at code 6 (7.65 mV), and the post script fitted the current-limited line through it, which read the knee 3.2 codes low (offset +2.619).
- The knee fit now leaves out codes under the 20 mV rest limit and fails with fewer than two running codes on either line. The same condition now reads a knee of 17.55 and an offset of +0.45.

Varactor curve off centre at the transistor crossings (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The varactors' curve is placed by the threshold of the pfet_01v8_lvt, which rises with slow process and with cold, while the gate bias (0.21 VDD) follows the supply alone. At slow_hot and fast_cold process and temperature move the threshold in opposite directions, and at the transistor crossings their shifts add.
- At ss_cold f(VDD/2) lies at 0.82 to 0.90 of every band and the least overlap is 29.12 % (limit 30 %). The search's band 6 spans 3990.1 to 3905.8 MHz over 0.45 to 1.35 V and misses 4.0 GHz (margin −0.090 band step), so the osc post script stops and the run prints no figure. Band 5 holds 4.0 GHz at 192.5 MHz/V. These figures were read by hand with the post script's own procedures from that run's curves.
- At ff_hot_low f(VDD/2) lies at 0.17 to 0.20 of every band. Band 6 flattens to 4005.5 MHz at 1.35 V and misses 4.0 GHz (margin −0.127 band step), and band 7 holds it at 146.3 MHz/V.
- The gain bench, whose own search finds the band that holds 4.0 GHz, locks band 6 at ff_hot_low at 1.044 V, on the flat end of its curve, with 28.3 MHz/V. There the loop's bandwidth is 0.533 MHz and its phase margin 45.94° (limits 1.5 MHz and 55°). At ss_cold it finds band 5 at 146.6 MHz/V, with 2.048 MHz and 66.25°.
- Mends, neither simulated, and both a change to the bank that needs a review. A gate bias from a diode-connected pfet_01v8_lvt replica referred to VDD/2 makes the curve follow the threshold, but at ss_cold it lowers the bias by about 0.37 V, which takes the varactor stress at the pump's 1.65 V rail (1.776 V at ss, 1.71 V and −40 °C here) past 1.95 V unless less swing reaches the gates. Sections with staggered gate biases spread the curve over more of vctrl, at the cost of gain and of tank capacitance that the top band needs.
- These misses are listed in ``signoff/pending`` (``crossing_varactor_centre``).

Calibration target at the passive crossings (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ss_passive_low calibration keeps code 15 against a knee of 16.27 (offset −1.273, limit within one code), and at its −40 °C condition code 17 against 15.57 (+1.432).
- Low resistors lower the coil's series resistance, so the swing rises at every code, while the target, taken from one res_high_po string and a low-threshold diode fed through 126 kΩ, rises much less. The target must follow the coil's loss as well as temperature and supply.
- A passive crossing cannot be a row, because ``at`` sets only the supply, the temperature and parameters, so these misses stay listed (``crossing_passive_knee``).

Pump sink at ff_passive_high (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- In the crossings run the sink current at cp = 0.45 V was 0.9494 of that at 0.9 V at ff_passive_high (limit 0.95), and 0.9517 to 0.9560 at the other crossings. The sink units' Vdsat there is 0.14 V, so the current was lost to their output resistance at L = 0.5 µm and not to triode.
- A first mend lengthened the sink, dummy, replica and bias units alone, to w = 6 µm and L = 0.75 µm. The ratio rose to 0.964 to 0.968, but the static phase error reached 53.2 ps at ss_cold (limit 50 ps) and the spur −49.0 to −54.1 dBc, because the source legs' channel charge no longer matched.
- The source and sink legs are now lengthened together. Every NMOS unit (sink, dummy, replica and bias) is 5 µm by 0.75 µm and every PMOS unit (source, dummy and replica) 10 µm by 0.375 µm, so both have 3.75 µm² of gate and their W/L stay 1 to 4 as before. The width holds vbn within 2 mV of its old value in the pump, because vbn also biases the clamp and the amplifiers' tails, and the top rail moved by 0.4 mV at most.
- A unit alone at 47.5 µA with its bias diode and switch (DC, schematic) gave a ratio of 0.950 at L = 0.5 µm, 0.966 at 0.75 µm and 0.969 at 1 µm (w = 6 µm) at ff_passive_high, with little more beyond 1 µm. We kept 0.75 µm, which doubles a sink unit's gate charge (9.3 to 18.6 fC at tt) where 1 µm would more than triple it.

The pump bench gave the figures below, on the schematic. The corners ran on ``signoff/pll.toml`` with the static phase error's ten samples each. The crossings ran on a copy of ``build/crossings/crossings.toml`` with ``--samples 0``, and ss_cold once more with ``--samples 10``. These runs were made apart from ``make crossings``, so the tables at the end of this note still hold the earlier run.

===============  ==========================  ===============  ==========  ========  ============  ==========
Corner           Static error, worst sample  Offset, nominal  Spur        Top rail  Source ratio  Sink ratio
===============  ==========================  ===============  ==========  ========  ============  ==========
tt               12.60 ps                    −6.44 ps         −67.51 dBc  1.4977 V  1.0183        0.9675
slow_hot         15.48 ps                    −7.83 ps         −66.26 dBc  1.4264 V  1.0166        0.9685
fast_cold        9.16 ps                     −4.53 ps         −66.14 dBc  1.5617 V  1.0208        0.9663
ss_cold          35.83 ps                    −25.15 ps        −61.83 dBc  1.4271 V  1.0004        0.9667
ff_hot_low       not run                     +8.20 ps         −72.15 dBc  1.4147 V  1.0171        0.9656
ss_passive_low   not run                     −10.57 ps        −62.74 dBc  1.4306 V  1.0142        0.9658
ff_passive_high  not run                     −2.14 ps         −68.09 dBc  1.5578 V  1.0234        0.9657
===============  ==========================  ===============  ==========  ========  ============  ==========

- Every pump row is met at the three corners, and the sink ratio is 0.9656 to 0.9685 everywhere.
- The static error moved by about −7 ps at the corners (tt from +0.64 to −6.44 ps) and from −17.1 to −25.1 ps at ss_cold. A sink unit's gate charge doubled while a source unit's grew by half (13.0 to 19.4 fC at tt), and lengthening the sink alone had raised the error further. The switch drivers were not trimmed again.
- In the first run at ss_cold the tenth sample gave no static error. The bench's search alternated between −28.13 and −28.42 ps, where the net charge changed sign (−1.73 and +1.75 × 10⁻¹⁶ C), a step close to its stop tolerance (about 1.6 × 10⁻¹⁶ C), and stopped after six runs. The search now also stops on two runs under 1 ps apart that straddle the zero and takes the zero between them, and the run again with ten samples measured all ten (20.78 to 35.83 ps).
- The gain bench at tt gave a bandwidth of 2.845 MHz and a phase margin of 66.73° with 396.06 µA of pump current, against 2.850 MHz at tt in the clean-clone CI run on 8012c06.
- The runs used about 23 CPU minutes. The loop, lock and model benches, mismatch samples at the other three crossings and the clamp's overshoot after a dn pulse were not run again. The clamp and its bias are unchanged.

Other observations
~~~~~~~~~~~~~~~~~~

- The lock window is 276.7 ps at ss_cold, 3.3 ps inside its 280 ps limit.
- The start-up margin over the target stays at or above 0.37 mV (ss_passive_low at −40 °C), and every stress figure of the startup runs is under 1.95 V.
- For DR-1 the gain bench gives, at 110 MHz/V, 1.654 and 1.806 MHz with 65.53° and 69.23°, and at 220 MHz/V 3.121 and 3.386 MHz with 64.58° and 64.63°, at ss_passive_low and ff_passive_high. At both ends of the gain range and all four crossings the bandwidth stays within 1.583 to 3.386 MHz and the margin at or above 57.17°. Only the fitted gain at ff_hot_low, 28.3 MHz/V, falls out of that range.
- In the first run, ``clk1g``, ``clk500m`` and ``fb`` overshot the 1.89 V supply to 1.960, 1.964 and 1.950 V in the div bench at ff_passive_high. No row reads it.

Not run
~~~~~~~

- The lock, loop and model benches, and the logic.
- Mismatch samples.
- The startup bench at the transistor crossings, which its CI rows cover.

Figures
-------

The tables below are written by ``benches/crossings.tcl`` from the runs in ``build/crossings`` and are replaced at every run.

.. crossings results start

The runs were made on commit 0f1a8d1b98 with 46 changed or new files in the working tree (.ci/run, Makefile, README.md, benches/coldstart.tcl, benches/lock.tcl, benches/logic.tcl, benches/settle.tcl, benches/startup.sp, circuits/bank.spice, circuits/cml_div2_2g.spice, circuits/peak.spice, doc/design_review.rst, doc/failures.rst, doc/model.rst, measure/startup_post.tcl, model/params_tt.spice, signoff/pending, signoff/pll.toml, tests/startup_post.test, benches/crossings.tcl, doc/crossings.rst, doc/layout.rst, layout/, plots/bank_layout.png, plots/bank_layout.py, signoff/bank.toml, tests/cases/crossings_bracket.toml, tests/cases/crossings_config.toml, tests/cases/crossings_figures.log, tests/cases/crossings_figures_garbled.log, tests/cases/crossings_garbled.toml, tests/cases/crossings_limits.toml, tests/cases/crossings_missing_corner.toml, tests/cases/crossings_run.log, tests/cases/crossings_run_no_times.log, tests/cases/crossings_run_unfinished.log, tests/cases/crossings_unclosed.toml, tests/cases/crossings_values.csv, tests/cases/crossings_values_garbled.csv, tests/cases/crossings_values_header.csv, tests/cases/crossings_values_short.csv, tests/cases/startup_knee_faint.txt, tests/cases/startup_knee_one_running.txt, tests/cases/startup_knee_stopped.txt, tests/crossings.test, tests/faults/bank_layout_short_group.patch).
These circuits differed from the commit: circuits/bank.spice, circuits/cml_div2_2g.spice, circuits/peak.spice.
The bank's schematic had the SHA-256 checksum 1864123ae60e117f3180412a8908de5d8098f99b4a3408e5433b34ecef62d74b before and after the runs.
14 runs simulated the bank, from 1 distinct netlist.

===============  =======  ======  ===========  ========================
Crossing         Process  Supply  Temperature  Resistors and capacitors
===============  =======  ======  ===========  ========================
ss_cold          ss       1.71 V  -40 C        high
ff_hot_low       ff       1.71 V  125 C        low
ss_passive_low   ss       1.71 V  125 C        low
ff_passive_high  ff       1.89 V  -40 C        high
===============  =======  ======  ===========  ========================

=======  ===============  ============================================================================  ====  ==========  =====
Bench    Crossing         Conditions                                                                    Exit  Result      CPU s
=======  ===============  ============================================================================  ====  ==========  =====
startup  ss_passive_low   ss_passive_low, ss_passive_low temp=-40, ss_passive_low temp=125 vdd=1.71     1     ran         803.8
startup  ff_passive_high  ff_passive_high, ff_passive_high temp=-40, ff_passive_high temp=125 vdd=1.71  0     ran         802.9
osc      ss_cold          ss_cold                                                                       1     no figures  252.5
osc      ff_hot_low       ff_hot_low                                                                    1     no figures  250.0
osc      ss_passive_low   ss_passive_low                                                                0     ran         231.6
osc      ff_passive_high  ff_passive_high                                                               0     ran         233.0
gain     ss_cold          ss_cold                                                                       0     ran         165.4
gain     ff_hot_low       ff_hot_low                                                                    1     ran         159.2
gain     ss_passive_low   ss_passive_low                                                                0     ran         167.9
gain     ff_passive_high  ff_passive_high                                                               0     ran         171.0
pump     ss_cold          ss_cold                                                                       0     ran         44.7
pump     ff_hot_low       ff_hot_low                                                                    0     ran         39.2
pump     ss_passive_low   ss_passive_low                                                                0     ran         32.9
pump     ff_passive_high  ff_passive_high                                                               1     ran         40.1
pfd      ss_cold          ss_cold                                                                       0     ran         42.6
pfd      ff_hot_low       ff_hot_low                                                                    0     ran         40.3
pfd      ss_passive_low   ss_passive_low                                                                0     ran         38.6
pfd      ff_passive_high  ff_passive_high                                                               0     ran         50.9
div      ss_cold          ss_cold, ss_cold temp=125 vdd=1.71                                            0     ran         40.7
div      ff_hot_low       ff_hot_low, ff_hot_low temp=125 vdd=1.71                                      0     ran         40.5
div      ss_passive_low   ss_passive_low, ss_passive_low temp=125 vdd=1.71                              0     ran         40.9
div      ff_passive_high  ff_passive_high, ff_passive_high temp=125 vdd=1.71                            0     ran         41.6
buffer   ss_cold          ss_cold                                                                       0     ran         11.0
buffer   ff_hot_low       ff_hot_low                                                                    0     ran         10.8
buffer   ss_passive_low   ss_passive_low                                                                0     ran         10.7
buffer   ff_passive_high  ff_passive_high                                                               0     ran         11.1
tail     ss_cold          ss_cold                                                                       0     ran         1.5
tail     ff_hot_low       ff_hot_low                                                                    0     ran         1.5
tail     ss_passive_low   ss_passive_low                                                                0     ran         1.5
tail     ff_passive_high  ff_passive_high                                                               0     ran         1.4
=======  ===============  ============================================================================  ====  ==========  =====

Runs that did not give every figure:

- osc at ss_cold: no figures in ss_cold, osc ss_cold: the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
- osc at ff_hot_low: no figures in ff_hot_low, osc ff_hot_low: the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log

The runs used 63.0 CPU minutes in all, summed from each run's own times.

startup
~~~~~~~

=========================  ==============  =======================  ================================  ===============  ========================  =================================
Figure                     ss_passive_low  ss_passive_low temp=-40  ss_passive_low temp=125 vdd=1.71  ff_passive_high  ff_passive_high temp=-40  ff_passive_high temp=125 vdd=1.71
=========================  ==============  =======================  ================================  ===============  ========================  =================================
trial                      15.0            17.0                     15.0                              15.0             15.0                      17.0
reached                    1.71            1.71                     1.71                              -8.483191e-8     -8.483191e-8              1.154927e-6
calibrated_code            15              17                       15                                16               16                        18
fallback_code              25              25                       25                                25               25                        25
knee_code                  16.27           15.57                    16.27                             15.41            15.41                     17.55
knee_offset                -1.273          1.432                    -1.273                            0.5914           0.5914                    0.4538
target_mv                  845.8           1101                     845.8                             948              948                       677.1
start_calibrated_mv        876.6           1102                     876.6                             967.6            967.6                     707.3
start_fallback_mv          1213            1340                     1213                              1235             1235                      922.3
start_margin_mv            30.76           0.3671                   30.76                             19.53            19.53                     30.14
core_calibrated_ma         2.241           2.273                    2.241                             2.473            2.473                     2.596
core_fallback_ma           3.488           3.176                    3.488                             3.679            3.679                     3.506
core_ratio                 0.6426          0.7157                   0.6426                            0.6722           0.6722                    0.7406
stress_nmos_v              1.667           1.69                     1.667                             1.888            1.888                     1.657
stress_pmos_v              1.438           1.49                     1.438                             1.39             1.39                      1.207
stress_tail_unit_v         0.7186          0.7918                   0.7186                            0.7611           0.7611                    0.6777
stress_varactor_v          1.763           1.776                    1.763                             1.761            1.761                     1.729
stress_varactor_channel_v  1.763           1.776                    1.763                             1.761            1.761                     1.729
stress_varactor_well_v     1.763           1.776                    1.763                             1.761            1.761                     1.729
stress_switch_off_v        1.415           1.348                    1.415                             1.629            1.629                     1.476
stress_switch_on_v         1.722           1.717                    1.722                             1.903            1.903                     1.727
switch_junction_v          0.4113          0.2934                   0.4113                            0.5298           0.5298                    0.5571
stress_vctrl_top_v         1.65            1.65                     1.65                              1.65             1.65                      1.65
stress_vctrl_bottom_v      0.45            0.45                     0.45                              0.45             0.45                      0.45
stress_swing_min_mv        866             1081                     866                               950.9            950.9                     700.5
decision_code              15              17                       15                                16               16                        18
swing_code                 15              17                       15                                16               16                        18
code_gap                   0               0                        0                                 0                0                         0
monotonic                  1               1                        1                                 1                1                         1
stable                     1               1                        1                                 1                1                         1
settle_mv                  4.265           2.914                    4.265                             1.997            1.997                     3.522
swing_mv_6                 313.4           418.2                    313.4                             388.6            388.6                     0.1615
swing_mv_9                 550.8           667.2                    550.8                             616.7            616.7                     297.2
swing_mv_12                729.9           872.5                    729.9                             792.1            792.1                     455.3
swing_mv_14                829.5           976.5                    829.5                             885.4            885.4                     546.2
swing_mv_15                874.7           1021                     874.7                             927              927                       588.8
swing_mv_16                925.1           1067                     925.1                             970              970                       636.4
swing_mv_17                960.1           1102                     960.1                             1004             1004                      670.2
swing_mv_18                997.5           1138                     997.5                             1038             1038                      706.4
swing_mv_19                1033            1171                     1033                              1070             1070                      740.6
swing_mv_20                1068            1204                     1068                              1101             1101                      775.1
swing_mv_22                1130            1262                     1130                              1158             1158                      836.7
swing_mv_26                1243            1365                     1243                              1261             1261                      950.5
swing_mv_31                1349            1467                     1349                              1370             1370                      1071
=========================  ==============  =======================  ================================  ===============  ========================  =================================

=============================  ===============  ============================================================================================
Row                            Crossing         signoff's verdict
=============================  ===============  ============================================================================================
startup_knee_offset            ss_passive_low   missed on the schematic: -1.273 (at least -1, at most 1) at ss_passive_low
startup_knee_offset_slow_cold  ss_passive_low   missed on the schematic: 1.432 (at least -1, at most 1) at ss_passive_low temp=-40
startup_knee_offset_fast_hot   ss_passive_low   missed on the schematic: -1.273 (at least -1, at most 1) at ss_passive_low temp=125 vdd=1.71
startup_knee                   ss_passive_low   met on the schematic: 16.27 (at least 4, at most 27) at ss_passive_low
startup_start                  ss_passive_low   met on the schematic: 30.76 mV (at least 0) at ss_passive_low
startup_start_slow_cold        ss_passive_low   met on the schematic: 0.3671 mV (at least 0) at ss_passive_low temp=-40
startup_start_fast_hot         ss_passive_low   met on the schematic: 30.76 mV (at least 0) at ss_passive_low temp=125 vdd=1.71
startup_core_ratio             ss_passive_low   met on the schematic: 0.6426 (at most 0.8) at ss_passive_low
startup_stress_nmos            ss_passive_low   met on the schematic: 1.667 V (at most 1.95) at ss_passive_low
startup_stress_pmos            ss_passive_low   met on the schematic: 1.438 V (at most 1.95) at ss_passive_low
startup_stress_tail            ss_passive_low   met on the schematic: 0.7186 V (at most 1.95) at ss_passive_low
startup_stress_varactor        ss_passive_low   met on the schematic: 1.763 V (at most 1.95) at ss_passive_low
startup_stress_switch_off      ss_passive_low   met on the schematic: 1.415 V (at most 1.95) at ss_passive_low
startup_stress_switch_on       ss_passive_low   met on the schematic: 1.722 V (at most 1.95) at ss_passive_low
startup_switch_junction        ss_passive_low   met on the schematic: 0.4113 V (at least 0) at ss_passive_low
startup_code_gap               ss_passive_low   met on the schematic: 0 (at most 1) at ss_passive_low
startup_monotonic              ss_passive_low   met on the schematic: 1 (at least 1) at ss_passive_low
startup_stable                 ss_passive_low   met on the schematic: 1 (at least 1) at ss_passive_low
startup_knee_offset            ff_passive_high  met on the schematic: 0.5914 (at least -1, at most 1) at ff_passive_high
startup_knee_offset_slow_cold  ff_passive_high  met on the schematic: 0.5914 (at least -1, at most 1) at ff_passive_high temp=-40
startup_knee_offset_fast_hot   ff_passive_high  met on the schematic: 0.4538 (at least -1, at most 1) at ff_passive_high temp=125 vdd=1.71
startup_knee                   ff_passive_high  met on the schematic: 15.41 (at least 4, at most 27) at ff_passive_high
startup_start                  ff_passive_high  met on the schematic: 19.53 mV (at least 0) at ff_passive_high
startup_start_slow_cold        ff_passive_high  met on the schematic: 19.53 mV (at least 0) at ff_passive_high temp=-40
startup_start_fast_hot         ff_passive_high  met on the schematic: 30.14 mV (at least 0) at ff_passive_high temp=125 vdd=1.71
startup_core_ratio             ff_passive_high  met on the schematic: 0.6722 (at most 0.8) at ff_passive_high
startup_stress_nmos            ff_passive_high  met on the schematic: 1.888 V (at most 1.95) at ff_passive_high
startup_stress_pmos            ff_passive_high  met on the schematic: 1.39 V (at most 1.95) at ff_passive_high
startup_stress_tail            ff_passive_high  met on the schematic: 0.7611 V (at most 1.95) at ff_passive_high
startup_stress_varactor        ff_passive_high  met on the schematic: 1.761 V (at most 1.95) at ff_passive_high
startup_stress_switch_off      ff_passive_high  met on the schematic: 1.629 V (at most 1.95) at ff_passive_high
startup_stress_switch_on       ff_passive_high  met on the schematic: 1.903 V (at most 1.95) at ff_passive_high
startup_switch_junction        ff_passive_high  met on the schematic: 0.5298 V (at least 0) at ff_passive_high
startup_code_gap               ff_passive_high  met on the schematic: 0 (at most 1) at ff_passive_high
startup_monotonic              ff_passive_high  met on the schematic: 1 (at least 1) at ff_passive_high
startup_stable                 ff_passive_high  met on the schematic: 1 (at least 1) at ff_passive_high
=============================  ===============  ============================================================================================

osc
~~~

================  =======  ==========  ==============  ===============
Figure            ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
================  =======  ==========  ==============  ===============
fmin_mhz          none     none        3702.72         3407.27
fmax_mhz          none     none        4470.93         4335.66
overlap_pct       none     none        52.76           43.78
kvco_mhz_per_v    none     none        135.36          177.23
band_4g           none     none        8               4
margin_steps      none     none        0.611           0.973
mid_position_min  none     none        0.398           0.6
mid_position_max  none     none        0.439           0.624
f_lo_b0           none     none        4470.93         4335.66
f_mid_b0          none     none        4405.17         4283.22
f_hi_b0           none     none        4353.67         4204.52
f_lo_b1           none     none        4415.04         4260.68
f_mid_b1          none     none        4350.77         4210.68
f_hi_b1           none     none        4301.05         4134.96
f_lo_b2           none     none        4359.47         4187.73
f_mid_b2          none     none        4296.71         4140.04
f_hi_b2           none     none        4248.75         4067.18
f_lo_b3           none     none        4307.48         4119.96
f_mid_b3          none     none        4246.1          4074.39
f_hi_b3           none     none        4199.76         4004.11
f_lo_b4           none     none        4255.64         4053.73
f_mid_b4          none     none        4195.66         4010.16
f_hi_b4           none     none        4150.89         3942.43
f_lo_b5           none     none        4206.44         3991.39
f_mid_b5          none     none        4147.75         3949.62
f_hi_b5           none     none        4104.48         3884.2
f_lo_b6           none     none        4157.78         3930.76
f_mid_b6          none     none        4100.39         3890.74
f_hi_b6           none     none        4058.54         3827.52
f_lo_b7           none     none        4111.78         3873.78
f_mid_b7          none     none        4055.61         3835.35
f_hi_b7           none     none        4015.1          3774.22
f_lo_b8           none     none        4066.95         3818.94
f_mid_b8          none     none        4011.92         3781.98
f_hi_b8           none     none        3972.69         3722.79
f_lo_b9           none     none        4023.19         3765.95
f_mid_b9          none     none        3969.28         3730.38
f_hi_b9           none     none        3931.27         3673.07
f_lo_b10          none     none        3979.5          3713.91
f_mid_b10         none     none        3926.71         3679.66
f_hi_b10          none     none        3889.91         3624.11
f_lo_b11          none     none        3938.48         3665.08
f_mid_b11         none     none        3886.68         3632.05
f_hi_b11          none     none        3850.96         3578.16
f_lo_b12          none     none        3897.64         3617.24
f_mid_b12         none     none        3846.85         3585.36
f_hi_b12          none     none        3812.23         3533.07
f_lo_b13          none     none        3858.44         3571.51
f_mid_b13         none     none        3808.6          3540.68
f_hi_b13          none     none        3774.96         3489.88
f_lo_b14          none     none        3819.51         3526.65
f_mid_b14         none     none        3770.57         3496.84
f_hi_b14          none     none        3737.92         3447.49
f_lo_b15          none     none        3782.55         3484.16
f_mid_b15         none     none        3734.45         3455.29
f_hi_b15          none     none        3702.72         3407.27
================  =======  ==========  ==============  ===============

=====================  ===============  ====================================================================================================================================================================================================
Row                    Crossing         signoff's verdict
=====================  ===============  ====================================================================================================================================================================================================
band_low_edge          ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
band_high_edge         ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
band_overlap           ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
osc_mid_position_low   ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
osc_mid_position_high  ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
osc_gain               ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
osc_margin             ss_cold          not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
band_low_edge          ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
band_high_edge         ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
band_overlap           ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
osc_mid_position_low   ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
osc_mid_position_high  ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
osc_gain               ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
osc_margin             ff_hot_low       not measured: 1 of 1 runs gave no value: at ff_hot_low, the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ff_hot_low/spec/osc/ff_hot_low/post.log
band_low_edge          ss_passive_low   met on the schematic: 3702.72 MHz (at most 3900) at ss_passive_low
band_high_edge         ss_passive_low   met on the schematic: 4470.93 MHz (at least 4100) at ss_passive_low
band_overlap           ss_passive_low   met on the schematic: 52.76 % (at least 30) at ss_passive_low
osc_mid_position_low   ss_passive_low   met on the schematic: 0.398 (at least 0.3333) at ss_passive_low
osc_mid_position_high  ss_passive_low   met on the schematic: 0.439 (at most 0.6667) at ss_passive_low
osc_gain               ss_passive_low   met on the schematic: 135.36 MHz/V (at least 110, at most 220) at ss_passive_low
osc_margin             ss_passive_low   met on the schematic: 0.611 (at least 0.2) at ss_passive_low
band_low_edge          ff_passive_high  met on the schematic: 3407.27 MHz (at most 3900) at ff_passive_high
band_high_edge         ff_passive_high  met on the schematic: 4335.66 MHz (at least 4100) at ff_passive_high
band_overlap           ff_passive_high  met on the schematic: 43.78 % (at least 30) at ff_passive_high
osc_mid_position_low   ff_passive_high  met on the schematic: 0.6 (at least 0.3333) at ff_passive_high
osc_mid_position_high  ff_passive_high  met on the schematic: 0.624 (at most 0.6667) at ff_passive_high
osc_gain               ff_passive_high  met on the schematic: 177.23 MHz/V (at least 110, at most 220) at ff_passive_high
osc_margin             ff_passive_high  met on the schematic: 0.973 (at least 0.2) at ff_passive_high
=====================  ===============  ====================================================================================================================================================================================================

gain
~~~~

==========================  =======  ==========  ==============  ===============
Figure                      ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
==========================  =======  ==========  ==============  ===============
band                        5        6           8               4
tail_code                   18       16          15              15
lock_vctrl_v                0.9681   1.0443      0.9128          0.9073
kvco_mhz_per_v              146.6    28.32       148.66          190.86
kvco_step_mhz_per_v         154.15   31.55       149.15          192.64
curve_rms_mhz               0.013    0.013       0.031           0.028
icp_ua                      341.53   414.51      421.31          381.56
icp_up_ua                   341.43   414.3       421.33          381.61
icp_dn_ua                   341.63   414.72      421.29          381.51
varactor_load_pf            0.387    0.626       0.476           0.382
doublet_fast_share          0.7124   0.587       0.7548          0.7852
doublet_tau_ns              42.19    35.54       24.28           35.5
bandwidth_mhz               2.048    0.533       2.18            2.985
phase_margin_deg            66.25    45.94       66.11           66.03
bandwidth_low_gain_mhz      1.583    1.605       1.654           1.806
phase_margin_low_gain_deg   67.17    60.31       65.53           69.23
bandwidth_high_gain_mhz     2.919    2.905       3.121           3.386
phase_margin_high_gain_deg  63.44    57.17       64.58           64.63
closed_loop_mhz             2.999    0.812       3.201           4.513
cpu_s                       161.2    155.0       163.5           166.7
==========================  =======  ==========  ==============  ===============

==============  ===============  ==============================================================================
Row             Crossing         signoff's verdict
==============  ===============  ==============================================================================
loop_bandwidth  ss_cold          met on the schematic: 2.048 MHz (at least 1.5, at most 4.5) at ss_cold
phase_margin    ss_cold          met on the schematic: 66.25 deg (at least 55) at ss_cold
loop_bandwidth  ff_hot_low       missed on the schematic: 0.533 MHz (at least 1.5, at most 4.5) at ff_hot_low
phase_margin    ff_hot_low       missed on the schematic: 45.94 deg (at least 55) at ff_hot_low
loop_bandwidth  ss_passive_low   met on the schematic: 2.18 MHz (at least 1.5, at most 4.5) at ss_passive_low
phase_margin    ss_passive_low   met on the schematic: 66.11 deg (at least 55) at ss_passive_low
loop_bandwidth  ff_passive_high  met on the schematic: 2.985 MHz (at least 1.5, at most 4.5) at ff_passive_high
phase_margin    ff_passive_high  met on the schematic: 66.03 deg (at least 55) at ff_passive_high
==============  ===============  ==============================================================================

pump
~~~~

=================  ========  ==========  ==============  ===============
Figure             ss_cold   ff_hot_low  ss_passive_low  ff_passive_high
=================  ========  ==========  ==============  ===============
static_error_ps    17.133    17.2912     1.80964         3.48326
static_offset_ps   -17.133   17.2912     -1.80964        3.48326
icp_up_ua          339.702   410.009     420.967         381.355
icp_dn_ua          339.913   410.348     420.916         381.251
mismatch_sample    0         0           0               0
icp_up_low_ua      324.745   390.192     402.028         362.065
icp_dn_low_ua      324.736   390.413     401.74          361.919
icp_up_high_ua     350.396   423.141     432.274         395.551
icp_dn_high_ua     340.249   422.778     430.287         395.163
current_ma         0.936943  1.15412     1.16887         1.05509
kvco_mhz_per_v     220       220         220             220
ripple_tone_mv     0.7928    0.5019      0.4818          0.4384
spur_dbc           -63.13    -67.1       -67.45          -68.27
source_full_ratio  1.001     1.0303      1.0223          1.0365
sink_full_ratio    0.956     0.9517      0.955           0.9494
top_rail_v         1.427     1.4151      1.4308          1.5575
=================  ========  ==========  ==============  ===============

================  ===============  ==================================================================
Row               Crossing         signoff's verdict
================  ===============  ==================================================================
reference_spur    ss_cold          met on the schematic: -63.13 dBc (at most -40) at ss_cold
pump_top_rail     ss_cold          met on the schematic: 1.427 V (at most 1.65) at ss_cold
pump_source_full  ss_cold          met on the schematic: 1.001 (at least 0.95) at ss_cold
pump_sink_full    ss_cold          met on the schematic: 0.956 (at least 0.95) at ss_cold
reference_spur    ff_hot_low       met on the schematic: -67.1 dBc (at most -40) at ff_hot_low
pump_top_rail     ff_hot_low       met on the schematic: 1.4151 V (at most 1.65) at ff_hot_low
pump_source_full  ff_hot_low       met on the schematic: 1.0303 (at least 0.95) at ff_hot_low
pump_sink_full    ff_hot_low       met on the schematic: 0.9517 (at least 0.95) at ff_hot_low
reference_spur    ss_passive_low   met on the schematic: -67.45 dBc (at most -40) at ss_passive_low
pump_top_rail     ss_passive_low   met on the schematic: 1.4308 V (at most 1.65) at ss_passive_low
pump_source_full  ss_passive_low   met on the schematic: 1.0223 (at least 0.95) at ss_passive_low
pump_sink_full    ss_passive_low   met on the schematic: 0.955 (at least 0.95) at ss_passive_low
reference_spur    ff_passive_high  met on the schematic: -68.27 dBc (at most -40) at ff_passive_high
pump_top_rail     ff_passive_high  met on the schematic: 1.5575 V (at most 1.65) at ff_passive_high
pump_source_full  ff_passive_high  met on the schematic: 1.0365 (at least 0.95) at ff_passive_high
pump_sink_full    ff_passive_high  missed on the schematic: 0.9494 (at least 0.95) at ff_passive_high
================  ===============  ==================================================================

pfd
~~~

=====================  =======  ==========  ==============  ===============
Figure                 ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
=====================  =======  ==========  ==============  ===============
reset_pulse_ps         288.9    247.9       319.8           177.4
up_minus_dn_lead20_ps  -18.6    -19.0       -18.5           -18.8
up_minus_dn_lag20_ps   21.1     20.6        20.6            20.3
window_ps              276.7    175.8       215.6           150.5
window_skew_ps         0.5      1.0         0.9             -9.1
window_errors          0        0           0               0
supply_ua              70.3     72.0        68.3            77.7
=====================  =======  ==========  ==============  ===============

=================  ===============  =============================================================================
Row                Crossing         signoff's verdict
=================  ===============  =============================================================================
pfd_window_errors  ss_cold          met on the schematic: 0 (at most 0) at ss_cold
pfd_window         ss_cold          met on the schematic: 276.7 ps (at least 120, at most 280) at ss_cold
pfd_reset_pulse    ss_cold          met on the schematic: 288.9 ps (at least 150, at most 600) at ss_cold
pfd_current        ss_cold          met on the schematic: 70.3 uA (at most 150) at ss_cold
pfd_net_lag20      ss_cold          met on the schematic: 21.1 ps (at least 10, at most 30) at ss_cold
pfd_net_lead20     ss_cold          met on the schematic: -18.6 ps (at least -30, at most -10) at ss_cold
pfd_skew           ss_cold          measured on the schematic: 0.5 ps (no limit) at ss_cold
pfd_window_errors  ff_hot_low       met on the schematic: 0 (at most 0) at ff_hot_low
pfd_window         ff_hot_low       met on the schematic: 175.8 ps (at least 120, at most 280) at ff_hot_low
pfd_reset_pulse    ff_hot_low       met on the schematic: 247.9 ps (at least 150, at most 600) at ff_hot_low
pfd_current        ff_hot_low       met on the schematic: 72 uA (at most 150) at ff_hot_low
pfd_net_lag20      ff_hot_low       met on the schematic: 20.6 ps (at least 10, at most 30) at ff_hot_low
pfd_net_lead20     ff_hot_low       met on the schematic: -19 ps (at least -30, at most -10) at ff_hot_low
pfd_skew           ff_hot_low       measured on the schematic: 1 ps (no limit) at ff_hot_low
pfd_window_errors  ss_passive_low   met on the schematic: 0 (at most 0) at ss_passive_low
pfd_window         ss_passive_low   met on the schematic: 215.6 ps (at least 120, at most 280) at ss_passive_low
pfd_reset_pulse    ss_passive_low   met on the schematic: 319.8 ps (at least 150, at most 600) at ss_passive_low
pfd_current        ss_passive_low   met on the schematic: 68.3 uA (at most 150) at ss_passive_low
pfd_net_lag20      ss_passive_low   met on the schematic: 20.6 ps (at least 10, at most 30) at ss_passive_low
pfd_net_lead20     ss_passive_low   met on the schematic: -18.5 ps (at least -30, at most -10) at ss_passive_low
pfd_skew           ss_passive_low   measured on the schematic: 0.9 ps (no limit) at ss_passive_low
pfd_window_errors  ff_passive_high  met on the schematic: 0 (at most 0) at ff_passive_high
pfd_window         ff_passive_high  met on the schematic: 150.5 ps (at least 120, at most 280) at ff_passive_high
pfd_reset_pulse    ff_passive_high  met on the schematic: 177.4 ps (at least 150, at most 600) at ff_passive_high
pfd_current        ff_passive_high  met on the schematic: 77.7 uA (at most 150) at ff_passive_high
pfd_net_lag20      ff_passive_high  met on the schematic: 20.3 ps (at least 10, at most 30) at ff_passive_high
pfd_net_lead20     ff_passive_high  met on the schematic: -18.8 ps (at least -30, at most -10) at ff_passive_high
pfd_skew           ff_passive_high  measured on the schematic: -9.1 ps (no limit) at ff_passive_high
=================  ===============  =============================================================================

div
~~~

==========  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================
Figure      ss_cold   ss_cold temp=125 vdd=1.71  ff_hot_low  ff_hot_low temp=125 vdd=1.71  ss_passive_low  ss_passive_low temp=125 vdd=1.71  ff_passive_high  ff_passive_high temp=125 vdd=1.71
==========  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================
fb_mhz      153.1246  153.1273                   153.1253    153.1253                      153.1264        153.1264                          153.1248         153.1278
ratio       32        32                         32          32                            32              32                                32               32
delay_ns    0.8156    0.8191                     0.5688      0.5688                        0.8194          0.8194                            0.4815           0.5823
current_ma  1.9488    1.8936                     1.8894      1.8894                        1.7822          1.7822                            2.0715           1.9425
==========  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================

==================  ===============  =======================================================================================
Row                 Crossing         signoff's verdict
==================  ===============  =======================================================================================
div_ratio           ss_cold          met on the schematic: 32 (at least 32, at most 32) at ss_cold
div_ratio_fast_hot  ss_cold          met on the schematic: 32 (at least 32, at most 32) at ss_cold temp=125 vdd=1.71
div_delay           ss_cold          measured on the schematic: 0.8156 ns (no limit) at ss_cold
div_ratio           ff_hot_low       met on the schematic: 32 (at least 32, at most 32) at ff_hot_low
div_ratio_fast_hot  ff_hot_low       met on the schematic: 32 (at least 32, at most 32) at ff_hot_low temp=125 vdd=1.71
div_delay           ff_hot_low       measured on the schematic: 0.5688 ns (no limit) at ff_hot_low
div_ratio           ss_passive_low   met on the schematic: 32 (at least 32, at most 32) at ss_passive_low
div_ratio_fast_hot  ss_passive_low   met on the schematic: 32 (at least 32, at most 32) at ss_passive_low temp=125 vdd=1.71
div_delay           ss_passive_low   measured on the schematic: 0.8194 ns (no limit) at ss_passive_low
div_ratio           ff_passive_high  met on the schematic: 32 (at least 32, at most 32) at ff_passive_high
div_ratio_fast_hot  ff_passive_high  met on the schematic: 32 (at least 32, at most 32) at ff_passive_high temp=125 vdd=1.71
div_delay           ff_passive_high  measured on the schematic: 0.4815 ns (no limit) at ff_passive_high
==================  ===============  =======================================================================================

buffer
~~~~~~

==========  ============  ============  ==============  ===============
Figure      ss_cold       ff_hot_low    ss_passive_low  ff_passive_high
==========  ============  ============  ==============  ===============
current_ma  2.5642982255  2.2186270695  2.3321672947    2.4218848289
duty_pct    50.002        50.0          50.001          50.001
swing_mv    591.7         406.7         470.8           552.3
==========  ============  ============  ==============  ===============

tail
~~~~

=============  =======  ==========  ==============  ===============
Figure         ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
=============  =======  ==========  ==============  ===============
unit_ua        128.8    134.18      143.27          134.76
step_min       1.0      1.0         1.0             1.0
step_min_code  11       31          31              31
step_max       1.0      1.0         1.0             1.0
step_max_code  9        17          7               12
current_ma_31  3.993    4.16        4.442           4.178
=============  =======  ==========  ==============  ===============

=============  ===============  =========================================================
Row            Crossing         signoff's verdict
=============  ===============  =========================================================
tail_step_min  ss_cold          met on the schematic: 1 (at least 0.8) at ss_cold
tail_step_max  ss_cold          met on the schematic: 1 (at most 1.2) at ss_cold
tail_step_min  ff_hot_low       met on the schematic: 1 (at least 0.8) at ff_hot_low
tail_step_max  ff_hot_low       met on the schematic: 1 (at most 1.2) at ff_hot_low
tail_step_min  ss_passive_low   met on the schematic: 1 (at least 0.8) at ss_passive_low
tail_step_max  ss_passive_low   met on the schematic: 1 (at most 1.2) at ss_passive_low
tail_step_min  ff_passive_high  met on the schematic: 1 (at least 0.8) at ff_passive_high
tail_step_max  ff_passive_high  met on the schematic: 1 (at most 1.2) at ff_passive_high
=============  ===============  =========================================================

.. crossings results end
