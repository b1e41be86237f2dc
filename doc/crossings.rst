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

- ``--corner`` replaces the corners of every row, so a row held to tt (``startup_core_ratio``) is measured too. The tables show its limit as "tt only" and give it no verdict.
- ``--samples 0`` leaves out the mismatch rows (static phase error and duty cycle). Their limits are put to the nominal run, and the verdict is marked nominal.
- The ``at`` conditions of a row are run at any corner given. The startup bench's crossing rows made each startup run three simulations, at the corner, at the corner and −40 °C, and at the corner, 1.71 V and 125 °C. At ss_passive_low the third repeats the first, and at ff_passive_high the second repeats the first, so about 300 of the bench's 900 CPU seconds went on repeats. The other two are crossings of their own: ss at 1.71 V and −40 °C with low passives, and ff at 1.71 V and 125 °C with high passives.
- The script compares each printed figure with every binding row that names it, at every condition that a run made. A crossing row is applied only where signoff ran it.

Results
-------

The runs below were made with ``make crossings`` on the tree of commit 584449c (no circuit, bench, layout or configuration file changed between the runs and that commit, and the tables' own header names the commit before it with those files changed).
The 30 runs used 63.0 CPU minutes and took 33 minutes with two runs at a time.
Two runs printed no figures, and the tables mark 20 misses, 14 of them figures that those two runs could not give.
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

Pump sink at ff_passive_high (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The sink current at cp = 0.45 V is 0.9494 of that at 0.9 V (limit 0.95). It is 0.9517 to 0.9560 at the other crossings, so the row has little margin anywhere.
- In a scratch copy of the pump with the sink, dummy, replica and bias units at L = 0.75 µm and w = 6 µm, the ratio was 0.964 to 0.968, but the static phase error grew to 53.2 ps at ss_cold (limit 50 ps) and the spur to −49.0 to −54.1 dBc, because the source legs' channel charge no longer matched.
- Lengthening the source and sink legs together is the mend, with the static error under mismatch at every corner. It is not built, and the miss stays listed (``crossing_passive_pump_sink``).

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

=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================
Figure                     Limit                   ss_passive_low  ss_passive_low temp=-40  ss_passive_low temp=125 vdd=1.71  ff_passive_high  ff_passive_high temp=-40  ff_passive_high temp=125 vdd=1.71
=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================
trial                      no limit                1.500000e+01    1.700000e+01             1.500000e+01                      1.500000e+01     1.500000e+01              1.700000e+01
reached                    no limit                1.710000e+00    1.710000e+00             1.710000e+00                      -8.483191e-08    -8.483191e-08             1.154927e-06
calibrated_code            no limit                15              17                       15                                16               16                        18
fallback_code              no limit                25              25                       25                                25               25                        25
knee_code                  at least 4, at most 27  16.27 pass      15.57 pass               16.27 pass                        15.41 pass       15.41 pass                17.55 pass
knee_offset                at least -1, at most 1  -1.273 miss     1.432 miss               -1.273 miss                       0.5914 pass      0.5914 pass               0.4538 pass
target_mv                  no limit                845.8           1101                     845.8                             948              948                       677.1
start_calibrated_mv        no limit                876.6           1102                     876.6                             967.6            967.6                     707.3
start_fallback_mv          no limit                1213            1340                     1213                              1235             1235                      922.3
start_margin_mv            at least 0 mV           30.76 pass      0.3671 pass              30.76 pass                        19.53 pass       19.53 pass                30.14 pass
core_calibrated_ma         no limit                2.241           2.273                    2.241                             2.473            2.473                     2.596
core_fallback_ma           no limit                3.488           3.176                    3.488                             3.679            3.679                     3.506
core_ratio                 at most 0.8, tt only    0.6426          0.7157                   0.6426                            0.6722           0.6722                    0.7406
stress_nmos_v              at most 1.95 V          1.667 pass      1.69 pass                1.667 pass                        1.888 pass       1.888 pass                1.657 pass
stress_pmos_v              at most 1.95 V          1.438 pass      1.49 pass                1.438 pass                        1.39 pass        1.39 pass                 1.207 pass
stress_tail_unit_v         at most 1.95 V          0.7186 pass     0.7918 pass              0.7186 pass                       0.7611 pass      0.7611 pass               0.6777 pass
stress_varactor_v          at most 1.95 V          1.763 pass      1.776 pass               1.763 pass                        1.761 pass       1.761 pass                1.729 pass
stress_varactor_channel_v  no limit                1.763           1.776                    1.763                             1.761            1.761                     1.729
stress_varactor_well_v     no limit                1.763           1.776                    1.763                             1.761            1.761                     1.729
stress_switch_off_v        at most 1.95 V          1.415 pass      1.348 pass               1.415 pass                        1.629 pass       1.629 pass                1.476 pass
stress_switch_on_v         at most 1.95 V          1.722 pass      1.717 pass               1.722 pass                        1.903 pass       1.903 pass                1.727 pass
switch_junction_v          at least 0 V            0.4113 pass     0.2934 pass              0.4113 pass                       0.5298 pass      0.5298 pass               0.5571 pass
stress_vctrl_top_v         no limit                1.65            1.65                     1.65                              1.65             1.65                      1.65
stress_vctrl_bottom_v      no limit                0.45            0.45                     0.45                              0.45             0.45                      0.45
stress_swing_min_mv        no limit                866             1081                     866                               950.9            950.9                     700.5
decision_code              no limit                15              17                       15                                16               16                        18
swing_code                 no limit                15              17                       15                                16               16                        18
code_gap                   at most 1               0 pass          0 pass                   0 pass                            0 pass           0 pass                    0 pass
monotonic                  at least 1              1 pass          1 pass                   1 pass                            1 pass           1 pass                    1 pass
stable                     at least 1              1 pass          1 pass                   1 pass                            1 pass           1 pass                    1 pass
settle_mv                  no limit                4.265           2.914                    4.265                             1.997            1.997                     3.522
swing_mv_6                 no limit                313.4           418.2                    313.4                             388.6            388.6                     0.1615
swing_mv_9                 no limit                550.8           667.2                    550.8                             616.7            616.7                     297.2
swing_mv_12                no limit                729.9           872.5                    729.9                             792.1            792.1                     455.3
swing_mv_14                no limit                829.5           976.5                    829.5                             885.4            885.4                     546.2
swing_mv_15                no limit                874.7           1021                     874.7                             927              927                       588.8
swing_mv_16                no limit                925.1           1067                     925.1                             970              970                       636.4
swing_mv_17                no limit                960.1           1102                     960.1                             1004             1004                      670.2
swing_mv_18                no limit                997.5           1138                     997.5                             1038             1038                      706.4
swing_mv_19                no limit                1033            1171                     1033                              1070             1070                      740.6
swing_mv_20                no limit                1068            1204                     1068                              1101             1101                      775.1
swing_mv_22                no limit                1130            1262                     1130                              1158             1158                      836.7
swing_mv_26                no limit                1243            1365                     1243                              1261             1261                      950.5
swing_mv_31                no limit                1349            1467                     1349                              1370             1370                      1071
=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================

osc
~~~

================  =====================================  =========  ==========  ==============  ===============
Figure            Limit                                  ss_cold    ff_hot_low  ss_passive_low  ff_passive_high
================  =====================================  =========  ==========  ==============  ===============
fmin_mhz          at most 3900 MHz                       none miss  none miss   3702.72 pass    3407.27 pass
fmax_mhz          at least 4100 MHz                      none miss  none miss   4470.93 pass    4335.66 pass
overlap_pct       at least 30 %                          none miss  none miss   52.76 pass      43.78 pass
kvco_mhz_per_v    at least 110 MHz/V, at most 220 MHz/V  none miss  none miss   135.36 pass     177.23 pass
band_4g           no limit                               none       none        8               4
margin_steps      at least 0.2                           none miss  none miss   0.611 pass      0.973 pass
mid_position_min  at least 0.3333                        none miss  none miss   0.398 pass      0.600 pass
mid_position_max  at most 0.6667                         none miss  none miss   0.439 pass      0.624 pass
f_lo_b0           no limit                               none       none        4470.93         4335.66
f_mid_b0          no limit                               none       none        4405.17         4283.22
f_hi_b0           no limit                               none       none        4353.67         4204.52
f_lo_b1           no limit                               none       none        4415.04         4260.68
f_mid_b1          no limit                               none       none        4350.77         4210.68
f_hi_b1           no limit                               none       none        4301.05         4134.96
f_lo_b2           no limit                               none       none        4359.47         4187.73
f_mid_b2          no limit                               none       none        4296.71         4140.04
f_hi_b2           no limit                               none       none        4248.75         4067.18
f_lo_b3           no limit                               none       none        4307.48         4119.96
f_mid_b3          no limit                               none       none        4246.10         4074.39
f_hi_b3           no limit                               none       none        4199.76         4004.11
f_lo_b4           no limit                               none       none        4255.64         4053.73
f_mid_b4          no limit                               none       none        4195.66         4010.16
f_hi_b4           no limit                               none       none        4150.89         3942.43
f_lo_b5           no limit                               none       none        4206.44         3991.39
f_mid_b5          no limit                               none       none        4147.75         3949.62
f_hi_b5           no limit                               none       none        4104.48         3884.20
f_lo_b6           no limit                               none       none        4157.78         3930.76
f_mid_b6          no limit                               none       none        4100.39         3890.74
f_hi_b6           no limit                               none       none        4058.54         3827.52
f_lo_b7           no limit                               none       none        4111.78         3873.78
f_mid_b7          no limit                               none       none        4055.61         3835.35
f_hi_b7           no limit                               none       none        4015.10         3774.22
f_lo_b8           no limit                               none       none        4066.95         3818.94
f_mid_b8          no limit                               none       none        4011.92         3781.98
f_hi_b8           no limit                               none       none        3972.69         3722.79
f_lo_b9           no limit                               none       none        4023.19         3765.95
f_mid_b9          no limit                               none       none        3969.28         3730.38
f_hi_b9           no limit                               none       none        3931.27         3673.07
f_lo_b10          no limit                               none       none        3979.50         3713.91
f_mid_b10         no limit                               none       none        3926.71         3679.66
f_hi_b10          no limit                               none       none        3889.91         3624.11
f_lo_b11          no limit                               none       none        3938.48         3665.08
f_mid_b11         no limit                               none       none        3886.68         3632.05
f_hi_b11          no limit                               none       none        3850.96         3578.16
f_lo_b12          no limit                               none       none        3897.64         3617.24
f_mid_b12         no limit                               none       none        3846.85         3585.36
f_hi_b12          no limit                               none       none        3812.23         3533.07
f_lo_b13          no limit                               none       none        3858.44         3571.51
f_mid_b13         no limit                               none       none        3808.60         3540.68
f_hi_b13          no limit                               none       none        3774.96         3489.88
f_lo_b14          no limit                               none       none        3819.51         3526.65
f_mid_b14         no limit                               none       none        3770.57         3496.84
f_hi_b14          no limit                               none       none        3737.92         3447.49
f_lo_b15          no limit                               none       none        3782.55         3484.16
f_mid_b15         no limit                               none       none        3734.45         3455.29
f_hi_b15          no limit                               none       none        3702.72         3407.27
================  =====================================  =========  ==========  ==============  ===============

gain
~~~~

==========================  =================================  ==========  ==========  ==============  ===============
Figure                      Limit                              ss_cold     ff_hot_low  ss_passive_low  ff_passive_high
==========================  =================================  ==========  ==========  ==============  ===============
band                        no limit                           5           6           8               4
tail_code                   no limit                           18          16          15              15
lock_vctrl_v                no limit                           0.9681      1.0443      0.9128          0.9073
kvco_mhz_per_v              no limit                           146.60      28.32       148.66          190.86
kvco_step_mhz_per_v         no limit                           154.15      31.55       149.15          192.64
curve_rms_mhz               no limit                           0.013       0.013       0.031           0.028
icp_ua                      no limit                           341.53      414.51      421.31          381.56
icp_up_ua                   no limit                           341.43      414.30      421.33          381.61
icp_dn_ua                   no limit                           341.63      414.72      421.29          381.51
varactor_load_pf            no limit                           0.387       0.626       0.476           0.382
doublet_fast_share          no limit                           0.7124      0.5870      0.7548          0.7852
doublet_tau_ns              no limit                           42.19       35.54       24.28           35.50
bandwidth_mhz               at least 1.5 MHz, at most 4.5 MHz  2.048 pass  0.533 miss  2.180 pass      2.985 pass
phase_margin_deg            at least 55 deg                    66.25 pass  45.94 miss  66.11 pass      66.03 pass
bandwidth_low_gain_mhz      no limit                           1.583       1.605       1.654           1.806
phase_margin_low_gain_deg   no limit                           67.17       60.31       65.53           69.23
bandwidth_high_gain_mhz     no limit                           2.919       2.905       3.121           3.386
phase_margin_high_gain_deg  no limit                           63.44       57.17       64.58           64.63
closed_loop_mhz             no limit                           2.999       0.812       3.201           4.513
cpu_s                       no limit                           161.2       155.0       163.5           166.7
==========================  =================================  ==========  ==========  ==============  ===============

pump
~~~~

=================  =========================  =====================  ======================  ======================  ======================
Figure             Limit                      ss_cold                ff_hot_low              ss_passive_low          ff_passive_high
=================  =========================  =====================  ======================  ======================  ======================
static_error_ps    at most 50 ps, 10 samples  17.133 pass (nominal)  17.2912 pass (nominal)  1.80964 pass (nominal)  3.48326 pass (nominal)
static_offset_ps   no limit                   -17.133                17.2912                 -1.80964                3.48326
icp_up_ua          no limit                   339.702                410.009                 420.967                 381.355
icp_dn_ua          no limit                   339.913                410.348                 420.916                 381.251
mismatch_sample    no limit                   0                      0                       0                       0
icp_up_low_ua      no limit                   324.745                390.192                 402.028                 362.065
icp_dn_low_ua      no limit                   324.736                390.413                 401.74                  361.919
icp_up_high_ua     no limit                   350.396                423.141                 432.274                 395.551
icp_dn_high_ua     no limit                   340.249                422.778                 430.287                 395.163
current_ma         no limit                   0.936943               1.15412                 1.16887                 1.05509
kvco_mhz_per_v     no limit                   220                    220                     220                     220
ripple_tone_mv     no limit                   0.7928                 0.5019                  0.4818                  0.4384
spur_dbc           at most -40 dBc            -63.13 pass            -67.10 pass             -67.45 pass             -68.27 pass
source_full_ratio  at least 0.95              1.0010 pass            1.0303 pass             1.0223 pass             1.0365 pass
sink_full_ratio    at least 0.95              0.9560 pass            0.9517 pass             0.9550 pass             0.9494 miss
top_rail_v         at most 1.65 V             1.4270 pass            1.4151 pass             1.4308 pass             1.5575 pass
=================  =========================  =====================  ======================  ======================  ======================

pfd
~~~

=====================  ===============================  ==========  ==========  ==============  ===============
Figure                 Limit                            ss_cold     ff_hot_low  ss_passive_low  ff_passive_high
=====================  ===============================  ==========  ==========  ==============  ===============
reset_pulse_ps         at least 150 ps, at most 600 ps  288.9 pass  247.9 pass  319.8 pass      177.4 pass
up_minus_dn_lead20_ps  at least -30 ps, at most -10 ps  -18.6 pass  -19.0 pass  -18.5 pass      -18.8 pass
up_minus_dn_lag20_ps   at least 10 ps, at most 30 ps    21.1 pass   20.6 pass   20.6 pass       20.3 pass
window_ps              at least 120 ps, at most 280 ps  276.7 pass  175.8 pass  215.6 pass      150.5 pass
window_skew_ps         no limit (stretch)               0.5         1.0         0.9             -9.1
window_errors          at most 0                        0 pass      0 pass      0 pass          0 pass
supply_ua              at most 150 uA                   70.3 pass   72.0 pass   68.3 pass       77.7 pass
=====================  ===============================  ==========  ==========  ==============  ===============

div
~~~

==========  =======================  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================
Figure      Limit                    ss_cold   ss_cold temp=125 vdd=1.71  ff_hot_low  ff_hot_low temp=125 vdd=1.71  ss_passive_low  ss_passive_low temp=125 vdd=1.71  ff_passive_high  ff_passive_high temp=125 vdd=1.71
==========  =======================  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================
fb_mhz      no limit                 153.1246  153.1273                   153.1253    153.1253                      153.1264        153.1264                          153.1248         153.1278
ratio       at least 32, at most 32  32 pass   32 pass                    32 pass     32 pass                       32 pass         32 pass                           32 pass          32 pass
delay_ns    no limit (stretch)       0.8156    0.8191                     0.5688      0.5688                        0.8194          0.8194                            0.4815           0.5823
current_ma  no limit                 1.9488    1.8936                     1.8894      1.8894                        1.7822          1.7822                            2.0715           1.9425
==========  =======================  ========  =========================  ==========  ============================  ==============  ================================  ===============  =================================

buffer
~~~~~~

==========  =======================================  =====================  =====================  =====================  =====================
Figure      Limit                                    ss_cold                ff_hot_low             ss_passive_low         ff_passive_high
==========  =======================================  =====================  =====================  =====================  =====================
current_ma  no limit                                 2.5642982255e+00       2.2186270695e+00       2.3321672947e+00       2.4218848289e+00
duty_pct    at least 47 %, at most 53 %, 10 samples  50.002 pass (nominal)  50.000 pass (nominal)  50.001 pass (nominal)  50.001 pass (nominal)
swing_mv    no limit                                 591.7                  406.7                  470.8                  552.3
==========  =======================================  =====================  =====================  =====================  =====================

tail
~~~~

=============  ============  ===========  ===========  ==============  ===============
Figure         Limit         ss_cold      ff_hot_low   ss_passive_low  ff_passive_high
=============  ============  ===========  ===========  ==============  ===============
unit_ua        no limit      128.80       134.18       143.27          134.76
step_min       at least 0.8  1.0000 pass  1.0000 pass  1.0000 pass     1.0000 pass
step_min_code  no limit      11           31           31              31
step_max       at most 1.2   1.0000 pass  1.0000 pass  1.0000 pass     1.0000 pass
step_max_code  no limit      9            17           7               12
current_ma_31  no limit      3.993        4.160        4.442           4.178
=============  ============  ===========  ===========  ==============  ===============

.. crossings results end
