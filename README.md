# rosewood-tank

rosewood-tank is a 4.0 GHz integer-N charge-pump PLL for the SKY130 process, delivered as hard IP to clock a wide stacked-memory PHY.
It multiplies a 125 MHz reference by 32 and runs from 1.8 V ± 5 % between −40 and 125 °C.

Its oscillator is a complementary cross-coupled LC core whose tail is a 5-bit binary array of 160 µA units.
At cold start the control logic sets the tail, band by band, at the knee between the current-limited and voltage-limited regimes, where the noise-to-carrier ratio is lowest.
A fallback mode holds one fixed tail code instead.

## Block diagram

```
 ref 125 MHz --> pfd --up/dn--> pump --cp--> filter --vctrl--> vco --------------> outbuf --> outp/outn
                  ^ (reset      (replica     (R1 C1 C2         (core, tail[4:0],      (CML, 100 fF
                  |  delay,      amplifier)   R3 C3)            bank[3:0], coil)       per side)
                  |  lock                                        |        |
                  |  window)                                     |        +--> peak detector, latched comparator --> pd_out
                  fb 125 MHz                                     v 4.0 GHz
                 div4 <-- tspc_div2 <-- cml2cmos <-- cml_div2_2g <-- cml_div2_4g
```

Every block is one hand-written SPICE subcircuit in `circuits/`, built from the PDK's devices (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1) and, where a flip-flop or gate is meant, its standard cells.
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

## Results

All figures are from schematic runs of `signoff run signoff/pll.toml` in CI on a clean clone, at the three corners of the specification: tt (1.8 V, 27 °C), slow_hot (ss, 1.71 V, 125 °C, R and C high) and fast_cold (ff, 1.89 V, −40 °C, R and C low).
Where a row takes mismatch samples, the worst of ten samples at each corner is given.
No block is drawn yet, so no figure comes from an extracted layout, and the fitted model is not built yet (the behavioural blocks in `model/` served only to close the loop first).

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Lowest band frequency over vctrl 0.45 to 1.35 V | ≤ 3900 MHz | 3767.4 MHz | fast_cold | osc |
| Highest band frequency over vctrl 0.45 to 1.35 V | ≥ 4100 MHz | 4337.9 MHz | slow_hot | osc |
| Least overlap of adjacent bands | ≥ 30 % | 52.9 % | slow_hot | osc |
| Oscillator gain at 4.0 GHz | 110 to 220 MHz/V | 155.6 to 191.5 MHz/V | all | osc |
| Margin of 4.0 GHz in the chosen band | ≥ 0.2 band step | 0.52 step | slow_hot | osc |
| Reference spur, at 220 MHz/V | ≤ −40 dBc | −65.7 dBc | fast_cold | pump |
| Static phase error before trim, mismatch | ≤ 50 ps | 10.25 ps | slow_hot | pump |
| Output duty cycle, 100 fF per side, mismatch | 47 to 53 % | 49.83 % | slow_hot | buffer |
| Divide ratio, top band input | 32 | 32 | all | div |
| Calibration decision against measured swing | ≤ 1 code | 1 code | slow_hot | peak |
| Lock window errors (fb ±100, ±300, ±3000 ps, ±1 %) | 0 | 0 | all | pfd |
| Lock, whole transistor loop: frequency | 3996 to 4004 MHz | 3999.99 MHz | tt | lock |
| Lock, whole transistor loop: largest phase error, last ten cycles | ≤ 50 ps | 9.09 ps | tt | lock |

The lock bench starts the whole loop on transistors from band 7, tail code 15 (the code that the peak bench's calibration chooses at tt), vctrl at 0.88 V and a 1 ns phase error, and runs 1.5 µs at 5 ps steps.
In lock, vctrl settles at 0.882 V and the analog part draws 15.1 mW from the supply (schematic, lock bench at tt, with the bench's reference buffer). The power row of the specification is judged by the loop bench, which is not built yet.
The rows of the benches not built yet (gain, model, loop, logic and flow) are open and listed in `signoff/pending`, with every other open item.

![Tuning curves at tt](plots/tuning_curves_tt.png)

![Lock transient at tt](plots/lock_tt.png)

The plots are made by `plots/make_plots.tcl` from the osc and lock benches at tt (schematic).

## Set-up

The project needs ngspice 45 and the sign-off command `signoff` on the PATH, Tcl 8.6, GNU make, and the SKY130 PDK under `$PDK_ROOT`.
`signoff` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The plots also need gnuplot (Debian's `gnuplot-nox`).

From a fresh clone, two commands do all the work:

```
make lock    # whole transistor loop at typical, prints its frequency and phase error
make test    # measurement tests, then signoff run signoff/pll.toml
```

`make bench BENCH=osc CORNER=slow_hot` runs one bench at one corner while designing, and `make plots` remakes the plots in `plots/`.
CI (`.ci/run`) installs its Debian packages, prints `signoff/pending` and runs `make test`.
One run of `.ci/run` on a clean clone took 37 minutes (2216 s) on 8 cores, above the 30 minutes we aim at, because the lock bench alone runs about 32 minutes on one core. On two cores we expect about 100 minutes, from the benches' CPU times; that was not measured.

## Documents

- `doc/design_review.rst`: the review's findings with the test or run that covers each.
- `doc/failures.rst`: design failures met while designing, with cause and fix.
- `doc/bringup.rst`: how the loop was first closed, block by block.
- `doc/logic.rst`: rules for the control logic, which is not built yet.
