Placement study
===============

The tail array of ``dac10`` holds 32 by 32 unit slots: 31 MSB cells of 32 units, three sub-MSB cells of 8, binary cells of 4, 2 and 1 unit, and one spare unit that belongs to no cell. The placement study shows how far a smooth process gradient across that array moves the DNL and INL, for the two sequences that the placer writes:

- row order, in which MSB cell m0 fills the bottom row, m1 the next row, and so on, with the sub-MSB cells, the binary cells and the spare in the top row;
- split and shift, the finger split and shift placement of the reference paper (An Embedded Dynamic Voltage Scaling (DVS) System Through 55 nm Single-Inductor Dual-Output (SIDO) Switching Converter for 12-Bit Video Digital-to-Analog Converter, section III-B), in four quadrants that mirror each other about the centre, which is the placement that ``dac10`` uses.

The study reads the same slot list that the layout draws, so a change to the placer shows up in the study.

Running the study
-----------------

You run the study with::

    make study

which runs ``python3 -m diomat.study`` and writes its plots to ``build/study/``. Give ``--output DIR`` to the Python command to write them elsewhere. The run takes a few seconds. It prints the unit pitch it used, one row for each sequence and gradient, and a last line that starts with ``PASS`` or ``FAIL``. The exit status is 1 when split and shift misses the own limit under any gradient.

The folder then holds one plot of DNL and INL by code for each of the six cases (for example ``split_and_shift_symmetrical_square.png``) and ``placements.png``, which shows the owner of every unit slot of both sequences, drawn to scale.

Gradient model
--------------

Each unit is placed at its centre in the drawn array. The horizontal unit pitch is half the column pitch that ``diomat.tail_array.column_pitch`` gives for split and shift, and the vertical pitch is the row pitch of the pair slot. Both are read from the code when the study runs, so the study follows the layout. Both sequences are evaluated on the same geometry.

Let x and y be a unit's centre from the array centre, and (X, Y) the centre of the upper right corner unit. The relative current error of a unit is then:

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

These are the three global variations of Fig. 8 of the paper, set by a 2 % current mismatch between the centre and the corner. A cell's current is the sum of its units' currents at 26.07 uA a unit. The spare unit's current is left out. The output levels come from ``diomat.linearity``, the behavioural loop that the linearity bench also uses, and the DNL and INL are endpoint figures in LSB. The code printed for a DNL is the upper code of the step. Mirrored cells often tie to within rounding, and the lowest code of a tie is printed.

Results
-------

The figures below come from ``make study`` at commit 48934d8, with a unit pitch of 3.175 um across and 6.35 um up.

.. list-table::
   :header-rows: 1
   :widths: 18 20 12 10 12 10 18

   * - Sequence
     - Gradient
     - abs(DNL) (LSB)
     - Code
     - abs(INL) (LSB)
     - Code
     - Own limit
   * - row order
     - symmetrical linear
     - 0.433
     - 512
     - 1.223
     - 287
     -
   * - row order
     - symmetrical square
     - 0.495
     - 512
     - 1.429
     - 255
     -
   * - row order
     - directional linear
     - 1.004
     - 32
     - 4.218
     - 512
     -
   * - split and shift
     - symmetrical linear
     - 0.051
     - 8
     - 0.082
     - 263
     - 0.1, pass
   * - split and shift
     - symmetrical square
     - 0.057
     - 8
     - 0.194
     - 295
     - 0.1, pass
   * - split and shift
     - directional linear
     - 0.037
     - 2
     - 0.024
     - 2
     - 0.1, pass

The paper reports a DNL of about 0.15 LSB for its method under all three gradients. The study prints that figure beside its own for comparison only, because the paper's array is 12 bits with 64-unit MSB cells.

Row order is worst under the directional gradient, because every MSB cell takes the error of its own row, and the step at code 32 turns on the bottom row in place of most of the top row. Split and shift gives every MSB cell the same mean position, so its MSB carries alone stay within 0.022 LSB (symmetrical linear), 0.037 LSB (symmetrical square) and 0.012 LSB (directional linear). Its worst DNL is set instead by the small cells. Under the symmetrical gradients it is the step at code 8 (and every 32 codes after it), where s0, near the centre, replaces b4, b2 and b1, which sit in the outer group. Under the directional gradient it is the step at code 2, where b2 in the upper left quadrant replaces b1 in the lower right.

Own limit
---------

The library holds the gradient DNL of split and shift to 0.1 LSB under each gradient. That is a fifth of the 0.5 LSB DNL specification, and it leaves the rest of the specification to random mismatch. The limit is not applied to row order, which is shown only as the reference.

``make study-limit`` runs this limit on its own as the pytest selection ``tests/test_study.py::test_split_and_shift_holds_own_limit``, one test for each gradient.

The sequence_swap fault
-----------------------

The fault ``tests/faults/sequence_swap.patch`` exchanges two pair slots in the split-and-shift slot list. In every quadrant, the pair of m1 beside the centre and the corner pair of m0 change owners, so m1 moves 8 of its units to the corners and m0 moves 8 towards the centre. The placer still accepts the list. Because the slot list is explicit, the swap changes the currents of the two cells and is not a relabelling of them. Under the symmetrical linear gradient, the sorted cell currents change by up to 0.141 unit currents.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Gradient
     - Clean (LSB, code)
     - Patched (LSB, code)
     - Own limit
   * - symmetrical linear
     - 0.051 at 8
     - 0.162 at 32
     - fails
   * - symmetrical square
     - 0.057 at 8
     - 0.184 at 64
     - fails
   * - directional linear
     - 0.037 at 2
     - 0.037 at 2
     - passes

The patched figures come from ``python3 -m diomat.study`` in a copy of commit 48934d8 with the patch applied. The patched tree fails ``make study-limit`` under both symmetrical gradients, and its output contains ``split and shift misses the 0.1 LSB limit``. The directional gradient cannot see the swap, because a plane cancels over four mirrored quadrants. A scratch variant of the patch that makes the same swap in one quadrant only, which is not committed, gave 0.055 LSB (symmetrical linear), 0.068 LSB (symmetrical square) and 0.049 LSB (directional linear), which the limit does not catch, so the committed patch makes it in all four.
