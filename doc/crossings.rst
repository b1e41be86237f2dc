Corner crossings
================

The three corners of the specification pair slow transistors with heat and high passives, and fast transistors with cold and low passives.
Before the corners count as closed, we run every block's shortest bench once more, outside CI, at the crossings that the supply and temperature ranges allow.
These runs are on the schematic with no mismatch samples, and this note keeps what they showed.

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

The 30 runs used 39.7 CPU minutes (bash ``times`` of the script: 39.3 user and 0.4 system minutes) and took 19.7 minutes with two runs at a time.
Three runs printed no figures, and the tables mark 16 misses, nine of them figures that those three runs could not give.
The gain, pfd, buffer and tail benches met every row at every crossing.
The scratch decks named below were run apart from the script, on copies of the circuits under ``build/crossings/scratch``, and used about 16 CPU minutes.

Dividers stop at 125 °C with low resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ff_hot_low and ss_passive_low the div bench's post script found no fb edge, so the run gave no figure and ``div_ratio`` fails there.
  In the bench's waveform the 4 GHz stage divides (0.378 and 0.357 V peak differential, against 0.585 V at ss_cold), and the output of the 2 GHz stage stays balanced, under 1 mV.
- A scratch copy of the div bench that probes the stage shows that it fails at a 4.0 GHz input as well, so speed is not the limit.
  At ss_passive_low the stage toggles at 27 °C and stops at 75 °C and above, and 1.89 V does not restore it.
  At ff_hot_low a 26 µA bias feed in place of 20 µA does not restore it either, although it brings the load drop back to that of slow_hot.
- We read this as too little regenerative gain in the hold latches of ``cml_div2_2g``, whose pairs are half the width of the first stage's at half its current.
  With its res_high_po loads at the low corner and the devices hot, the latch runs near a loop gain of one, and the kick that starts the divider dies away.
  slow_hot pairs 125 °C with high resistors, so CI does not see it.
- Proposed mend: the four hold devices of ``cml_div2_2g`` at w = 6 µm (junction areas scaled with them).
  In a scratch copy of the stage the chain then divides by 32 at ff_hot_low, ss_passive_low, slow_hot and fast_cold, with an fb period of 6.531 ns at 4.9 GHz in all four.
  The stage's output is 0.70 to 0.73 V peak to peak differential at the two crossings, against 1.13 V at slow_hot.
  Its delay, its current and the extra load on the first stage were not measured.
- Row: the ratio at fast_cold with 125 °C and 1.71 V, which is ff_hot_low, can be kept as a div row with ``at`` conditions (about 23 CPU seconds a run).

Varactor curve moves off centre at the transistor crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ss_cold the osc post script stopped because band 8, the band that the search chooses, does not reach 4000 MHz, so the run printed no figure and every osc row fails there.
  Read by hand with the post script's own procedures from that run's curves, band 8 spans 3892.2 to 3983.7 MHz over 0.45 to 1.35 V (margin −0.254 band step), the least overlap is 28.83 % (bands 0 and 1, limit 30 %), and f(VDD/2) lies at 0.806 to 0.890 of every band (limit 0.667).
  The band edges still cover 3521.3 to 4574.7 MHz.
- At ff_hot_low f(VDD/2) lies at 0.175 to 0.207 of every band (limit 0.333), and the gain at 4.0 GHz in band 9 is 102.0 MHz/V (limit 110).
- The steepest point of band 8 sits at 1.224 V at ss_cold, 1.023 V at ff_passive_high, 0.825 V at ss_passive_low and 0.573 V at ff_hot_low.
  The varactors' curve is placed by the threshold of the pfet_01v8_lvt, which rises with slow process and with cold, while the gate bias (0.21 VDD) follows the supply alone.
  At slow_hot and fast_cold process and temperature move the threshold in opposite directions, and at the transistor crossings their shifts add.
  The passive crossings keep the curve near the middle (0.402 to 0.622).
- At ss_cold the loop should still lock through the band retry, because band 7 holds 4.0 GHz near 1.12 V.
  The gain bench, whose own search looks for the band that holds 4.0 GHz, found it in band 7 at 0.959 V there.
  The loop was not run here.
