Placement study
===============

The tail array of ``dac10`` holds 33 rows of 32 unit slots. Four quadrants of 16 rows mirror each other about the centre, and a centre row lies between them. The slots hold the 31 MSB cells of 32 units, three sub-MSB cells of 8, binary cells of 4, 2 and 1 unit, one spare unit, the 8 replica tails of ``dac10_bias`` and 24 dummy units. The spare and the dummies are shorted and belong to no cell. The placement study shows how far a smooth process gradient across that array moves the DNL, the INL and the full-scale current, for the two sequences that the placer writes:

- row order, in which MSB cell m0 fills the bottom row, m1 the next row, and so on, with the sub-MSB cells, the binary cells and the spare in row 31, and the replica and the dummies in the top row;
- split and shift, the finger split and shift placement of the reference paper (An Embedded Dynamic Voltage Scaling (DVS) System Through 55 nm Single-Inductor Dual-Output (SIDO) Switching Converter for 12-Bit Video Digital-to-Analog Converter, section III-B), which is the placement that ``dac10`` uses.

The study reads the same slot list that the layout draws, so a change to the placer shows up in the study.

Split and shift
---------------

Each quadrant holds four groups of 4 rows by 8 pair columns. The MSB pattern gives every MSB cell one drain-sharing pair in each group, and each next group shifts the pattern by one row and one column, so all MSB cells have the same mean row and column in a quadrant. The pattern leaves one pair slot free in every group of every quadrant (16 slots), and the centre row adds 16 more.

Mirroring about the centre cancels only the odd part of a field. An MSB cell spreads 16 pairs over every group, but a sub-MSB cell has 4 pairs, b4 has 2, and b2 and b1 have one each. An even field (one that grows along u and falls along v, or grows faster along one axis) therefore reaches the small cells almost unreduced unless their slots are chosen for it. The 32 free slots are given to the small cells, the b1 and spare pair, the replica and the dummies by the slot search, ``python3 -m diomat.primitives.slot_search`` (``make slots``). It writes ``diomat/primitives/free_slots.txt``, which the split-and-shift generator reads, and which says in its first line that it is generated.

The search matches each cell's sums of u, v, u², v² and uv over its units to its unit count times the cells' mean. Under a field, a cell's current error is that difference weighed by the field's scaled coefficients, and each DNL step adds and takes away the errors of the cells that it switches. The score of a list is the largest step error over 400 random fields of the search's own seed (7) against 0.05 LSB, or the largest full-scale shift against 0.4 %, whichever is larger. Neither the fixed list nor the study's score fields are used by the search. The replica takes its pairs in mirrored groups, a slot and its image through the centre. No pair column may need more than 17 drain tracks, the most that the MSB pattern needed before, so the column pitch stays at 6.35 um. The search is simulated annealing with fixed seeds and a fixed count of steps (8 starts of 30,000), so it writes the same list on every run. It takes about 55 s.

At commit 62c6bc7 the list gives the free slots as follows (row from the bottom, pair column from the left; row 16 is the centre row):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Owner
     - Pair slots
   * - s0
     - (3, 9), (16, 10), (18, 1), (28, 12)
   * - s1
     - (4, 3), (4, 12), (18, 14), (28, 3)
   * - s2
     - (3, 6), (16, 4), (16, 13), (29, 6)
   * - b4
     - (14, 1), (29, 9)
   * - b2
     - (16, 5)
   * - b1 and spare
     - (14, 14), spare on the left
   * - replica
     - (9, 4), (9, 11), (23, 4), (23, 11), one mirrored group
   * - dummies
     - the other 12 slots of the centre row

