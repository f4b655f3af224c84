Plan review of dac10
====================

The plan of dac10 was checked against concrete cases before design work started. Each row below is a case that broke the plan, worked through at a real corner with real loads. The fix is now part of the design or of a part still to be built. Where the covering test belongs to a part that is not built yet, the row says so, and that part stands in ``signoff/pending``.

A second reading of the plan added case S1. It was read against the plan only and has not been simulated here, because the bias is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - A quarter-W/L wide-swing diode for VBC holds the tail at the cascode's overdrive (0.30 V against 0.75 V of VDSsat at tt). Every tail is in triode and the MSB cell reads about 1 MOhm.
     - high
     - VBC is set for a tail VSD of its VDSsat plus 0.2 V. The sizing bench sets VBC this way, and the bias must do the same.
     - ``python3 -m diomat.cellsim`` prints the tail, cascode and switch margins at all five corners with an ideal VBC (``tests/test_cellsim.py``). The bias and its margin bench are not built yet.
   * - O2
     - Sizing the tail for the largest sigma that meets the yield (about 1.6 %) shrinks it to about W 2.2 um, L 1.16 um, and the MSB cell falls to 5.9 MOhm.
     - high
     - The yield gives only a floor on W times L. The tail L (2 um) is set by the impedance at the worst corner.
     - ``make sizing`` prints the equation (2) floor beside the chosen tail area, and the impedance at every corner.
   * - O3
     - The hand estimate of 35 MOhm was 2.6 times too high. With L 1 um cascodes the MSB cell gave 5.8 MOhm at fs 125 C.
     - medium
     - Cascodes start at L 2 um, and the margin at each corner comes from simulation. The switch was widened to W 10 um for its margin at ss 125 C.
     - ``make sizing`` and the hand estimate test in ``tests/test_cellsim.py``, which compares the small-signal chain with 1/Re(Y) at tt.
   * - O4
     - Read as 1/abs(Y) at 1 kHz, the impedance includes 5 pF to 10 pF of switch drains and bus. A cell of exactly 9.6 MOhm reads 8.8 MOhm.
     - medium
     - The figure is 1/Re(Y), compared once with a two-point DC measurement at 0.9 V and 1.0 V.
     - The two-point test in ``tests/test_cellsim.py``.
   * - O5
     - A loop that sums fixed cell currents cannot show the effect of the cell impedance on SFDR.
     - medium
     - The behavioural loop takes an output conductance for each cell and solves the output against 37.5 ohm.
     - The conductance cases in ``tests/test_linearity.py``. The HD2 comparison with equation (1) comes with the SFDR figure, which is not built yet.
   * - L1
     - Swapping two entries of a shifted sequence only relabels two MSB cells, so the sequence_swap fault cannot be caught.
     - high
     - The sequence is an explicit slot list, and the fault exchanges a centre pair and a corner pair between two cells. The library's own gradient DNL limit is 0.1 LSB.
     - The placer (``diomat/primitives/placer.py``) takes an explicit list of pair slots for each quadrant, and ``tests/test_placer.py`` holds both generators to it. ``make study`` holds split and shift to 0.1 LSB under all three gradients (worst 0.057 LSB). The fault sequence_swap exchanges the pair of m1 beside the centre with the corner pair of m0 in every quadrant, and fails ``make study-limit`` at 0.162 LSB and 0.184 LSB. ``tests/test_study.py`` checks that the sorted cell currents change after the patch. The same swap in one quadrant only reaches 0.068 LSB and is not caught.
   * - L2
     - A "last exit from the band" measure never triggers on a monotonic edge, and a band centred on 1.0 V reports 2.74 ns for an edge that settles at 4.74 ns.
     - medium
     - settle_ns is computed from the saved waveform against the mean of the last 1 ns, and the script fails when the last 2 ns are outside the band.
     - Not covered yet. The settle bench is not built yet.
   * - L3
     - The cascode_min_length fault was expected to fail the impedance row at fs 125 C alone.
     - medium
     - The sizing runs the minimum-L cascode at all five corners and prints the corners that catch it, with the margin.
     - ``make sizing``, and the fault ``cascode_min_length_cell``, which fails the extracted unit_cell_msb (3.83 MOhm at fs_hot). The cut cascode fails at tt, ss_hot and fs_hot. The fault on dac10 comes with the zout bench.
   * - B1
     - The CI budget came to 90 min to 165 min on 2 cores.
     - high
     - The budget is 45 min on 2 cores. Every stage is timed and written in the README, and the sweep is made cheaper before the Monte Carlo lands.
     - The stage times in the README.
   * - B2
     - Four faults rebuild the whole layout, and the 3 % wide fault reruns 40 samples.
     - high
     - The layout is one Magic cell a primitive. msb_unit_wide fails the carry DNL row in CI, and its yield twin runs only at a release. The layout faults are planted in the stand-alone tail array cell.
     - ``diomat/build.py`` builds each cell in its own Magic run. The faults dummy_column and guard_tap rebuild only ``tail_array`` (``make layout CELLS=tail_array``) and run ``make layout-check``, which they fail in ``signoff run``'s faults check. msb_unit_wide is not built yet.
   * - B3
     - Benches at five corners would take about 67 min on 2 cores.
     - medium
     - Each bench is timed at one corner on the first extracted netlist, and cascodes and switches are drawn with few, wide fingers (one finger a unit).
     - Not covered yet. The benches are not built yet.
   * - B4
     - Straps sized for current density alone drop 17 mV across the tail array and move full scale by about 3.8 %.
     - high
     - Straps are sized for density and for 1 mV each of drop, and the layout check holds the computed drop to 2 mV.
     - ``diomat/primitives/straps.py`` sizes the met3 and met4 column straps and the met5 top strap of ``tail_array`` to 3.95 um and 14.15 um. ``make layout-check`` computes 1.991 mV from the drawn widths, and ``tests/test_layout_check.py`` fails a column or the top strap cut just past 2 mV. ``make supply-drop`` solves Magic's resistance extraction: a spread of 0.79 mV over the tail sources, against 0.84 mV in the grid form of the model and 1.64 mV in the strap model that the check holds.
   * - B5
     - One copy of IREF slews about 40 pF of cascode gates in 1.7 us, against 1 us.
     - medium
     - The VBC branch runs at a multiple of IREF or has a power-up pull-down.
     - Not covered yet. The power-up bench is not built yet.
   * - S1
     - A stacked replica (a tail copy at VBP under a diode cascode) leaves VBC undefined, because both bias branches see the same tail VSD for any VBC. At power-up the loop through VBP can settle with every tail at about 0.2 V of VSD and the current still near its value.
     - high
     - VBC must be generated apart from VBP, for example by a lower device gated from VBC whose triode drop is sized for the tail's VDSsat plus 0.2 V. The power-up bench must print both saturation margins at the end of the transient.
     - Not covered yet. The rule stands in the pending rows of the bias and of the power-up bench.