- Proposed mends, neither simulated, and both a change to the bank that needs a review:

  - Take the gate bias from a diode-connected pfet_01v8_lvt replica referred to VDD/2, so that the curve follows the threshold. At ss_cold the bias would then fall by about 0.37 V, and the varactor stress at the pump's 1.65 V rail (1.787 V at ss, 1.71 V and −40 °C in the startup run here) would pass 1.95 V unless less swing reaches the gates.
  - Split each varactor into sections with staggered gate biases, which spreads the curve over a wider range of vctrl. This lowers the gain and needs more varactor for the same overlap, against the top band's room for the layout (D-5).

- Rows: the margin, overlap and upper middle-third rows at slow_hot and −40 °C (ss_cold), and the lower middle-third and gain rows at fast_cold, 1.71 V and 125 °C (ff_hot_low), can be kept as osc rows with ``at`` conditions, for two more osc runs in CI of about 2.4 CPU minutes each.

Calibration target at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ss_passive_low calibration keeps code 14 against a knee of 16.38 (knee offset −2.376, limit within one code).
  The 858.2 mV target is 0.88 of the swing at the knee (about 975 mV), against 0.99 at ff_passive_high, which meets the row, and 1.03 at ss, 1.71 V and −40 °C, which misses it the other way.
  Low resistors lower the coil's series resistance, so the swing rises at every code, while the target, taken from one res_high_po string and a low-threshold diode fed through 126 kΩ, rises much less.
- At ss, 1.71 V and −40 °C with low passives the offset is +1.626, close to the +1.604 of the same condition with high passives in CI, which is listed open.
- No mend is proposed here. The target must follow the coil's loss as well as temperature and supply.
  As a share of the swing at code 31 the knee lies at 0.656 to 0.718 over the four distinct startup conditions here (with the knee refitted as below at ff, 1.71 V and 125 °C), and one code is about 3 % of that swing, so one fixed share would miss by about a code, as the review found on the CI curves (WP-6).
- A passive crossing cannot be a row, because ``at`` sets only the supply, the temperature and parameters, so these misses stay listed.

Knee fit at ff, 1.71 V and 125 °C with high passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The knee offset reads +2.619 (code 17 against a knee of 14.38).
  The oscillator does not run at code 6 there (7.65 mV), and the post script fits the current-limited line through codes 6, 9 and 12.
  Through codes 9 and 12 alone the knee is 17.56 and the offset −0.56, within the row.
- This is a fault of the measurement. Proposed mend: the knee fit leaves out codes whose swing stays under the 20 mV rest limit and fails with fewer than two running codes, with a test on a swing curve whose lowest code is dead.
  It needs no row.

Pump sink at ff_passive_high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The sink current at cp = 0.45 V is 0.9494 of that at 0.9 V (limit 0.95).
  It is 0.9517 to 0.9560 at the other crossings and 0.951 at fast_cold in CI, so the row has little margin anywhere.
  The sink legs are 0.5 µm units with no cascode, and they lose about 5 % of their current over that drain swing.
- In a scratch copy of the pump with the sink, dummy, replica and bias units at L = 0.75 µm and w = 6 µm, the ratio is 0.964 to 0.968 at ff_passive_high, fast_cold, slow_hot and ss_cold.
  The static phase error then grows to 27.0 to 53.2 ps (53.2 ps at ss_cold, over the 50 ps limit) and the spur to −49.0 to −54.1 dBc, because the source legs' channel charge no longer matches.
- Proposed mend: lengthen the source and sink legs together so that their charge still matches, then repeat the static error with mismatch at every corner. This was not simulated.
- The passive crossing cannot be a row, so it stays listed.

Other observations
~~~~~~~~~~~~~~~~~~

- In the div bench at ff_passive_high, ``clk1g``, ``clk500m`` and ``fb`` overshoot the 1.89 V supply to 1.960, 1.964 and 1.950 V. No row reads it.
- The lock window is 276.7 ps at ss_cold, 3.3 ps inside its 280 ps limit.
- The start-up margin at ff_passive_high is 4.471 mV.
- For DR-1 the gain bench gives 1.649 and 1.772 MHz with 66.42° and 68.36° at 110 MHz/V, and 3.131 and 3.276 MHz with 66.12° and 64.69° at 220 MHz/V, at ss_passive_low and ff_passive_high. Over the four crossings the bandwidth stays within 1.588 to 3.276 MHz and the margin at or above 62.65°.

Not run
~~~~~~~

- The lock, loop and model benches, and the logic.
- Mismatch samples.
- The startup bench at the transistor crossings, which its CI rows cover.
- The extracted bank. Every run used the bank's schematic.

Figures
-------

