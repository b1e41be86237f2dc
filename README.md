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

RESULTS_TABLE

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
CI_TIME

## Documents

- `doc/design_review.rst`: the review's findings with the test or run that covers each.
- `doc/failures.rst`: design failures met while designing, with cause and fix.
- `doc/bringup.rst`: how the loop was first closed, block by block.
- `doc/logic.rst`: rules for the control logic, which is not built yet.
