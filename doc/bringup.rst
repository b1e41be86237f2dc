Loop bring-up
=============

The loop was first closed on behavioural blocks, and then each block was swapped for its transistor circuit while the loop kept its lock.
Every step below is the lock bench at typical (``benches/lock.tcl``), 1.5 µs from a 1 ns phase error with vctrl preset, with the blocks named in ``LOCK_MODEL`` taken from ``model/blocks.spice``:

.. code-block:: sh

   LOCK_MODEL="pump filter osc divider" make lock

The behavioural PFD is made of XSPICE flip-flops with a 200 ps reset delay, the behavioural pump is an ideal 400 µA source gated by ``cp_en``, the behavioural filter has ideal R1, C1, C2, R3 and C3, and the behavioural oscillator keeps its phase as a deviation from 2π·4 GHz·t with a gain of −160 MHz/V and gives fb directly.
Figures are taken over the last ten reference cycles, and the phase error is that of fb against ref at the PFD (positive when fb lags).

.. list-table::
   :header-rows: 1

   * - Step
     - Behavioural blocks
     - Frequency (MHz)
     - Largest phase error (ps)
     - Mean phase error (ps)
   * - 1
     - pfd, pump, filter, oscillator and divider
     - 3999.91
     - 10.6
     - −9.9
   * - 2
     - pump, filter, oscillator and divider
     - 3999.95
     - 22.5
     - −22.1
   * - 3
     - filter, oscillator and divider
     - 3999.95
     - 21.2
     - −20.7
   * - 4
     - oscillator and divider
     - 3999.95
     - 21.2
     - −20.8
   * - 5
     - oscillator
     - 3999.95
     - 14.1
     - −13.6
   * - 6
     - none
     - 3999.99
     - 9.1
     - −9.0

Steps 1 to 5 are mixed runs of behavioural models and schematics, and step 6 is the whole loop on schematics, the lock bench as signoff runs it.
Steps 2 to 5 ran with the first cut of the PFD (kit flip-flops), and step 6 with the second (see the design-failure notes).
The phase error after the first overshoot (about −140 ps near 300 ns) decays with a time constant near 400 ns, set by the filter zero at 0.4 MHz.
The static part (about −21 ps with the first PFD, −9 ps with the second) comes from small differences between the ref and fb paths, and it is inside the lock bench's 50 ps limit.

Two failures met on the way are in the design-failure notes (the PFD's power-up state, and the behavioural oscillator's time step).
