# Gate resistance of one large RF device

The first cut drew M1 as a single sg13_lv_rf_nmos of 100 um in 20 fingers. In an exploratory run of stage 1 alone (a scratch deck that the project does not keep) it showed an NF of 4.3 dB at 5.6 GHz, against the 2 to 2.5 dB that the channel noise allows.

## Cause

With rfmode=1 the kit's model adds a gate resistance of about 40 ohm to each instance (rgo), and it does not fall with the finger count. Splitting the same device into 10, 40 or 80 fingers moved the gate-resistance noise by less than 15%. In a common-gate stage that resistance sits in series with the grounded gate, and its noise reached 2.9 times the channel noise of M1 at 5.6 GHz.

## Fix

M1 is ten RF cells of two 5 um fingers in parallel (m=10), so the fixed resistance is shared ten ways. The same cut was made on M2 (five cells of four fingers). In the same scratch deck NF at 5.6 GHz fell by about 1.5 dB. In the project's budget bench the gate resistance now contributes 0.09 to 0.11 to F at typical and 0.11 to 0.13 at slow_hot (budget bench on the schematic, doc/budget.rst). The drawn core must keep these cells and rfmode=1, so that the extracted netlist does not lose the gate resistance.
