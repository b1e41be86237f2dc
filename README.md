# rosewood-tank

rosewood-tank is a 4.0 GHz integer-N charge-pump PLL for the SKY130 process, delivered as hard IP to clock a wide stacked-memory PHY.
It multiplies a 125 MHz reference by 32 and runs from 1.8 V ± 5 % between −40 and 125 °C.

Its oscillator is a complementary cross-coupled LC core of low-threshold devices whose tail is a 5-bit binary array of units (135 µA at tt with the tail node at 0.3 V, tail bench), switched at their sources.
At cold start the control logic sets the tail, band by band, at the knee between the current-limited and voltage-limited regimes, where the noise-to-carrier ratio is lowest.
A fallback mode holds one fixed tail code (FALLBACK_TAIL, 25 at reset) instead.

## Block diagram

```
 ref 125 MHz --> pfd --up/dn--> pump --cp--> filter --vctrl--> vco --------------> outbuf --> outp/outn
                  ^ (reset      (replica     (R1 C1 C2 R3,     (core, tail[4:0],      (CML, 100 fF
                  |  delay,      amplifier)   varactors as C3)  bank[3:0], coil)       per side)
                  |  lock                                        |        |
                  |  window)                                     |        +--> peak detector, latched comparator --> pd_out
                  fb 125 MHz                                     v 4.0 GHz
                 div4 <-- tspc_div2 <-- cml2cmos <-- cml_div2_2g <-- cml_div2_4g
```

Every block is one hand-written SPICE subcircuit in `circuits/`, built from the PDK's devices (nfet_01v8, pfet_01v8 and their low-threshold variants, res_high_po, cap_mim_m3_1) and, where a flip-flop or gate is meant, its standard cells.
The coil is a pi model of 1.4 nH with Q = 10 at 4 GHz, kept outside the IP.
`circuits/vco.spice`, `circuits/divider.spice` and `circuits/pll.spice` only connect blocks.

| Port of `pll` | Direction | Meaning |
|---|---|---|
| ref | in | 125 MHz reference |
| iref | in | 20 µA bias current from the chip |
| b0 to b3 | in | band code of the capacitor bank |
| t0 to t4 | in | tail code of the oscillator |
| cp_en | in | pump enable |
| vc_hold | in | holds vctrl at VDD/2 (band search) |
| pd_clk | in | comparator clock, one pulse per decision |
| fb | out | oscillator divided by 32 |
| pd_out | out | high when the swing reaches the calibration target |
| phase_bad, phase_early | out | lock window flag, and which edge led |
| outp, outn | out | 4.0 GHz CML output |

The oscillator's gain is negative (a higher vctrl adds varactor capacitance), so the pump sinks current on `up` and sources it on `dn`.
The varactors are low-threshold PMOS (pfet_01v8_lvt) in inversion mode with their n-well on vctrl, and their gates are AC-coupled to the tank and biased at 0.21 VDD.
A clamp in the pump holds cp near 0.83 VDD (1.43 to 1.57 V over the corners), so that no varactor sees more than 1.95 V even with the loop at its rail.
An off unit of the bank holds its switch nodes near 1 V, so that the coupled swing keeps every switch terminal within 1.95 V.

## Control logic

The control logic `pll_ctrl` is synthesisable SystemVerilog in `rtl/`, clocked at 62.5 MHz from `ref` divided by two.
It calibrates the tail at band 8, searches the band by counting both edges of `fb` over 128 logic cycles, calibrates again in the chosen band and closes the loop.
A lock detector watches the PFD's lock window, retries one band where the loop can't reach 4.0 GHz, and reports loss of lock.
Its ports, registers and timing are in `doc/logic.rst`.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, mode (0 calibrated, 1 fallback), restart, auto_restart |
| 1 | FALLBACK_TAIL | tail code of fallback mode (25 at reset) |
| 2 | BAND_OVERRIDE | band code, override enable |
| 3 | STATUS | locked, lost_lock (write 1 to clear), cal_failed, busy |
| 4, 5 | RESULT | chosen band code, chosen tail code |

