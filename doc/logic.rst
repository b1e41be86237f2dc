Control logic
=============

The control logic (``pll_ctrl``) is not built yet.
This note holds the rules that it must keep, beyond the architecture's own description of the sequencer, band search, amplitude calibration, lock detector and registers.

Comparator read
---------------

``pd_out`` passes through a two-flop synchroniser, so a decision made on a ``pd_clk`` pulse at logic edge n is first usable at edge n+3.
Calibration reads ``pd_out`` at least three logic edges after ``pd_clk`` rises, inside its eight-cycle step.
The model's comparator output changes only on ``pd_clk`` and holds between pulses, as the latched comparator does on transistors.

Register writes
---------------

The register port is sampled on ``ref`` and crosses to the 62.5 MHz domain through a toggle handshake.
A ``reg_ready`` output stays low from a write until the handshake completes, and the port holds address and data meanwhile.
The logic bench requests writes on successive ``ref`` cycles, in both phases of the divided clock, and checks that each takes effect.

Oscillator and divider facts
----------------------------

- Tail codes 1 to 3 do not start the oscillator at tt, and codes above about 22 add little current, because the tail mirror leaves saturation (tail-code sweep at tt in band 7, schematic).
- While the oscillator is stopped or starting, the CML dividers can free-run and toggle fb on their own, so band search must not count fb before the swing has settled.
- The TSPC divider is dynamic and loses its state when its clock stops for long. Any state is valid once the clock runs again.
