Plan review of dac10
====================

The plan of dac10 was checked against concrete cases before design work started. Each row below is a case that broke the plan, worked through at a real corner with real loads. The fix is now part of the design or of a part still to be built. Where the covering test belongs to a part that is not built yet, the row says so, and that part stands in ``signoff/pending``.

A second reading of the plan added case S1, and a review of the changed bias added S2 to S4. The bias figures below come from ``signoff sim signoff/dac10.toml NAME --schematic`` on the dac10 schematic at commit 4b99e82, and from ``make bias-report`` at commit 986a2e1, which holds the same circuit. The zout, settle and carry figures come from the same command at commit 92c1c6d, and the fault figures from ``signoff run signoff/dac10.toml --only faults`` at that commit. A review of the landed placement added P1, P2, R1 to R5. The figures of P1, R2 and R5 come from ``make study`` at commit 62c6bc7, those of O5 and R4 from the linearity bench and its tests, with the run named in each row, and those of B4, P2, R1 and R3 from ``make layout``, ``make layout-check`` and the layout tests at commit c62e29b. A review of the top cell, the re-simulation after extraction and the views added E1, E2 and X1 to X5. E2 is entered here with the bias benches of commit 7f34323, and the others stay with the parts that they concern, which are not built yet. A review of the folder split, the bias devices, the release and the later work added M1 to M4, F1 to F5 and G1 to G5. M2 and F4 are entered here with the folder split and the C-only extraction of ``dac10_array`` (commits 60289a5 and 041bf5f), and the others stay with the parts that they concern.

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
     - ``python3 -m diomat.benches.unit_cell_bench`` prints the margins at all five corners with an ideal VBC. The bias bench on the dac10 schematic holds the least tail and cascode margins over the 37 cells to 0.2 V in two own rows (0.229 V at sf_cold and 0.229 V at ss_hot).
   * - O2
     - Sizing the tail for the largest sigma that meets the yield (about 1.6 %) shrinks it to about W 2.2 um, L 1.16 um, and the MSB cell falls to 5.9 MOhm.
     - high
     - The yield gives only a floor on W times L. The tail L (2 um) is set by the impedance at the worst corner.
     - ``make sizing`` prints the equation (2) floor beside the chosen tail area, and the impedance at every corner.
   * - O3
     - The hand estimate of 35 MOhm was 2.6 times too high. With L 1 um cascodes the MSB cell gave 5.8 MOhm at fs 125 C.
     - medium
     - Cascodes start at L 2 um, and the margin at each corner comes from simulation. The switch was widened to W 10 um for its margin at ss 125 C.
     - ``make sizing`` and the hand estimate test in ``tests/test_unit_cell_bench.py``, which compares the small-signal chain with 1/Re(Y) at tt.
   * - O4
     - Read as 1/abs(Y) at 1 kHz, the impedance includes 5 pF to 10 pF of switch drains and bus. A cell of exactly 9.6 MOhm reads 8.8 MOhm.
     - medium
     - The figure is 1/Re(Y), compared once with a two-point DC measurement at 0.9 V and 1.0 V.
     - The two-point test in ``tests/test_unit_cell_bench.py`` on one lumped cell. On dac10 the zout bench prints both figures at every corner, and ``tests/test_dac10_benches.py`` holds them within 15 % at tt (45.3 MOhm and 48.7 MOhm). The secant over 0.9 V to 1.0 V reads 4 % to 23 % higher, because the cell's resistance falls as IOUTP rises.
   * - O5
     - A loop that sums fixed cell currents cannot show the effect of the cell impedance on SFDR.
     - medium
     - The behavioural loop takes an output conductance for each cell and solves the output against 37.5 ohm.
     - The conductance cases in ``tests/test_linearity.py``. The linearity bench takes the array's output conductance from every cell on at 0 V and at 1.0 V, shares it among the cells by their unit counts, and the loop solves each code against 37.5 ohm. ``tests/test_sfdr.py`` holds the second harmonic of that conductance in the loop's SFDR record to equation (1) within 0.5 dB (-103.59 dBc against -103.58 dBc for MSB cells of 45.31 MOhm, -90.11 dBc against -90.10 dBc at 9.60 MOhm). On the dac10 schematic at tt the conductance bows the INL by 0.0044 LSB at code 511.
   * - L1
     - Swapping two entries of a shifted sequence only relabels two MSB cells, so the sequence_swap fault cannot be caught.
     - high
     - The sequence is an explicit slot list, and the fault exchanges a centre pair and a corner pair between two cells. The library's own gradient DNL limit is 0.1 LSB.
     - The placer (``diomat/primitives/placer.py``) takes an explicit list of pair slots for each quadrant and the centre row, and ``tests/test_placer.py`` holds both generators to it. ``make study`` holds split and shift to 0.1 LSB under all three gradients and the 25 fixed fields of P1 (worst 0.053 LSB at commit 62c6bc7). The fault sequence_swap exchanges the pair of m1 beside the centre row with the corner pair of m0 in every quadrant, and fails ``make study-limit`` at 0.161 LSB and 0.199 LSB under the symmetrical gradients and 0.212 LSB under v². ``tests/test_placement_study.py`` checks that the sorted cell currents change after the patch. R2 gives the bound for one quadrant.
   * - L2
     - A "last exit from the band" measure never triggers on a monotonic edge, and a band centred on 1.0 V reports 2.74 ns for an edge that settles at 4.74 ns.
     - medium
     - settle_ns is computed from the saved waveform against the mean of the last 1 ns, and the script fails when the last 2 ns are outside the band.
     - ``diomat/benches/settle.py`` and ``tests/test_settle.py``: a first-order edge against tau ln(2046) in closed form, an overshooting edge, an edge that never settles, one sample pushed out of the band just inside and just outside the last 2 ns, and missing or garbled waveforms. The settle bench on the dac10 schematic gives 4.74 ns to 5.07 ns.
   * - L3
     - The cascode_min_length fault was expected to fail the impedance row at fs 125 C alone.
     - medium
     - The sizing runs the minimum-L cascode at all five corners and prints the corners that catch it, with the margin.
     - ``make sizing``, and the fault ``cascode_min_length_cell``, which fails the extracted unit_cell_msb (3.83 MOhm at fs_hot). The cut cascode fails at tt, ss_hot and fs_hot. The fault ``cascode_min_length`` fails zout_msb on the dac10 schematic at fs_hot (4.51 MOhm), ss_hot (5.47 MOhm) and tt (9.41 MOhm), and passes at ff_cold and sf_cold.
   * - B1
     - The CI budget came to 90 min to 165 min on 2 cores.
     - high
     - The budget is 45 min on 2 cores. Every stage is timed and written in the README, and the sweep is made cheaper before the Monte Carlo lands.
     - The stage times in the README.
   * - B2
     - Four faults rebuild the whole layout, and the 3 % wide fault reruns 40 samples.
     - high
     - The layout is one Magic cell a primitive. msb_unit_wide fails the carry DNL row in CI, and its yield twin runs only at a release. The layout faults are planted in the stand-alone tail array cell.
     - ``diomat/cells/build.py`` builds each cell in its own Magic run. The faults dummy_column and guard_tap rebuild only ``tail_array`` (``make layout CELLS=tail_array``) and run ``make layout-check``, which they fail in ``signoff run``'s faults check. msb_unit_wide rebuilds only the schematics and fails carry_dnl on the dac10 schematic at every corner (0.92 LSB to 0.98 LSB at code 512). Its twin msb_unit_wide_yield has release = true and runs the 40 samples of the linearity bench. In ``signoff run signoff/dac10.toml --release`` at commit d89e51f it failed dnl_yield with a yield of 0 (worst abs(DNL) 0.74 LSB to 1.21 LSB at code 512).
   * - B3
     - Benches at five corners would take about 67 min on 2 cores.
     - medium
     - Each bench is timed at one corner. The cascodes and switches of dac10 are drawn with a few wide fingers each (an MSB cascode 8 of 80 um, each MSB switch 4 of 80 um), while the tails keep one finger a unit and the stand-alone unit cells keep one finger a unit for every device.
     - The times of one corner and of five corners of each bench on the dac10 schematic, on 8 cores and on 2, in the README. ``make layout`` prints 1,779 kit devices for ``dac10_array`` with its parts. The extracted netlist of the whole block is not built yet.
   * - B4
     - Straps sized for current density alone drop 17 mV across the tail array and move full scale by about 3.8 %.
     - high
     - Straps are sized for density and for a share of the drop, and the layout check holds the drop computed from the drawn widths and cuts to 2 mV (rows P2 and R3).
     - ``diomat/primitives/straps.py`` sizes the met3 and met4 column straps and the met5 top strap of ``tail_array`` to 5.95 um and 25.70 um. ``make layout-check`` computes 1.999 mV in the grid model from the drawn widths and cuts, and ``tests/test_layout_check.py`` fails a column or the top strap cut just past 2 mV.
   * - B5
     - One copy of IREF slews about 40 pF of cascode gates in 1.7 us, against 1 us.
     - medium
     - The VBC branch runs at 8 IREF and the replica at 2 IREF. ``make bias-sizing`` computes the gate loads from the unit sizes (74.5 pF of cascodes on VBC, 15.8 pF of tails on VBP at tt).
     - The power-up bench and its own row of 1 us (0.47 us to 0.78 us over the corners, worst at ss_hot).
   * - B6
     - The plan assumed about 3 s a point on the extracted array and never counted devices, while ngspice's setup grows faster than the kit device count.
     - medium
     - The cascodes and switches of dac10 have a few wide fingers, so its schematic holds 1,148 kit devices. The own decks run with the settings that signoff writes (hsa and ng_nomodcheck) and with KLU. The carry bench is one DC sweep from point to point, with its outputs and the bias held, because left free ngspice needs gmin stepping at every point (about 3.3 s a point).
     - ``make netlist`` prints the kit device count. At commit 92c1c6d one corner on the schematic took 4.2 s to 4.5 s of setup, and 6.8 s (zout), 37.1 s (settle) and 24.0 s (carry) of analysis. The five corners took 11 s, 45 s and 33 s on 8 cores, and 29 s, 104 s and 95 s on 2 (doc/run_times.md).
   * - S1
     - A stacked replica (a tail copy at VBP under a diode cascode) leaves VBC undefined, because both bias branches see the same tail VSD for any VBC. At power-up the loop through VBP can settle with every tail at about 0.2 V of VSD and the current still near its value.
     - high
     - VBC is generated apart from VBP, by a poly resistor and a tail copy in triode gated from VBC under a diode-connected cascode copy. VBP comes from a replica tail under a cascode gated by VBC, so it cannot set VBC.
     - The power-up bench prints the three margins at its last time point, and two own rows hold the tail and cascode margins to 0.2 V there (the same 0.229 V as the operating point at every corner).
   * - S2
     - A triode VBC generator alone drops about 1.27 times the tail VDSsat, so the tail margin moves by 0.135 V between ff -40 C and ss 125 C, where 0.107 V lies between the tail and cascode limits.
     - high
     - A res_high_po resistor of fixed drop sits above the triode copy. ``make bias-sizing`` runs 25 sizes of the triode copy and the resistor at all five corners, with the resistor corner that sign-off pairs with each, and keeps the one with the widest window (7 fingers of 15/2 and L 3.5 um). It prints the window at every corner, and compares the resistor and triode drops with a hand calculation.
     - ``make bias-sizing`` and ``tests/test_bias_corners.py`` (the triode drop in closed form within 20 %, measured 9 % low). The bias bench rows give 0.229 V of tail margin at sf_cold and 0.229 V of cascode margin at ss_hot.
   * - S3
     - A power-up figure taken against the final value of a short run passes by construction: cut 1 us after the step, a waveform that settles at 1.81 us read 0.997 us while IOUTP was 60 % above full scale.
     - medium
     - ``diomat/benches/powerup.py`` runs 3 us past the IREF step, takes the final value from the last 0.5 us, refuses a waveform whose last part leaves the band or drifts, and refuses a final value more than 3 % from the ideal 1.0 V.
     - ``tests/test_powerup.py`` and ``tests/test_transient.py``: a first-order edge against tau ln(2046) in closed form, an overshooting edge, a waveform still moving at the end, finals 2.9 % and 3.1 % off, and missing or garbled files. The script also prints powerup_peak_v, the highest IOUTP of the whole run, and the own row powerup_peak holds it to 1.03 V (the ideal output plus 3 %), so a waveform 60 % above full scale fails even where it settles in time. ``tests/test_powerup.py`` reads races 2.99 % and 3.01 % over the ideal output on either side of 1.03 V and takes the higher of two bumps in both orders.
   * - S4
     - With the VBC branch at one IREF and VBP held by the replica's gm alone, the two nodes raced at power-up: VBP fell to 0.05 V and IOUTP peaked at 1.69 V.
     - medium
     - The VBC branch runs at 8 IREF, so it discharges the cascode gates as fast as the replica at 2 IREF pulls VBP down, and VBP carries only 1.7 pF of added capacitance.
     - The power-up bench prints the settling of VBP and VBC to 1 mV and the peak of IOUTP, and the own row powerup_peak holds the peak to 1.03 V, so a race that returns fails a row. On the dac10 schematic at commit 7f34323 the peak reads 0.99985 V to 1.00020 V, equal to the final value within 0.1 mV at every corner, and VBP settles 0.04 us to 0.12 us before VBC. The row stays in ``signoff/pending`` until the dac10 layout exists.
   * - P1
     - The paper's three gradients are rotationally symmetric or linear, and quadrant mirroring cancels only odd fields. Each sub-MSB cell took the same slot of one group in all four quadrants, and b2 and b1 sat in one quadrant each, so a second-order field scaled to 2 % gave 0.197 LSB (u²-v², at code 8) while the study printed 0.057 LSB at worst.
     - high
     - The study adds 25 fixed second-order fields in u and v under the same 0.1 LSB limit, and a score over 1,000 random fields that gates nothing. The 32 free pair slots (the other pair of every group and the new centre row) are given to the small cells, the replica and the dummies by a slot search on the cells' first and second moments, written as data that the split-and-shift generator reads.
     - ``make study`` and ``make study-limit`` (``tests/test_placement_study.py``): worst 0.053 LSB over the fixed list (v² at code 32), score 0.026 LSB median and 0.048 LSB worst, against 0.197 LSB and 0.157 LSB for the old slot list. The aim of 0.05 LSB is missed by 0.003 LSB, set by the spread of the MSB cells themselves (0.040 LSB under v²). ``tests/test_placement_study.py`` checks one field against the unit sums, and ``tests/test_slot_search.py`` the search's estimate against the study within 3 %.
   * - P2
     - The layout check held a strap model that leaves out the via stacks and the rails. It read 1.991 mV against the 2 mV limit, where the grid model read 2.77 mV and agreed with Magic's resistance extraction on the spread within 6 %.
     - medium
     - The limit covers the drop from the VDD feeds to each row's rail at the tail sources, stacks and rails included. The check holds the grid model, computed from the drawn strap widths and the cuts counted in the GDS at every stack and feed, and prints the strap model beside it.
     - ``make layout-check`` on ``tail_array`` and ``dac10_array`` (1.999 mV at column strap 7, row 0). ``tests/test_layout_check.py``: a stack with one via1 fewer at the worst place reads 2.016 mV and fails, a stack or a feed without one of its vias fails as missing. ``make supply-drop`` on ``dac10_array`` reads 1.966 mV at the rails against 1.999 mV in the grid model (README).
   * - R1
     - An MSB cascode of W 640 um in 4 to 6 fingers gives 107 um to 160 um a finger, past the W 100 um where the kit's pfet_g5v0d10v5 bins end, so ngspice finds no model and every run on the extracted block is void.
     - high
     - No finger is wider than 80 um. The MSB cascode takes 8 fingers and each switch 4, drawn in tiers of upright fingers.
     - ``diomat/design/segmentation.py`` cuts every device into fingers of at most 80 um, and ``tests/test_dac10_array.py`` holds the row's plans and the drawn fingers to it (519 cascode and switch fingers of 10 um to 80 um). ``dac10_array`` passes LVS with sizes in ``signoff run``.
   * - R2
     - Under fields scaled to 2 %, exchanging one pair moves an MSB cell by at most 2 units times 2 %, about 0.04 LSB, so a single-pair sequence_swap can never pass the 0.1 LSB limit.
     - medium
     - The patch exchanges the pair in all four quadrant lists, as a fault of the generator would, and was moved onto the new slot list.
     - The fault sequence_swap in ``signoff run`` (``make study-limit``): 0.161 LSB and 0.199 LSB under the symmetrical gradients and 0.212 LSB under v². A scratch variant that made the same swap in one quadrant only, on the 32-row slot list of commit 48934d8, gave 0.068 LSB and was not caught; it is not committed.
   * - R3
     - The strap generator spent the whole 2 mV on the column and top straps, so a mesh that met its own shares would fail a check that also counts the stacks and rails (2.8 mV to 3.6 mV).
     - high
     - The shares are 0.6 mV for the column straps, 0.6 mV for the top strap and 0.8 mV for the via stacks and rails. The column straps cannot reach their share within the 6.35 um pitch (5.95 um drawn, 0.70 mV), so the generator computes the grid model of what it draws and widens the top strap until it holds 2 mV (25.70 um, 0.57 mV).
     - ``tests/test_straps.py`` (the grid model with per-stack cuts in closed form on a small mesh) and ``make layout-check`` (1.999 mV on ``tail_array`` and ``dac10_array``). The density rule of every strap, bus, stack and feed is held by the same check.
   * - R4
     - A second sweep of 38 points for the output conductance of each cell would raise a sample from about 25 s to about 41 s on the schematic and to about 75 s on the extracted block, about 60 min on 2 cores in all.
     - high
     - The linearity bench is one DC sweep of 40 points: all cells off, each cell alone on IOUTP at 0 V, then every cell on at 0 V and at 1.0 V. The last two points give the array's conductance, shared among the cells by their unit counts.
     - ``signoff run`` runs the bench for the 40 samples of dnl_yield and inl_yield and at five corners for sfdr. At commit 6ca17fb one sample at tt took 2.4 s of setup, 0.3 s for the operating point and 2.5 s for the sweep (ngspice ``rusage``), and ``signoff sim signoff/dac10.toml linearity --schematic`` took 37 s on 8 cores and 127 s on 2. ``tests/test_linearity_bench.py`` compares the bench with the carry bench and with the sum of a cell's tails.
   * - R5
     - The 32 by 32 slots were full, so a replica beside the array sits at one edge, where a 2 % gradient moves it 1.4 % to 2 % from the cells' mean and the full-scale current with it.
     - medium
     - The array grows by one pair row at its centre, inside the dummy ring. The replica's 8 units take one mirrored group of 4 pairs chosen by the same moment rule, and its drains end on a bus of their own (``RT``). The study takes the replica as one more owner and holds the full-scale shift to 0.5 %.
     - ``make study``: worst shift +0.344 % over the fixed list (v²), 0.304 % worst over the random score. Row order, whose replica sits in the top row, reaches 2.02 %. tail_array with the replica passes DRC, LVS and extraction in ``signoff run``, and the layout check. ``make supply-drop`` puts the replica's mean drop 0.024 mV above the cells' (commit 5e117be).
   * - E2
     - The bias bench's probe devices read the tail margin 4.9 mV higher than the tail's own VDS minus VDSsat (0.2740 V against 0.2691 V at tt), because ngspice takes VDS inside the kit's diffusion resistance and the probes carried no nrd or nrs. Every cascode and switch probe was W 80 um, where the small cells' devices are narrower.
     - low
     - Each probe is drawn with the W, L and fingers of the device that it stands for and the kit symbol's ad, as, pd, ps, nrd and nrs, and the margin uses the probe's own VSD inside that resistance. The bias, gain and power-up benches are now xschem testbenches.
     - ``tests/test_dac10_benches.py`` compares all 111 probes with their devices' own ``@m[vds]`` and ``@m[vdsat]`` on the dac10 schematic at tt and ss_hot, within 1 mV (they agree within 1 uV). The tail margin read across the probe's terminals comes out 6.4 mV high and fails that bound. ``tests/test_testbenches.py`` holds every probe's size to its device and fails a netlist whose probe lacks nrd or has one cascode finger for eight. The least tail margin is now 0.224 V at sf_cold and the least cascode margin 0.228 V at ss_hot (commit 7f34323).
   * - M2
     - Inside the sign-off, Magic's extraction of ``dac10_array`` with "rc" took about 17 minutes of one core (3 minutes of extraction, 13 of extresist), 21 of the 30 minutes of a clean-clone run on 8 cores, and no bench simulates that netlist.
     - high
     - ``signoff/dac10.toml`` extracts ``dac10_array`` with capacitance only, signoff's default "c", and ``dac10_bias`` keeps "rc". ``make supply-drop`` keeps its own resistance extraction of ``dac10_array`` for the drop of the VDD mesh, outside CI. The wire resistance is left to the own RC netlist of dac10, which is not built yet and stands in ``signoff/pending`` as diomat:pex:dac10_rc.
     - The stage times in the user guide (Diomat, section Run times), which give the extraction inside ``signoff run`` and will be measured again with the C-only extraction of commit 041bf5f. ``make supply-drop`` on ``dac10_array``, whose figures stand in the section VDD straps of the same guide.
   * - F4
     - The first import order of the folder split ran against the imports of the time. Segmentation took the cell tables from the placer, mismatch and sizing called the ngspice runner, and glitch_edges and dac10_array called the schematic writers. Moving the replica's unit count into segmentation made a new circle of two modules, and the fault patches named files by their old paths.
     - medium
     - The order is base, design, benches, primitives, schematics, checks, cells, studies, and a module imports only from its own folder or one before it. The cell tables and the replica's unit count live in ``diomat/design/segmentation.py``, where the placer, the bias and the behavioural loop read them, so the placer, the bias and segmentation form no circle. The ngspice runner (``diomat/spice.py``) is in the base, and the glitch edge and sizing studies are in ``diomat/studies``, on top. The fault patches were regenerated on the moved files.
     - ``tests/test_imports.py`` reads every module's imports with ast, inside functions too, and fails on an import that runs up the order, on a circle of imports and on a module in no folder of the order. Its planted cases in a copy of the tree are an upward import at module level and inside a function, the base importing design, modules in an unknown folder and one level too deep, a circle inside design, an unknown module, a module that does not parse and a missing package. The six fault patches name the moved files, and the faults check of ``signoff run`` applies them.
   * - D1
     - The user guide claimed no power-up overshoot for any reference timing, gave only the schematic bias's cascode margin, and named no supply range.
     - low
     - Each statement names its condition, and no circuit changed.
     - The bias_cascode_margin row of ``signoff/pending``.