FALLBACK_TAIL is the calibrated code of the worst band found (band 15 at ss, 1.71 V, −40 °C, code 23, startup deck outside CI, schematic) plus two codes for mismatch.
It was chosen before the core saving was measured.

## Results

Every figure is from `.ci/run` on a clean clone of 508dda0 with an empty HOME, at the three corners of the specification: tt (1.8 V, 27 °C), slow_hot (ss, 1.71 V, 125 °C, R and C high) and fast_cold (ff, 1.89 V, −40 °C, R and C low).
The startup bench also runs at two crossings, ss at 1.71 V and −40 °C, and ff at 1.71 V and 125 °C, and the div bench at the second.
Where a row takes mismatch samples, the worst of ten samples at each corner is given.
The bank is drawn, and every bench that holds it (osc, startup, buffer, div, gain, model, loop and lock) simulates its layout as Magic extracts it, capacitance only, with the other blocks as schematics. The pfd, pump and tail benches hold no bank and are schematic, and the flow bench times the routed logic.
The gain, model and loop benches fit the behavioural model to the transistor blocks at each corner. The figures of the gain and model benches (the jitter budget's aside, which are estimates, below), the loop bench's settling run and its step agreement come from the model so fitted, and the logic bench runs `pll_ctrl` against the typical fit (`model/params_tt.spice`, fitted on the extracted bank).
The From column says which.

| Row | Limit | Worst | Where | Bench | From |
|---|---|---|---|---|---|
| Lowest band frequency over vctrl 0.45 to 1.35 V | ≤ 3900 MHz | 3728.6 MHz | fast_cold | osc | extracted bank |
| Highest band frequency over vctrl 0.45 to 1.35 V | ≥ 4100 MHz | 4232.4 MHz | slow_hot | osc | extracted bank |
| Least overlap of adjacent bands | ≥ 30 % | 42.01 % | slow_hot | osc | extracted bank |
| f(VDD/2) inside the middle third of every band | 0.333 to 0.667 | 0.373 to 0.600 | slow_hot, fast_cold | osc | extracted bank |
| Oscillator gain at 4.0 GHz | 110 to 220 MHz/V | 126.6 to 166.1 MHz/V | fast_cold, tt | osc | extracted bank |
| Margin of 4.0 GHz in the chosen band | ≥ 0.2 band step | 0.519 step | fast_cold | osc | extracted bank |
| Reference spur, at 220 MHz/V | ≤ −40 dBc | −62.17 dBc | slow_hot | pump | schematic |
| Static phase error before trim, mismatch | ≤ 50 ps | 15.18 ps | slow_hot | pump | schematic |
| Pump's top rail with dn held | ≤ 1.65 V | 1.562 V | fast_cold | pump | schematic |
| Source current at 1.35 V, sink current at 0.45 V, over that at 0.9 V | ≥ 0.95 | 1.017 and 0.966 | slow_hot, fast_cold | pump | schematic |
| Output duty cycle, 100 fF per side, mismatch | 47 to 53 % | 49.66 % | slow_hot | buffer | extracted bank |
| Divide ratio, oscillator at band 0, vctrl 0.45 V, tail code 15 (the top of the range) | 32 | 32 | all, and ff at 1.71 V and 125 °C | div | extracted bank |
| Divider delay, tank crossing to fb edge (stretch row, no limit) | | 0.819 ns | slow_hot | div | extracted bank |
| Skew of the PFD's outputs (stretch row, no limit) | | 1.6 ps | fast_cold | pfd | schematic |
| Lock window errors (fb ±100, ±300, ±3000 ps, ±1 %) | 0 | 0 at tt and fast_cold; at slow_hot the test points hold on the kit's cell netlists, but with the cells' own junctions and wiring a 300 ps error reads as inside the window (PFD alone with the kit's cells as their layouts extract, a run outside CI) | all | pfd | schematic |
| Start-up margin over the target, calibrated and fallback codes | ≥ 0 mV | 6.65 mV | slow_hot | startup | extracted bank |
| Start-up margin at the two crossings | ≥ 0 mV | 12.85 and 10.15 mV | crossings | startup | extracted bank |
| Calibrated code less knee | within ±1 code | −0.073 to +0.291 | fast_cold, tt | startup | extracted bank |
| Calibrated code less knee, ss at 1.71 V and −40 °C | within ±1 code | +2.258 (not met, open) | crossing | startup | extracted bank |
| Calibrated code less knee, ff at 1.71 V and 125 °C | within ±1 code | +0.305 | crossing | startup | extracted bank |
| Core current, calibrated over fallback code | ≤ 0.8 | 0.670 (codes 16 and 25) | tt | startup | extracted bank |
| Calibration decision against measured swing | ≤ 1 code | 0 codes | all | startup | extracted bank |
| Largest NMOS pair voltage at vctrl 0.45 and 1.65 V, bands 8 and 0 | ≤ 1.95 V | 1.902 V | fast_cold | startup | extracted bank |
| Largest varactor voltage (gate to channel and to n-well) at vctrl 0.45 and 1.65 V | ≤ 1.95 V | 1.788 V | slow_hot | startup | extracted bank |
| Largest voltage across an off bank switch | ≤ 1.95 V | 1.604 V | fast_cold | startup | extracted bank |
| Largest voltage across an on bank switch | ≤ 1.95 V | 1.902 V | fast_cold | startup | extracted bank |
| Lowest node of an off bank switch, settled | ≥ 0 V | 0.399 V | slow_hot | startup | extracted bank |
| Tail step per code, tail node at 0.3 V | 0.8 to 1.2 of the mean | 1.000 | all | tail | schematic |
| Tail current's error at a calibration or sweep decision, vc_hold asserted | ≤ 0.25 unit step | 0.053 step | slow_hot | startup | extracted bank |
| Tail current's shift when vc_hold falls and the gate-line filter joins, code 31 | ≤ 0.25 unit step | 0.212 step | fast_cold | tail | schematic |
| Logic bench failed checks (eight cases against the model) | 0 | 0 (one listed miss, below) | tt | logic | model |
| Unknown outputs after reset (Icarus) | 0 | 0 | RTL | logic | RTL |
| Cold start to lock, normal case | ≤ 20 µs | 13.06 µs (18.01 µs with the band retry) | tt | logic | model |
| Loop bandwidth (open-loop unity gain) | 1.5 to 4.5 MHz | 1.600 to 2.883 MHz | slow_hot, fast_cold | gain | model |
| Phase margin | ≥ 55° | 66.05° | fast_cold | gain | model |
| Phase margin at 110 and 220 MHz/V, the ends of the oscillator gain row | ≥ 60° (D-2) | 64.03° at 220 MHz/V | slow_hot | gain | model |
| Cold start to lock, fitted model with the logic | ≤ 20 µs | 13.256 µs | slow_hot | model | model |
| Cold start to lock in fallback mode (no limit) | | 11.784 µs | all | model | model |
| Random jitter, 10 kHz to 62.5 MHz, calibrated mode | ≤ 1.5 ps, stretch ≤ 1.2 ps | 0.234 ps (0.221 at tt) | slow_hot | model | estimate: impulse sensitivity, tail pushing and `.noise` of the extracted bank's oscillator, loop side shaped by the fitted loop |
| Random jitter, fallback mode (stretch row, no limit) | | 0.211 ps | tt | model | estimate, as above |
| Injected 10 MHz sine into the tail node against the budget's conversion | within ±1 dB | +0.261 dB | fast_cold | model | extracted bank's oscillator |
| Calibrated code less the quietest code of the budget's sweep, L(1 MHz) | within ±1 code | −3 (not met, open) | tt | model | estimate, as above |
| Calibrated code's L(10 MHz) over the lowest of the seven-code sweep | ≤ 1 dB | 0.55 dB (0.74 dB at 1 MHz) | tt | model | estimate, as above |
| Core current saved against FALLBACK_TAIL | ≥ 20 % | 31.34 % (codes 16 and 25, band 8) | tt | model | model |
| Power in lock, calibrated mode | ≤ 40 mW, stretch ≤ 30 mW | 15.12 mW (17.35 mW in fallback mode) | tt | loop | extracted bank |
| Power in lock at every corner (stretch rows, no limit) | | 13.89 to 16.54 mW calibrated, 15.78 to 19.09 mW fallback | all | loop | extracted bank |
| Settling run: frequency, last ten cycles | 3996 to 4004 MHz | 3999.84 MHz | slow_hot | loop | model with transistor PFD, pump and filter |
| Settling run: largest phase error, last ten cycles | ≤ 50 ps | 18.90 ps | slow_hot | loop | model with transistor PFD, pump and filter |
| Ten cycles on transistors: tank cycles in each fb cycle | 32 | 32 | all | loop | extracted bank |
| Ten cycles on transistors: sign of the correction of a 200 ps step | +1 | +1 | all | loop | extracted bank |
| Model against transistors after a 200 ps step | ≤ 20 % | 8.60 % | tt | loop |
| Ten cycles on transistors without the step: drift | ≤ 3 ps (DR-3) | 12.41 ps (not met, open) | fast_cold | loop | extracted bank | model and extracted bank |
| Lock, whole transistor loop: frequency | 3996 to 4004 MHz | 4002.5 MHz | tt | lock | extracted bank |
| Lock, whole transistor loop: largest phase error, last ten cycles | ≤ 50 ps | 46.27 ps | tt | lock |
| Lock, whole transistor loop: phase trend over the last ten cycles | within ±5 ps (D-17) | −44.14 ps (not met, open) | tt | lock | extracted bank | extracted bank |
| Lock, model against transistors over the whole run | ≤ 20 % | 8.34 % | tt | lock | model and extracted bank |
| Largest phase deviation of the model oscillator, logic bench (stretch row, no limit) | | 6391.8 rad | tt | logic | model |
| Setup slack of the routed logic, worse of the two slow Liberty corners and fast, 5 % derate | ≥ 0 ns | 0.344 and 2.862 ns | ss_n40C_1v60, ff_n40C_1v95 | flow | routed logic |
| Hold slack of the routed logic, worse of the two slow Liberty corners and fast, 5 % derate | ≥ 0 ns | 0.185 and 0.119 ns | ss_n40C_1v60, ff_n40C_1v95 | flow | routed logic |
| Routing DRC and antenna violations of the routed logic | 0 | 0 | | flow | routed logic |

`signoff run signoff/bank.toml` judges the drawn bank alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match against `circuits/bank.spice`, and the three band rows on the extracted bank with the same figures as above (3728.6 MHz, 4232.4 MHz, 42.01 %). It ends in SIGNOFF PASS, and its layout fault (a group of seven units in place of eight) is caught by LVS.
The bank is 79.72 µm by 232.14 µm, 18,498 µm² (`bank.area_um2`). Its wiring adds 85 to 87 fF of differential capacitance at the top band, against about 29 fF estimated before drawing, and the fixed capacitors were resized to re-centre the bands on it (`doc/layout.rst`).

The lock bench starts the whole loop on transistors from band 6, tail code 16 (the codes that the search and the calibration choose at tt on the extracted bank) and a 1 ns phase error at the PFD, and runs 280 ns at 5 ps steps. Its filter is preset short of lock by the charge that the phase error pumps in, found by two short model runs, so that the error settles on the loop's fast response (`doc/model.rst`). It then runs the same start on the model fitted at tt.
The loop bench settles the fitted oscillator and dividers with the transistor PFD, pump and filter for 2 µs from the state that the cold start hands over, then trims vctrl on the transistor oscillator to 4000 ± 0.1 MHz and runs ten reference cycles on transistors twice, with and without a 200 ps step of ref, judged on their difference (the runs are described in `doc/model.rst`).
The settling run is 2 µs because the clamp on cp limits the current that reaches C1 while the loop slews, and the phase error left then decays with R1 and C1 (about 0.45 µs).
The power row is the supply power of those transistor runs in lock at the calibrated code.
The run without the step drifts 5.32 to 12.41 ps over its ten cycles (slow_hot and fast_cold), against the 3 ps that the design review asks, because the loop is still settling when the ten cycles start, and the lock bench ends with a phase trend of −44.14 ps over its last ten cycles, the phase still recovering from its 1 ns start. Both rows are listed as open with the warm-ups and presets that were tried (design-failure notes). The lock bench's largest phase error is 46.27 ps of its 50 ps limit, against 17.04 ps in the clean-clone CI run on 571d6ca. The rise came with the tail's gate-line filter and the shorter fitting runs, and its cause has not been traced.
The jitter budget in the model bench is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so it builds the oscillator's phase noise from its impulse sensitivity (charge kicks in one transient on the transistor oscillator with the extracted bank), the pushing of its tail current and the `.noise` of its devices at the cycle's bias points, and shapes the pump, PFD, filter, divider and buffer noise by the loop with the gain bench's fitted gains (`doc/model.rst`). Every baseband source behind the tail node is converted through the pushing that ±40 µA steps into the tail node show at the end of each code's reference run (−56.9 MHz/mA at tt, code 16, about 2.6 times what the kicks give), and a 10 MHz sine into the tail node checks that conversion within 0.27 dB at every corner. The gate-line filter's resistor is silent in the budget's `.noise` runs and is listed as open.
The tail's gate line is filtered (1.99 MΩ and 10.1 pF), so the bias reference's flicker, which the mirror multiplies about 117 times, no longer reaches the array, and the tail current's noise fell by 20.5 dB at 1 and 10 MHz in a scratch `.noise` deck of bias and tail at tt. The filter is kept off the line while `vc_hold` is asserted, so that calibration steps settle. In the sweep at tt over the seven codes around the knee, L falls by about 0.27 dB a code with no minimum at the knee, while the figure of merit stays within 0.34 dB. The calibration buys core power at an unchanged figure of merit, and the calibrated code is 0.55 dB over the sweep's quietest at 10 MHz.
The flow bench takes each slow figure as the worse of `ss_100C_1v60` and `ss_n40C_1v60`, and both come from `ss_n40C_1v60`.
The startup bench's knee row misses at ss, 1.71 V and −40 °C, because the calibration target follows temperature but not the supply. Three target designs and the trim on the extracted bank are recorded in the design-failure notes.
The logic bench's shifted-curve case (the model's curve moved by 0.2 V) no longer locks on the typical fit of the extracted bank, through the retry mechanism of the review's D-12, and runs as a listed miss that the bench counts apart.
The stress rows are read in two short runs of the startup bench with vctrl held at 0.45 V and at 1.65 V, the pump row's typed maximum, from the operating point, in band 8 and band 0, at the calibrated code and at FALLBACK_TAIL.
Outside CI, `make crossings` runs every block's shortest bench at four corner crossings (`doc/crossings.rst`). The varactors' curve moves off centre at ss, 1.71 V, −40 °C and at ff, 1.71 V, 125 °C, where the band that the search chooses misses 4.0 GHz, and this is listed as open with the passive crossings' knee and pump sink.
Every row that is not met, and every bench, cell and fault of the specification not built yet, is listed in `signoff/pending` with its reason.

![Tuning curves at tt](plots/tuning_curves_tt.png)

![Lock transient at tt](plots/lock_tt.png)

![Cold start of the model at tt](plots/cold_start_tt.png)

![Open-loop Bode plot at the three corners](plots/bode.png)

![Layout of the bank, turned a quarter with the tank end on the right](plots/bank_layout.png)

![Phase noise by source at tt, calibrated against fallback mode (estimate)](plots/phase_noise_tt.png)

![Free-running L(1 MHz), L(10 MHz) and figure of merit against tail code at tt (estimate)](plots/phase_noise_code.png)

The first three plots are made by `plots/make_plots.tcl` from the osc and lock benches at tt (extracted bank) and from the logic bench's normal case (model), the Bode plot by `plots/bode.tcl` from the gain bench at each corner (model with bench-fitted gains), and the two phase-noise plots by `plots/phase_noise.tcl` and `plots/phase_noise_code.tcl` from the model bench at tt (estimates). These six were made from the files of the clean-clone CI run on 508dda0. The layout plot is made by `plots/bank_layout.py` from the bank's GDS (`make layout-plot`).

## Cost

The table gives each bench's time in the clean-clone CI run on 508dda0 on 8 cores, summed over its runs, on a machine that ran nothing else.
Every run is one ngspice thread. The command benches print their own CPU time (`cpu_s`, and the model bench `cpu_jitter_s` for its jitter budget), which is given where they do. For the others the figure is the wall time of each run, from its first to its last file, with at most eight runs at once.

| Bench | Runs | Minutes, all runs | CPU minutes printed by the bench |
|---|---|---|---|
| model | 3 (with the jitter budget and its sine check; the code sweep at tt only) | | 43.1 (1211, 667 and 705 s at tt, slow_hot and fast_cold; the budget 820, 307 and 325 s of them, the tt sweep 506 s and each sine check 84 to 89 s) |
| loop | 3 | | 30.1 (542, 587 and 675 s) |
| startup | 5 (3 corners and 2 crossings, each with two stress runs) | 28.5 | |
| osc, `signoff/pll.toml` | 3 | 12.7 | |
| osc, `signoff/bank.toml` | 3 | 11.8 | |
| pump | 33 (3 corners and 30 mismatch samples) | 10.5 | |
| lock | 1 (transistor run of 280 ns and the model's run) | | 8.2 (490 s) |
| gain | 3 | | 6.5 (131, 125 and 136 s) |
| flow | 1 (OpenROAD flow of `pll_ctrl`, OpenSTA at three Liberty corners) | | 6.1 (365 s) |
| buffer | 30 mismatch samples | 5.4 | |
| div | 4 (3 corners and ff at 1.71 V and 125 °C) | 4.1 | |
| logic | 1 (eight cases and the reset test) | | 3.9 (234 s) |
| pfd | 3 | 2.6 | |
| tail | 3 | 0.2 | |
| bank DRC, LVS and extraction | 1 | 0.2 | |
| faults | gain bench at 3 corners, tail bench at 3 corners, logic bench once; the bank's LVS once | | 7.1 (the gain runs 397 s, the logic run 32 s) |
| Total | | about 181 for the benches and faults | 184.8 CPU minutes for the whole CI job (bash's `times`: 182.2 user, 2.6 system) |

The whole job used 184.8 CPU minutes and took 33.5 minutes (2011 s) on 8 cores. That is still over the 180 CPU minutes that the sign-off run is allowed, and it stays listed as open in `signoff/pending`. A later clean-clone CI run, on afb2e7f, which changed documents only, used 179.3 CPU minutes (177.8 user, 1.5 system) and took 1972 s, so the same circuits and benches sit within run-to-run spread of the limit and the row stays open. `signoff/pll.toml` ended in SIGNOFF OPEN with all three faults caught, and `signoff/bank.toml` in SIGNOFF PASS with its fault caught.
Against the clean-clone CI run on 571d6ca (193.7 CPU minutes on the same machine), the fits' shorter tuning and decision runs saved about 9 minutes in the model bench's fitting part, 3.3 in the gain bench and 3.2 in its fault reruns, the osc ramp about 2.5 over both configurations, and the pump's mismatch samples little. The loop and lock benches read 2.5 and 0.8 minutes less, the loop bench partly from its shorter decision runs. The jitter budget grew by 7.1 minutes for the pushing steps, the seven-code sweep and the three sine checks, net of fewer kicks and bias points a code, and the startup bench by 4.9 for the sweep's decisions 64 ns after each step and the tail's new devices.
signoff started the pump and osc runs and the buffer samples first, and the model bench, the longest, 3.2 minutes in (listed as a tool row in `signoff/pending`). The model and loop benches then set the length of the first configuration. A 2-core machine runs two runs at a time, so the job should take about 95 minutes there, but this was not measured.

## Set-up

The project needs ngspice 45, the sign-off command `signoff`, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD, Magic and Netgen on the PATH, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, GNU make, g++, the SKY130 PDK under `$PDK_ROOT`, and a Python with NumPy and KLayout's module (`$PYTHON_EXE`) for the jitter budget and the layout plot.
`signoff` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The plots also need gnuplot (Debian's `gnuplot-nox`).

From a fresh clone, two commands do all the work:

```
make lock    # whole transistor loop at typical, prints its frequency and phase error
make test    # tests, the RTL, model and layout builds, then signoff run on signoff/pll.toml and signoff/bank.toml
```

`make bench BENCH=osc CORNER=slow_hot` runs one bench at one corner while designing, `make layout` draws the bank in Magic into `build/layout/bank.gds` and `make layout-plot` makes its picture, `make crossings` runs every block's shortest bench at the four corner crossings outside CI (`doc/crossings.rst`), `make rtl` synthesises the logic with Yosys, `make model` builds the Verilog-A oscillator and the co-simulated logic, `make flow` takes `pll_ctrl` through the kit's OpenROAD flow into `build/flow/`, `make dr3` runs the loop bench at tt again with its ten cycles' preset moved by 5 mV, `make dr7` repeats the model's fast_cold cold start at a ten times tighter reltol, and `make plots` remakes the plots in `plots/`.
Every target first builds the model files and the layout that its benches load, so `make lock` compiles the Verilog-A oscillator and draws the bank before its run.
`make lock` runs the lock bench's four rows and exits with an error while one of them misses. On a fresh clone of 3dc6625 with an empty HOME it met the frequency (4002.5 MHz), phase error (46.27 ps) and model agreement (8.34 %) rows and missed `lock_phase_trend` (−44.14 ps), which is listed in `signoff/pending`, so it exited with status 2.
CI (`.ci/run`) installs its Debian packages, checks the tools, the kit, the OpenROAD flow and the Python modules, prints `signoff/pending` and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `vco.spice`, `divider.spice` and `pll.spice` only connect blocks |
| `rtl/` | the control logic `pll_ctrl` in SystemVerilog, and its Yosys script |
| `model/` | the behavioural model (Verilog-A oscillator, XSPICE detector and comparator, pump, the loop's top, the typical parameters `params_tt.spice`, the co-simulation wrapper of `pll_ctrl`), `fit.tcl`, which fits it to the transistor blocks at a corner, and the jitter budget in Python (`oscillator_noise.py`, `jitter.py`) |
| `benches/` | every testbench: ngspice decks, and Tcl command benches that write their own decks (`lock`, `logic`, and `model.tcl` with `gain.tcl`, `coldstart.tcl` and `settle.tcl` for `gain`, `model` and `loop`), and `crossings.tcl`, which runs the crossings |
| `flow/` | the OpenROAD flow of `pll_ctrl`: `flow.tcl`, its configuration, SDC and hooks, and the `flow` bench's timing and layout scripts |
| `layout/` | `bank.tcl`, the Magic script that draws the bank from the kit's device generators |
| `measure/` | measurements that the benches' post scripts and command benches use, tested in `tests/` |
| `tests/` | tests of the measurements on synthetic signals, the RTL testbench (`tests/logic/`), the Icarus reset test (`tests/reset/`), test inputs written here (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations `pll.toml` (every block, the bank extracted) and `bank.toml` (the drawn bank), the locked limits `pll.limits.toml` and `bank.limits.toml` (copies, never edited here) and the open items `pending` |
| `doc/` | design notes: review findings, design failures, bring-up, logic, model, bank layout and corner crossings |
| `plots/` | PNG plots with their generators (`make_plots.tcl`, `bode.tcl`, `phase_noise.tcl`, `phase_noise_code.tcl`, and `bank_layout.py` for the layout) |
| `build/` | everything built or simulated (not committed) |

## Documents

- `doc/design_review.rst`: the review's findings with the test or run that covers each.
- `doc/failures.rst`: design failures met while designing, with cause and fix.
- `doc/bringup.rst`: how the loop was first closed, block by block.
- `doc/logic.rst`: the control logic, its clocks, registers, cold start and lock detector.
- `doc/model.rst`: the behavioural model's equations, its fits at each corner, the loop equations and its co-simulation.
- `doc/layout.rst`: the bank's floorplan, its capacitance estimated before drawing and extracted, and the re-centring of the bands.
- `doc/crossings.rst`: every block's shortest bench at the four corner crossings, run outside CI.
- `doc/datasheet.rst`: the datasheet for integrators, calibrated and fallback modes at every corner, with its tables written by `doc/datasheet.tcl` from a sign-off run.