The tables below are written by ``benches/crossings.tcl`` from the runs in ``build/crossings`` and are replaced at every run.

.. crossings results start

The runs were made on commit 0f1a8d1b98 with 3 changed or new files in the working tree (benches/crossings.tcl, doc/crossings.rst, signoff/bank.toml).
By the end of the runs the working tree also held changes to layout/, tests/cases/crossings_bracket.toml, tests/cases/crossings_config.toml, tests/cases/crossings_figures.log, tests/cases/crossings_figures_garbled.log, tests/cases/crossings_garbled.toml, tests/cases/crossings_limits.toml, tests/cases/crossings_missing_corner.toml, tests/cases/crossings_run.log, tests/cases/crossings_run_no_times.log, tests/cases/crossings_run_unfinished.log, tests/cases/crossings_unclosed.toml, tests/cases/crossings_values.csv, tests/cases/crossings_values_garbled.csv, tests/cases/crossings_values_header.csv, tests/cases/crossings_values_short.csv, tests/crossings.test.
No file under circuits/ differed from the commit.
The bank's schematic had the SHA-256 checksum 5005e598a994d7beba69b75858aab56190ad5c574526dd0c1acf829a486a392f before and after the runs.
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
startup  ss_passive_low   ss_passive_low, ss_passive_low temp=-40, ss_passive_low temp=125 vdd=1.71     1     ran         451.5
startup  ff_passive_high  ff_passive_high, ff_passive_high temp=-40, ff_passive_high temp=125 vdd=1.71  1     ran         447.1
osc      ss_cold          ss_cold                                                                       1     no figures  136.3
osc      ff_hot_low       ff_hot_low                                                                    1     ran         144.2
osc      ss_passive_low   ss_passive_low                                                                0     ran         145.0
osc      ff_passive_high  ff_passive_high                                                               0     ran         153.0
gain     ss_cold          ss_cold                                                                       0     ran         106.7
gain     ff_hot_low       ff_hot_low                                                                    0     ran         104.4
gain     ss_passive_low   ss_passive_low                                                                0     ran         108.7
gain     ff_passive_high  ff_passive_high                                                               0     ran         109.8
pump     ss_cold          ss_cold                                                                       0     ran         47.0
pump     ff_hot_low       ff_hot_low                                                                    0     ran         38.9
pump     ss_passive_low   ss_passive_low                                                                0     ran         32.7
pump     ff_passive_high  ff_passive_high                                                               1     ran         38.9
pfd      ss_cold          ss_cold                                                                       0     ran         47.1
pfd      ff_hot_low       ff_hot_low                                                                    0     ran         45.0
pfd      ss_passive_low   ss_passive_low                                                                0     ran         40.6
pfd      ff_passive_high  ff_passive_high                                                               0     ran         54.4
div      ss_cold          ss_cold                                                                       0     ran         22.5
div      ff_hot_low       ff_hot_low                                                                    1     no figures  23.1
div      ss_passive_low   ss_passive_low                                                                1     no figures  23.1
div      ff_passive_high  ff_passive_high                                                               0     ran         24.9
buffer   ss_cold          ss_cold                                                                       0     ran         7.6
buffer   ff_hot_low       ff_hot_low                                                                    0     ran         7.1
buffer   ss_passive_low   ss_passive_low                                                                0     ran         7.7
buffer   ff_passive_high  ff_passive_high                                                               0     ran         7.5
tail     ss_cold          ss_cold                                                                       0     ran         2.2
tail     ff_hot_low       ff_hot_low                                                                    0     ran         2.1
tail     ss_passive_low   ss_passive_low                                                                0     ran         1.9
tail     ff_passive_high  ff_passive_high                                                               0     ran         1.9
=======  ===============  ============================================================================  ====  ==========  =====

Runs that did not give every figure:

- osc at ss_cold: no figures in ss_cold, osc ss_cold: the post of bench osc exited with 1: (file "measure/osc_post.tcl" line 173); see build/crossings/osc_ss_cold/spec/osc/ss_cold/post.log
- div at ff_hot_low: no figures in ff_hot_low, div ff_hot_low: the post of bench div exited with 1: div_post: div: 0 fb rising edges after 1.4e-08 s, three are needed; see build/crossings/div_ff_hot_low/spec/div/ff_hot_low/post.log
- div at ss_passive_low: no figures in ss_passive_low, div ss_passive_low: the post of bench div exited with 1: div_post: div: 0 fb rising edges after 1.4e-08 s, three are needed; see build/crossings/div_ss_passive_low/spec/div/ss_passive_low/post.log

