# Run times of earlier commits

The CI stages were timed again as parts joined the flow. The newest set is in the user guide (Diomat, section Run times), and the earlier sets are kept here, newest first. Every CI set was taken in clean clones beside the team's shared folder, with an empty HOME, once on all 8 cores and once under `taskset -c 0,1` (2 cores). The sets from 2807d50 to 3cc7196 were timed from a time stamp on every line of the run, and all but the one at ad6e31e ran with a warm package cache.

## CI stages

Each time is given on 8 cores, then on 2 cores. Where two commits head a column, the first is the 8-core run and the second the 2-core run.

| Stage | e070760 | 91b30af / 6b67d8e | 2807d50 | 7ef21a9 / 9972686 | 1797281 / e09dee2 | 3cc7196 | 0e91487 | ad6e31e |
|---| --- | --- |---|---|---|---|---|---|
| `make env` | 50 s / not run | 22 s / 21 s | 19 s / 35 s | 23 s / 24 s | 44 s / 42 s | 36 s / 34 s | 31 s / 30 s | 49 s / 50 s |
| `make netlist` and `make layout` | 52 s / not run | 22 s / 20 s | 17 s / 24 s | 7 s / 7 s | 14 s / 16 s | 8 s / 10 s | not timed apart / 9 s | 0.7 s + 7.8 s / 0.8 s + 9.0 s |
| cells built | 7 | 7 | 7 | 6 | 6 | 6 | 6 | 5 |
| pytest | 301 s / not run | 142 s / 139 s | 91 s / 108 s | 96 s / 100 s | 157 s / 140 s | 117 s / 123 s | 67 s / 61 s | 73 s / 73 s |
| tests | 1,078 | 1,078 | 1,008 | 912 | 827 | 659 | 575 | 406 |
| `make layout-check` | 4 s / not run | 1 s / 2 s | 2 s / 1 s | 1 s / 1 s | 1 s / 1 s | 1 s / 1 s | not timed apart / 1 s | 1.1 s / 1.1 s |
| `signoff run` | 1,331 s / not run | 756 s / 973 s | 566 s / 956 s | 230 s / 492 s | 292 s / 585 s | 233 s / 545 s | about 75 s / 199 s | 43 s / 60 s |
| DRC inside `signoff run` | 420 s / not run | 249 s / 222 s | 182 s / 203 s | 25 s / 33 s | 42 s / 34 s | 31 s / 39 s | 28 s / 28 s | 23 s / 22 s |
| LVS inside `signoff run` | 247 s / not run | 140 s / 200 s | 109 s / 200 s | 12 s / 28 s | 22 s / 54 s | 15 s / 56 s | 13 s / 43 s | 18 s / 38 s |
| extraction inside `signoff run` | 1,146 s / not run | 673 s / 663 s | 483 s / 715 s | 18 s / 42 s | 34 s / 74 s | 27 s / 82 s | 22 s / 57 s | 17 s / 38 s |
| spec inside `signoff run` | 284 s / not run | 141 s / 816 s | 104 s / 792 s | 114 s / 377 s | 127 s / 393 s | 100 s / 368 s | 55 s / 179 s | |
| faults inside `signoff run` | 184 s / not run | 82 s / 157 s | 82 s / 163 s | 115 s / 114 s | 163 s / 191 s | 132 s / 175 s | 16 s / 19 s | 18 s / 21 s |
| `.ci/run` | 1,738 s / not run | 943 s / 1,155 s | 694 s / 1,127 s | 357 s / 624 s | 509 s / 785 s | 394 s / 714 s | 181 s / 300 s | 179 s / 197 s |

What each set ran:

- e070760 was run on 8 cores only, as the set before the C-only extraction of `dac10_array` on the same machine on the same day as the newest set (6974926 and d244f8a). Its extraction is Magic's resistance extraction of that cell, about 17 minutes of one core. A pytest run and a layout build of the working tree ran beside its pytest and its DRC, LVS and spec checks (at nice 10 on four cores), so its times are high by an amount that was not measured. Its figures, and those of the faults check, are the same as at 6974926 to the last digit of `spec/values.csv`.
- 91b30af on 8 cores and 6b67d8e on 2, which differ only in the README and a test helper, came after the psrr and glitch benches and before the C-only extraction. Most of the extraction was Magic's resistance extraction of `dac10_array` on one core.
- 2807d50, on both core counts, came before the psrr and glitch benches. Most of its extraction was Magic's resistance extraction of `dac10_array` on one core. The extraction did not change up to commit 91b30af, yet it took 190 s longer there on 8 cores, so the spread of this machine between runs is larger than the cost of the two new benches.
- 7ef21a9 on 8 cores and 9972686 on 2, which changed only the input checks of the behavioural loop, came before `dac10_array`. The spec check ran the linearity bench too, for the 40 samples of the yield rows at tt and at five corners for the SFDR row.
- 1797281 on 8 cores and e09dee2 on 2, which changed only one test, came before the linearity bench. The machine ran the same stages faster in the later runs, so the difference from 7ef21a9 is not the cost of the linearity bench, which the bench run alone at 6ca17fb gives (below). The sequence_swap fault ran `make study-limit` over 56 tests. The time of each fault was not taken apart.
- 3cc7196 came before the second-order study and the grown tail array. The 168 tests that 1797281 added, most of them on the study's 28 fields, account for the growth of pytest. The spec check ran the bias, gain, power-up, zout, settle and carry benches on the dac10 schematic at five corners besides unit_zout. The faults check ran the carry bench again under msb_unit_wide and the zout bench under cascode_min_length, each at five corners, besides cascode_min_length_cell, dummy_column, guard_tap and sequence_swap.
- 0e91487 came before the zout, settle and carry benches, and its spec check ran the bias, gain and power-up benches at five corners besides unit_zout. The 2-core times come from a time stamp on every line. The 8-core run was timed as a whole, and pytest and the checks of `signoff run` were timed by the tools themselves.
- ad6e31e came before the bias. `.ci/run` downloaded the packages into a new `build/venv`, so `make env` and `.ci/run` are first runs with a cold download. The other stages come from a second run of each in the same clones. The faults check ran cascode_min_length_cell, dummy_column, guard_tap and sequence_swap.

## Cells and benches run alone

Run alone with a configuration in `build/` that lists only `dac10_array`, the sign-off took at commit c62e29b DRC 148 s, LVS 103 s and extraction with "rc" 464 s on 8 cores, and 262 s, 219 s and 789 s under `taskset -c 0,1`, the three running side by side. The extraction held 251,774 resistors and 39.4 pF of wiring. Run the same way on `mirror_n` alone at commit b86478e, it took DRC 7 s on 8 cores and 8 s on 2, and LVS and extraction 1 s each.

At commit 6ca17fb one sample of the linearity bench at tt on the schematic took 2.4 s of setup, 0.3 s for the first operating point and 2.5 s for the sweep of 40 points (380 iterations), measured with ngspice's `rusage all` on the deck that signoff wrote, and the same within 0.1 s under `taskset -c 0,1`. `signoff sim signoff/dac10.toml linearity --schematic`, which runs the 45 runs of the bench alone, took 37 s on 8 cores and 127 s on 2.

At commit 0e91487, `signoff sim` on 8 cores took 32 s for the bias bench, 17 s for the gain bench and 58 s for the power-up bench, and one power-up run at tt took 44 s of one core.

At commit 92c1c6d the zout, settle and carry benches were timed on the deck that signoff wrote for tt, run alone with ngspice's `rusage all` before and after the analysis, and then as `signoff sim signoff/dac10.toml NAME --schematic` over the five corners, each on all 8 cores and under `taskset -c 0,1`:

| Bench | Setup, 8 cores / 2 cores | Analysis, 8 cores / 2 cores | Five corners, 8 cores / 2 cores |
|---| --- | --- |---|---|---|
| zout (DC of 2 points and AC, 819 iterations) | 4.5 s / 4.0 s | 6.8 s / 6.8 s | 11 s / 29 s |
| settle (1,529 time points, 3,140 iterations) | 4.5 s / 3.2 s | 37.1 s / 33.3 s | 45 s / 104 s |
| carry (256 points, 2,605 iterations) | 4.2 s / 3.2 s | 24.0 s / 21.2 s | 33 s / 95 s |

The machine ran faster at commit 29c2bfd, whose bench times are in the user guide, than at 92c1c6d.

At the same commit `signoff run signoff/dac10.toml --only faults` took 804 s on 8 cores, 775 s of it in the rows of the unpatched design, which signoff runs one job at a time when the spec check does not run beside it. The faults check of a whole `signoff run` took 132 s at commit 3cc7196.

## Commands outside CI

| Command | Commit | 8 cores | 2 cores |
|---| --- | --- |---|---|---|
| `make study` | ad6e31e, second run | 5.4 s | 4.1 s |
| `make bias-sizing` | 0e91487 | 30 s | |
| `make supply-drop` on the tail array, most of it in Magic's resistance extraction | 403af0a | 37 s | |
| `make sizing` | bf94a0b | 41 s | 106 s |
