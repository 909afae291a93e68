# Follower gain short of its budget

The plan gave the source follower about -3.5 dB from o2 to rfout. The first cut gave -4.6 to -5.0 dB over the four corners, in exploratory runs of the block alone with an ideal bias current, which the project does not keep.

## Cause

The follower's bulk is at vss, so gmb (about 6 mS) works against gm (about 45 mS at 8 mA) into the 50 ohm load. Its gate-drain overlap (about 35 fF) goes straight to vdd and sets a floor under the load on o2. Wider fingers bought 0.8 dB at most, at twice the load on o2 and an 8.7 ns bias RC.

## Fix

The gain was made up before the follower. M2's current went from 4 mA to 7 mA, and Cc became ten times M2's Cgs, so the coupling divider costs under 1 dB instead of the planned 6 dB. That circuit gave S21 of 13.6 dB at 6 GHz at typical (sparam bench, schematic). In the frozen design M2 carries 7.6 mA at typical (currents bench, full run on the extracted core), and S21 at 6 GHz is 14.4 dB at typical on the schematic (budget bench, `make budget`) and 16.3 dB on the extracted core (curves bench, `make plots`).