The runs used 39.7 CPU minutes in all, summed from each run's own times.

startup
~~~~~~~

=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================
Figure                     Limit                   ss_passive_low  ss_passive_low temp=-40  ss_passive_low temp=125 vdd=1.71  ff_passive_high  ff_passive_high temp=-40  ff_passive_high temp=125 vdd=1.71
=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================
trial                      no limit                1.300000e+01    1.700000e+01             1.300000e+01                      1.500000e+01     1.500000e+01              1.700000e+01
reached                    no limit                -2.720920e-07   1.710000e+00             -2.720920e-07                     1.890000e+00     1.890000e+00              1.709999e+00
calibrated_code            no limit                14              17                       14                                15               15                        17
fallback_code              no limit                25              25                       25                                25               25                        25
knee_code                  at least 4, at most 27  16.38 pass      15.37 pass               16.38 pass                        15.27 pass       15.27 pass                14.38 pass
knee_offset                at least -1, at most 1  -2.376 miss     1.626 miss               -2.376 miss                       -0.2727 pass     -0.2727 pass              2.619 miss
target_mv                  no limit                858.2           1109                     858.2                             956.6            956.6                     689.8
start_calibrated_mv        no limit                868.3           1136                     868.3                             961              961                       706.5
start_fallback_mv          no limit                1248            1370                     1248                              1264             1264                      957.8
start_margin_mv            at least 0 mV           10.05 pass      27.3 pass                10.05 pass                        4.471 pass       4.471 pass                16.67 pass
core_calibrated_ma         no limit                2.1             2.27                     2.1                               2.322            2.322                     2.46
core_fallback_ma           no limit                3.471           3.166                    3.471                             3.673            3.673                     3.499
core_ratio                 at most 0.8, tt only    0.605           0.7168                   0.605                             0.6323           0.6323                    0.703
stress_nmos_v              at most 1.95 V          1.678 pass      1.701 pass               1.678 pass                        1.899 pass       1.899 pass                1.669 pass
stress_pmos_v              at most 1.95 V          1.459 pass      1.507 pass               1.459 pass                        1.422 pass       1.422 pass                1.235 pass
stress_tail_unit_v         at most 1.95 V          0.7187 pass     0.7921 pass              0.7187 pass                       0.7618 pass      0.7618 pass               0.6778 pass
stress_varactor_v          at most 1.95 V          1.776 pass      1.787 pass               1.776 pass                        1.779 pass       1.779 pass                1.747 pass
stress_varactor_channel_v  no limit                1.776           1.787                    1.776                             1.779            1.779                     1.747
stress_varactor_well_v     no limit                1.776           1.787                    1.776                             1.779            1.779                     1.747
stress_switch_off_v        at most 1.95 V          1.458 pass      1.393 pass               1.458 pass                        1.693 pass       1.693 pass                1.532 pass
stress_switch_on_v         at most 1.95 V          1.724 pass      1.718 pass               1.724 pass                        1.905 pass       1.905 pass                1.729 pass
switch_junction_v          at least 0 V            0.3586 pass     0.2373 pass              0.3586 pass                       0.4909 pass      0.4909 pass               0.5205 pass
stress_vctrl_top_v         no limit                1.65            1.65                     1.65                              1.65             1.65                      1.65
stress_vctrl_bottom_v      no limit                0.45            0.45                     0.45                              0.45             0.45                      0.45
stress_swing_min_mv        no limit                856             1114                     856                               942.5            942.5                     699.4
decision_code              no limit                14              17                       14                                15               15                        17
swing_code                 no limit                14              17                       14                                15               15                        17
code_gap                   at most 1               0 pass          0 pass                   0 pass                            0 pass           0 pass                    0 pass
monotonic                  at least 1              1 pass          1 pass                   1 pass                            1 pass           1 pass                    1 pass
stable                     at least 1              1 pass          1 pass                   1 pass                            1 pass           1 pass                    1 pass
settle_mv                  no limit                4.608           2.79                     4.608                             2.281            2.281                     4.815
swing_mv_6                 no limit                350.8           452.4                    350.8                             420.9            420.9                     7.65
swing_mv_9                 no limit                588.5           711.6                    588.5                             653.3            653.3                     330.3
swing_mv_12                no limit                767.2           913.6                    767.2                             826.5            826.5                     489.1
swing_mv_14                no limit                866.4           1013                     866.4                             918.2            918.2                     581.8
swing_mv_15                no limit                911.7           1057                     911.7                             959.3            959.3                     624.6
swing_mv_16                no limit                962             1102                     962                               1001             1001                      672.3
swing_mv_17                no limit                997             1136                     997                               1035             1035                      706.1
swing_mv_18                no limit                1034            1171                     1034                              1068             1068                      742.3
swing_mv_19                no limit                1069            1204                     1069                              1100             1100                      776.5
swing_mv_20                no limit                1104            1236                     1104                              1131             1131                      811
swing_mv_22                no limit                1166            1293                     1166                              1188             1188                      872.8
swing_mv_26                no limit                1278            1395                     1278                              1290             1290                      986.6
swing_mv_31                no limit                1380            1495                     1380                              1399             1399                      1107
=========================  ======================  ==============  =======================  ================================  ===============  ========================  =================================