The committed list scores 0.902 (largest step 0.0451 LSB, largest shift 0.292 % over the search's fields). The study's loop, run over the same 400 fields, gives 0.0452 LSB and 0.293 %, and ``tests/test_slot_search.py`` holds the search's first-order estimate to the loop within 3 %.

Running the study
-----------------

You run the study with::

    make study

which runs ``python3 -m diomat.studies.placement_study`` and writes its plots to ``build/study/``. The run takes about 5 s. Give ``--output DIR`` to write the plots elsewhere, ``--seed N`` to draw the random score from another seed, and ``--field NAME`` (one of the paper's gradients or a field of the fixed list) to print that field alone with each cell's error in LSB. An unknown field or a seed that is not a whole number stops the command with one error line.

The study prints one line for each gradient and fixed field with both sequences side by side, the worst of the fixed list for each sequence, the random score, and a last line that starts with ``PASS`` or ``FAIL``. The exit status is 1 when split and shift misses an own limit under any gradient or fixed field. The folder then holds one plot of DNL and INL by code for each of the six gradient cases, one for the worst fixed field of each sequence, and ``placements.png``, which shows the owner of every unit slot of both sequences, drawn to scale.

Fields
------

Each unit is placed at its centre in the drawn array. The horizontal unit pitch is half the column pitch that ``diomat.cells.tail_array.column_pitch`` gives for split and shift (3.175 um), and the vertical pitch is the row pitch of the pair slot (6.35 um).

The three gradients of the paper use the unit centre x and y from the array centre, and (X, Y), the centre of the upper right corner unit, 15.5 unit pitches across and 16 row pitches up:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Gradient
     - Relative error
     - Value
   * - symmetrical linear
     - 0.02 sqrt(x² + y²) / sqrt(X² + Y²)
     - 0 at the centre, 2 % at every corner
   * - symmetrical square
     - 0.02 (x² + y²) / (X² + Y²)
     - 0 at the centre, 2 % at every corner
   * - directional linear
     - 0.02 (x X + y Y) / (X² + Y²)
     - a plane rising along the diagonal towards the upper right corner, 2 % there and -2 % at the lower left corner

The paper's three gradients are rotationally symmetric or linear, so they never test a field that differs along the two axes. The fixed list (``diomat/design/fields.py``) uses u = x / X and v = y / Y, which run from -1 to 1 across the array. It holds u, v, u², v² and uv alone, and the sum and the difference of every two of them, 25 fields in all. Each is scaled so that the unit farthest from the centre value deviates by 2 %. The random score draws the five coefficients from a normal distribution (seed 1 unless ``--seed`` is given) for 1,000 fields with the same scaling.

A cell's current is the sum of its units' currents at 26.07 uA a unit. The output levels come from ``diomat.design.linearity``, the behavioural loop that the linearity bench also uses, and the DNL and INL are endpoint figures in LSB. The code printed for a DNL is the upper code of the step. Mirrored cells often tie to within rounding, and the lowest code of a tie is printed.

The bias forces its replica tails to their nominal current, so every tail of the array follows by the ratio of the cells' mean unit current to the replica's. The full-scale shift is that ratio less one. A replica at one edge of the array would see up to 2 % of a gradient that the cells average out.

``tests/test_placement_study.py`` compares the study with a calculation from the unit sums at one point. Under the field v², it walks the owner grid of split and shift, sums 1 + 0.02 v² over the units of s0, b4, b2, b1 and of all 37 cells, and gets a DNL at code 8 of +0.014798 LSB and a full-scale shift of +0.344029 %. The study gives the same to 1e-9.

Results
-------

The figures below come from ``make study`` at commit 62c6bc7.

.. csv-table::
   :header: "Field", "Row order abs(DNL) (LSB, code)", "Row order abs(INL) (LSB, code)", "Row order shift", "Split and shift abs(DNL) (LSB, code)", "Split and shift abs(INL) (LSB, code)", "Split and shift shift"
   :widths: 18 14 14 9 14 14 9

   "symmetrical linear", "0.408, 544", "1.307, 287", "-0.842 %", "0.049, 256", "0.059, 276", "+0.226 %"
   "symmetrical square", "0.441, 544", "1.504, 255", "-1.160 %", "0.052, 32", "0.168, 304", "+0.335 %"
   "directional linear", "0.985, 32", "4.139, 512", "-1.360 %", "0.035, 16", "0.023, 13", "+0.000 %"
   "u", "0.228, 8", "0.165, 16", "+1.571 %", "0.032, 8", "0.044, 1009", "-0.001 %"
   "v", "1.221, 32", "5.114, 512", "-2.024 %", "0.050, 16", "0.030, 12", "+0.000 %"
   "u²", "0.072, 16", "0.084, 1007", "-0.527 %", "0.044, 32", "0.056, 853", "+0.298 %"
   "v²", "0.548, 544", "1.859, 255", "-1.307 %", "0.053, 32", "0.206, 272", "+0.344 %"
   "uv", "0.214, 8", "0.155, 16", "+1.571 %", "0.022, 16", "0.017, 12", "+0.000 %"
   "u²-v²", "0.564, 544", "1.881, 255", "+0.805 %", "0.052, 64", "0.224, 280", "-0.046 %"
   "worst of the 25", "1.221, 32 (v)", "5.114, 512 (v)", "-2.024 % (v)", "0.053, 32 (v²)", "0.224, 280 (u²-v²)", "+0.344 % (v²)"

The study prints all 25 fixed fields. Over the 1,000 random fields of seed 1 it gives, as median, 99th percentile and worst:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Sequence
     - abs(DNL) (LSB)
     - abs(INL) (LSB)
     - abs(shift)
   * - row order
     - 0.325, 0.798, 1.046
     - 1.370, 3.351, 4.376
     - 0.816 %, 1.975 %, 2.218 %
   * - split and shift
     - 0.026, 0.044, 0.048
     - 0.065, 0.168, 0.192
     - 0.108 %, 0.263 %, 0.304 %

The paper reports a DNL of about 0.15 LSB for its method under all three gradients. The study prints that figure beside its own for comparison only, because the paper's array is 12 bits with 64-unit MSB cells.

Row order is worst under the linear fields, because every MSB cell takes the error of its own row, and the step at code 32 turns on the bottom row in place of most of the top row. Its replica sits in the top row, so its full-scale current moves by up to 2 %. In split and shift the worst DNL of the fixed list is the step at code 32 under v², where m0 replaces all the small cells. Under that field the MSB cells' own errors span 0.040 LSB (m0 to m7 at +0.026 LSB, m15 to m22 at -0.014 LSB), because each row of the group pattern visits the rows of its groups in a different order. The small cells together sit 0.028 LSB below their share. The centre row has v = 0, so the free slots hold less v² than the small cells and the replica together would need, and the search shares that shortfall between the small cells and the replica (+0.344 % under v², the worst shift of the list). The worst INL (0.224 LSB) comes from the spread of the MSB cells summed along the codes, and no own limit applies to it.

Before the slot search, each sub-MSB cell took the same slot of one group in all four quadrants, and b2 and b1 sat in one quadrant each, in the 32-row array of commit a6d1836. The same 25 fields, applied to that slot list by a scratch script that is not committed, gave 0.197 LSB under u²-v² (at the steps of code 8 and every 32 codes on) and 0.100 LSB under u². The random score of seed 1 gave 0.032 LSB median and 0.157 LSB worst.

Own limits
----------

The library holds split and shift to 0.1 LSB of DNL, a fifth of the 0.5 LSB DNL specification, under each gradient and each fixed field. That leaves the rest of the specification to random mismatch. It also holds the full-scale shift to 0.5 % under each of them. The limits are not applied to row order, which is shown only as the reference, nor to the random score.

``make study-limit`` runs both limits on their own as the pytest selection ``tests/test_placement_study.py::test_split_and_shift_holds_own_limit`` and ``tests/test_placement_study.py::test_replica_holds_shift_limit``, one test for each gradient and fixed field.

The sequence_swap fault
-----------------------

The fault ``tests/faults/sequence_swap.patch`` exchanges two pair slots in the split-and-shift slot list. In every quadrant, the pair of m1 beside the centre row and the corner pair of m0 change owners, so m1 moves 8 of its units to the corners and m0 moves 8 towards the centre. The placer still accepts the list. Because the slot list is explicit, the swap changes the currents of the two cells and is not a relabelling of them.

Under fields scaled to 2 %, exchanging one pair moves an MSB cell by at most 2 units times 2 %, about 0.04 LSB, which cannot carry the DNL past 0.1 LSB. The patch therefore exchanges the pair in all four quadrants, as a fault of the generator would.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Field
     - Clean (LSB, code)
     - Patched (LSB, code)
     - Own limit
   * - symmetrical linear
     - 0.049 at 256
     - 0.161 at 64
     - fails
   * - symmetrical square
     - 0.052 at 32
     - 0.199 at 64
     - fails
   * - directional linear
     - 0.035 at 16
     - 0.035 at 16
     - passes
   * - v², the worst fixed field
     - 0.053 at 32
     - 0.212 at 64
     - fails

The patched figures come from ``python3 -m diomat.studies.placement_study`` in a copy of commit 62c6bc7 with the patch applied, where nine fixed fields with a u² or v² term fail, besides both symmetrical gradients. The patched tree fails ``make study-limit``, and its output contains ``split and shift misses the 0.1 LSB limit``. The odd fields cannot see the swap, because they cancel over four mirrored quadrants.
