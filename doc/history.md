# Figures of earlier commits

The user guide (Diomat) gives each figure with the command and commit of its newest run. Where a later run replaced a figure, the earlier one is kept here under the name of the guide's section that holds the current figure.

## VDD straps

At commit 5e117be the strap generator gave the column straps and the top strap 1 mV of drop each and drew one cut of each via, and the tail array had its 33 rows with the replica. `make supply-drop` on that tail array gave:

| Figure | Strap model, at the row taps | Grid model, at the rails | Extracted, at the tail sources |
|---|---|---|---|
| worst drop | 1.991 mV | 2.780 mV | 4.551 mV |
| least drop | 0.347 mV | 1.943 mV | 3.874 mV |
| spread | 1.644 mV | 0.837 mV | 0.677 mV |

The mean drop of the replica's tails lay 0.024 mV above the cells' (4.312 mV against 4.287 mV). The current shares of the drop and their figures, from commit 5b2bab3 on the tail array and 309b87c on `dac10_array`, are in the user guide, section VDD straps.