osc
~~~

================  =====================================  =========  ============  ==============  ===============
Figure            Limit                                  ss_cold    ff_hot_low    ss_passive_low  ff_passive_high
================  =====================================  =========  ============  ==============  ===============
fmin_mhz          at most 3900 MHz                       none miss  3733.53 pass  3784.12 pass    3469.14 pass
fmax_mhz          at least 4100 MHz                      none miss  4563.55 pass  4642.46 pass    4508.88 pass
overlap_pct       at least 30 %                          none miss  38.74 pass    53.15 pass      43.26 pass
kvco_mhz_per_v    at least 110 MHz/V, at most 220 MHz/V  none miss  102.00 miss   157.06 pass     176.63 pass
band_4g           no limit                               none       9             11              6
margin_steps      at least 0.2                           none miss  0.374 pass    0.841 pass      0.768 pass
mid_position_min  at least 0.3333                        none miss  0.175 miss    0.402 pass      0.596 pass
mid_position_max  at most 0.6667                         none miss  0.207 pass    0.443 pass      0.622 pass
f_lo_b0           no limit                               none       4563.55       4642.46         4508.88
f_mid_b0          no limit                               none       4481.26       4568.38         4448.91
f_hi_b0           no limit                               none       4459.73       4509.42         4360.54
f_lo_b1           no limit                               none       4498.50       4577.89         4421.77
f_mid_b1          no limit                               none       4418.88       4505.77         4364.85
f_hi_b1           no limit                               none       4398.42       4449.07         4280.25
f_lo_b2           no limit                               none       4436.05       4515.64         4339.20
f_mid_b2          no limit                               none       4358.90       4445.46         4285.14
f_hi_b2           no limit                               none       4339.50       4390.90         4204.02
f_lo_b3           no limit                               none       4375.93       4455.66         4260.81
f_mid_b3          no limit                               none       4301.23       4387.26         4209.37
f_hi_b3           no limit                               none       4282.71       4334.75         4131.50
f_lo_b4           no limit                               none       4318.11       4397.71         4186.28
f_mid_b4          no limit                               none       4245.69       4331.08         4137.29
f_hi_b4           no limit                               none       4228.06       4280.52         4062.45
f_lo_b5           no limit                               none       4262.37       4341.77         4115.26
f_mid_b5          no limit                               none       4192.15       4276.81         4068.53
f_hi_b5           no limit                               none       4175.30       4228.06         3996.57
f_lo_b6           no limit                               none       4208.64       4287.67         4047.55
f_mid_b6          no limit                               none       4140.50       4224.32         4002.91
f_hi_b6           no limit                               none       4124.38       4177.32         3933.61
f_lo_b7           no limit                               none       4156.74       4235.37         3982.84
f_mid_b7          no limit                               none       4090.60       4173.55         3940.14
f_hi_b7           no limit                               none       4075.19       4128.20         3873.33
f_lo_b8           no limit                               none       4106.68       4184.73         3920.99
f_mid_b8          no limit                               none       4042.44       4124.41         3880.11
f_hi_b8           no limit                               none       4027.68       4080.63         3815.62
f_lo_b9           no limit                               none       4058.24       4135.67         3861.72
f_mid_b9          no limit                               none       3995.82       4076.77         3822.50
f_hi_b9           no limit                               none       3981.65       4034.47         3760.26
f_lo_b10          no limit                               none       4011.37       4088.15         3804.89
f_mid_b10         no limit                               none       3950.70       4030.59         3767.23
f_hi_b10          no limit                               none       3937.09       3989.69         3707.07
f_lo_b11          no limit                               none       3965.99       4042.02         3750.29
f_mid_b11         no limit                               none       3906.98       3985.77         3714.10
f_hi_b11          no limit                               none       3893.89       3946.22         3655.89
f_lo_b12          no limit                               none       3922.07       3997.29         3697.85
f_mid_b12         no limit                               none       3864.62       3942.27         3663.02
f_hi_b12          no limit                               none       3852.04       3903.99         3606.66
f_lo_b13          no limit                               none       3879.43       3953.88         3647.35
f_mid_b13         no limit                               none       3823.51       3899.99         3613.77
f_hi_b13          no limit                               none       3811.37       3862.93         3559.17
f_lo_b14          no limit                               none       3838.12       3911.64         3598.73
f_mid_b14         no limit                               none       3783.61       3858.90         3566.32
f_hi_b14          no limit                               none       3771.91       3822.99         3513.38
f_lo_b15          no limit                               none       3797.95       3870.61         3551.78
f_mid_b15         no limit                               none       3744.79       3818.92         3520.51
f_hi_b15          no limit                               none       3733.53       3784.12         3469.14
================  =====================================  =========  ============  ==============  ===============

