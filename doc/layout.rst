Bank layout
===========

The switched bank with its varactors is the one drawn block.
``layout/bank.tcl`` places the kit's generated devices in Magic and draws every wire between them, and ``make layout`` writes ``build/layout/bank.gds``.
Every bench of ``signoff/pll.toml`` and the band rows of ``signoff/bank.toml`` simulate the bank as Magic extracts it, capacitance only, with the other blocks as schematics.

Floorplan
---------

The tank is mirrored about a vertical axis, with p on the left and n on the right.

- The 15 unit cells are stacked in one column, each a row of [xc1 | xs | xc2] with its two bias resistors outside the plates. The groups follow each other in code order, b3 (eight units) at the bottom next to its inverter, then b2, b1 and b0. Every group is an array of the one unit cell ``bank_unit``.
- Above the units sit the fixed capacitors xcf1 and xcf2, then the coupling capacitors xcvp and xcvn with the varactors outside them. The p and n ports are metal5 pads on the top edge, where the core and the coil connect, and vctrl is on metal2 along the same edge.
- The code inverters, the follower, the bias lines and the divider resistors fill the bottom end. The code inputs b0 to b3 are metal3 pins on the bottom edge, vdd is on metal2 and vss on metal1.
- vss is the only net that taps the substrate. The varactors' n-wells are on vctrl, and the four inverter PMOS share one n-well on off_bias.

The layout draws a few devices in pieces that LVS merges again.

=================  ================================  ==================================================
Device             Drawn as                          Effect
=================  ================================  ==================================================
xs                 two mirrored halves of two        a and b see equal diffusion
                   6 µm fingers
xr1, xr2           two 20 µm strips in series        one more head each, about 2 % more resistance
xrfb               five 31 µm strips in series       2.4 % more, follower_gate 0.3 % higher
xrfs               two 22.65 µm strips in series     one more head
xvp, xvn           16 fingers of 7 µm                as m = 16
xip0 to xip3       2 to 16 fingers of 4 µm           8 to 64 µm
=================  ================================  ==================================================

The cell is 79.72 µm by 232.14 µm, 18,498 µm² (``bank.area_um2`` of ``signoff run signoff/bank.toml``).
Its bottom end is not compacted: the 44.8 µm strip of xrt sets its height, and about 4,000 µm² there is empty.

The startup bench probes the switch nodes of xu0 and xu3a.
The units of a group are interchangeable in the schematic, so the extraction can't name xu3a's nodes from the match, and the top cell labels them ``xu3a_a`` and ``xu3a_b``.

Capacitance
-----------

Before drawing we estimated the wiring from a floorplan of tank buses about 250 µm long on metal5, with the kit's Magic coefficients: 35 fF from p and from n to ground, 2 fF between them, 2.5 fF on each switch node, 11 fF on each varactor gate and 10 fF on vctrl.
With those loads on the schematic the osc bench moved band 0 at slow_hot from 4384.1 to 4317.8 MHz and band 15 at fast_cold from 3820.8 to 3788.5 MHz, about 29 fF of differential capacitance at the top band, and both edges held.

The extraction adds about three times that.
A small AC deck reads the bank's differential capacitance at 4.3 GHz in band 0 with vctrl at 0.45 V, on the extracted bank and on the schematic with no wire loads:

=========  ==========  =========  =====  ===================
Corner     Extracted   Devices    Added  Band 15, 3.8 GHz
=========  ==========  =========  =====  ===================
slow_hot   642.2 fF    556.7 fF   85.4   +66.5 fF
tt         578.0 fF    491.8 fF   86.1   +66.6 fF
fast_cold  520.5 fF    433.8 fF   86.7   +66.5 fF
=========  ==========  =========  =====  ===================

Removing one group of extracted capacitors at a time (first drawn version with xcf1 and xcf2 at 9.25 µm, slow_hot, band 0) shows where it comes from:

- The unit switch nodes, 59.7 fF. Of this 33.3 fF is between a and b, mostly the switch's own interleaved source and drain metal, which an off unit sees in series with its plates. The rest is 14.3 fF to ground, 6.4 fF to the code and off lines and 2.5 fF to p and n.
- Between p and n, 19.3 fF. About 16.4 fF of it is the metal4 top connection over the metal3 bottom plate inside xcf1 and xcf2, which Magic's rules count beside the MIM device. A lone 9.25 µm MIM extracts 8.2 fF of it. The capm plate lies between those two metals, so we read this as counted twice, and the sign-off judges the bank with it.
- The varactor gates, 10.8 fF, and p and n to ground, 5.0 fF.

The estimate missed the switch's own metal, the largest part.
The first drawn bank added 98.6 fF. Staggering the switch's source and drain contacts over 80 % of each finger, moving the off lines out from under the plates, feeding the resistors from the plates' far edge and strapping the top plates on metal4 instead of metal5 buses brought it to 80 fF.

Re-centring
-----------

On the extracted bank with the fixed capacitors at 9.25 µm, band 0 at slow_hot reached 4216.8 MHz and band 15 at fast_cold 3728.9 MHz, so both edges held.
At slow_hot, however, 4.0 GHz fell 0.47 band step from the centre of band 2, where the varactors' curve flattens, and the oscillator gain there was 99.0 MHz/V, under the 110 MHz/V of ``osc_gain``.
Moving every band by the same share moves the place of 4.0 GHz in its band differently at each corner, because the band step differs (51, 59 and 46 MHz at tt, slow_hot and fast_cold).
Raising every band by 0.35 % puts 4.0 GHz within 0.3 band step of a band centre at all three corners, and xcf1 and xcf2 at 9.15 µm do that.

With the fixed capacitors at 9.15 µm, the osc bench on the extracted bank gives the figures below (``signoff sim signoff/pll.toml osc`` at each corner, and the same figures in both configurations of the clean-clone CI run on 8012c06):

=========  =========  =========  =======  ===========  ============  ==============
Corner     fmin       fmax       Overlap  Chosen band  Gain          Margin
=========  =========  =========  =======  ===========  ============  ==============
tt         3560.9     4426.3     50.05 %  6            173.7 MHz/V   0.865 step
slow_hot   3371.2     4234.4     40.72 %  3            157.0 MHz/V   0.806 step
fast_cold  3738.6     4582.0     55.48 %  10           155.1 MHz/V   0.766 step
=========  =========  =========  =======  ===========  ============  ==============

Band 0 at slow_hot can take about 0.067 pF more tank capacitance before it falls to 4.1 GHz, and band 15 at fast_cold sits 4.1 % under 3.9 GHz.
The chosen band moved from 8 to 6 at tt, 5 to 3 at slow_hot and 12 to 10 at fast_cold, and the calibrated code at tt from 15 to 16, so the lock bench starts in band 6 at code 16 and the model's typical parameters were fitted again.

Checks
------

``signoff run signoff/bank.toml`` judges the drawn bank: zero DRC errors in the kit's KLayout deck and in Magic's full rules (antennas are not run), an LVS match of the flattened layout against ``circuits/bank.spice`` in netgen (101 devices, 9 ports), and the band rows on the extracted netlist at the three corners.
Its fault ``bank_layout_short_group`` draws the b3 group with seven units instead of eight, and LVS must fail.
In the clean-clone CI run on 8012c06 it ended in SIGNOFF PASS, with the fault caught.

.. image:: ../plots/bank_layout.png

The plot is made by ``plots/bank_layout.py`` (``make layout-plot``) from ``build/layout/bank.gds``, turned a quarter with the tank end on the right.