gain
~~~~

==========================  =================================  ==========  ==========  ==============  ===============
Figure                      Limit                              ss_cold     ff_hot_low  ss_passive_low  ff_passive_high
==========================  =================================  ==========  ==========  ==============  ===============
band                        no limit                           7           9           11              6
tail_code                   no limit                           17          16          14              15
lock_vctrl_v                no limit                           0.9592      0.7219      0.8032          0.8698
kvco_mhz_per_v              no limit                           152.68      136.97      176.90          185.76
kvco_step_mhz_per_v         no limit                           161.19      135.43      173.84          196.31
curve_rms_mhz               no limit                           0.019       0.005       0.028           0.014
icp_ua                      no limit                           341.31      404.01      418.00          380.24
icp_up_ua                   no limit                           341.21      403.91      418.07          380.29
icp_dn_ua                   no limit                           341.41      404.12      417.94          380.19
varactor_load_pf            no limit                           0.331       0.470       0.389           0.323
doublet_fast_share          no limit                           0.7008      0.6816      0.7740          0.7709
doublet_tau_ns              no limit                           39.34       28.30       22.58           46.66
bandwidth_mhz               at least 1.5 MHz, at most 4.5 MHz  2.134 pass  1.952 pass  2.560 pass      2.827 pass
phase_margin_deg            at least 55 deg                    66.45 pass  64.44 pass  67.07 pass      65.98 pass
bandwidth_low_gain_mhz      no limit                           1.588       1.601       1.649           1.772
phase_margin_low_gain_deg   no limit                           67.56       64.04       66.42           68.36
bandwidth_high_gain_mhz     no limit                           2.938       2.982       3.131           3.276
phase_margin_high_gain_deg  no limit                           63.81       62.65       66.12           64.69
closed_loop_mhz             no limit                           3.125       2.898       3.752           4.185
cpu_s                       no limit                           103.2       100.3       105.0           105.9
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

==========  =======================  ========  ==========  ==============  ===============
Figure      Limit                    ss_cold   ff_hot_low  ss_passive_low  ff_passive_high
==========  =======================  ========  ==========  ==============  ===============
fb_mhz      no limit                 153.1257  none        none            153.1248
ratio       at least 32, at most 32  32 pass   none miss   none miss       32 pass
delay_ns    no limit (stretch)       0.7985    none        none            0.4701
current_ma  no limit                 1.9476    none        none            2.0705
==========  =======================  ========  ==========  ==============  ===============

buffer
~~~~~~

==========  =======================================  =====================  =====================  =====================  =====================
Figure      Limit                                    ss_cold                ff_hot_low             ss_passive_low         ff_passive_high
==========  =======================================  =====================  =====================  =====================  =====================
current_ma  no limit                                 2.5682615863e+00       2.2229072329e+00       2.3445626503e+00       2.4194023325e+00
duty_pct    at least 47 %, at most 53 %, 10 samples  50.001 pass (nominal)  50.002 pass (nominal)  50.001 pass (nominal)  50.001 pass (nominal)
swing_mv    no limit                                 594.2                  410.8                  474.9                  551.7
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
