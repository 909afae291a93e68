# Gain step over the corners

The gain step does not fit its 10 to 16 dB window at all four corners. With the shunts as drawn (Msd1 5 um on d1, Msx 12 um on x, Mso2 70.4 um on o2, L1 at 3.2 nH) the mode bench, which steps lo during one transient, reads a step at 6 GHz of 14.53 dB at typical, 12.17 dB at slow_cold, 11.27 dB at slow_hot and 19.10 dB at fast_cold (sign-off run, extracted core). Two low-gain rows of our own miss as well: M2's margin at the slow corners and NF at three corners.

## Cause

Each shunt is the channel of a PMOS with its gate pulled to vss, so its resistance follows the overdrive, that is vdd (1.08 to 1.32 V), mobility and threshold. It is lowest at fast_cold, where the supply is high and the device fast, and highest at slow_hot. The amplifier's own high-gain S21 spans 11.7 to 18.2 dB over the corners and is highest at fast_cold, so there a stronger shunt meets a stronger amplifier, and both widen the step. A size that keeps slow_hot above 10 dB leaves fast_cold over 16 dB.

The step across the band sets a second constraint. The o2 shunt takes the mid band, the d1 shunt the band edges, where d1's impedance is high, and the x shunt the low edge and some of the mid band. The x shunt is the one that widens the step at 3.1 GHz, so it has to stay small to keep the step within 3 dB of its 6 GHz value.

## Attempts

Every attempt below was run on the extracted core of the previous drawing, with the shunts added as kit PMOS devices at the top level in a private exploration deck that the project does not keep. Each ran the S-parameter and noise benches at the four corners.

1. The plan's sizes (d1 8 um, x 20 um, o2 26 um, L1 at 2.83 nH) gave a step at 6 GHz of 10.3 dB at typical but 15.1 dB at 3.1 GHz, a spread of 4.8 dB, and high gain lost up to 0.65 dB at 4.1 GHz. With o2 at 52 um and no x shunt the step was 9.5 dB, and o2's added capacitance cost 0.73 dB of high gain at 10.6 GHz.
2. We retuned L1 to 3.4 nH, drove the gates to vss and searched a grid of sizes. Two points of it:

   | d1, x, o2 | typical | slow_cold | slow_hot | fast_cold | span |
   |---|---|---|---|---|---|
   | 3, 10, 60 um | 11.5 dB | 9.4 dB | 8.4 dB | 15.7 dB | 7.3 dB |
   | 6, 13, 66 um | 13.7 dB | 11.0 dB | 9.8 dB | 18.8 dB | 9.0 dB |

   The window is 6 dB wide and the corners span 7.3 dB or more, so no size in the grid held both ends.
3. We then took the overdrive off vdd with a replica-biased low level for the shunt gates. A one-finger PMOS diode at a constant current sets the gates' low level. With an ideal 70 uA source the steps were 9.6, 8.1, 7.3 and 12.8 dB at typical, slow_cold, slow_hot and fast_cold, a span of 5.5 dB but all of it low, and recentring them needs wider shunts that cost more than 0.5 dB of high gain. With a real NMOS mirror sink (40 um by 0.5 um) at 100 uA the steps were 11.9, 9.4, 8.6 and 16.1 dB, a span of 7.5 dB, no better than the plain drive, because at slow_hot the low level cannot go under vss.
4. Last, we looked for a low level that rises only at high supply, so that fast_cold (1.32 V) loses drive and the 1.08 V corners keep all of it. The level would have to stay near 0 V at 1.08 V and rise by a few hundred millivolts at 1.32 V, whatever the temperature. A clamp of a PMOS and an NMOS diode over a 20 kohm rppd pull-down (a scratch deck at the four corners, operating point only) gave 0.04 to 0.07 V at slow_hot and only 0.13 to 0.19 V at fast_cold: the diodes' thresholds rise at cold, so the clamp voltage is highest exactly where the level should be lowest. We did not take it further.

## What was kept

The plain inverter drive stays. The drawn sizes first gave 13.55, 11.22, 10.05 and 18.35 dB (Mso2 64 um, L1 3.4 nH, sparam_low on the extracted core), too close to 10 dB at slow_hot, so Mso2 went to 70.4 um in 22 fingers and L1 back to 3.2 nH, which also recovered S11 and S21 at the top edge. The decoupling that was then added at the cold ends of L2 and Ld raised every corner by about 0.4 to 0.8 dB. The step at slow_hot is now 11.27 dB, and fast_cold, where the amplifier has the most gain, stays over 16 dB. The step's spread is 2.05, 2.22, 1.93 and 2.01 dB at typical, slow_cold, slow_hot and fast_cold, under its 3 dB row (sparam_low, sign-off run).

The row step stays pending at fast_cold. Closing it would need a gate drive that holds the shunts' resistance over the corners, for example a replica switch held to an rppd reference by a loop, which we have not built.

## M2's margin in low gain

Low gain is judged with a -12 dBm tone at 6 GHz. M2 keeps 82.4 mV over its Vdsat at the trough at typical and 149 mV at fast_cold, but -13.0 mV at slow_cold and 2.9 mV at slow_hot (compression bench with lo high, extracted core, sign-off run), so margin_m2_low misses its 50 mV at both slow corners. Only the x shunt reduces M2's drive. In the exploration deck an x shunt large enough to cut x by 10 dB at 6 GHz (d1 30 um, x 80 um) still left M2 13 mV at slow_cold, and it broke the step's spread (8 dB). Compression in low gain still meets its 1 dB row, at 0.288 dB or less. A way to reduce M2's drive without the x node, for example a switched capacitive divider at g2, was not tried. margin_m2_low stays pending.

## NF in low gain

NF in low gain is 9.16, 7.00, 9.09 and 10.24 dB at typical, slow_cold, slow_hot and fast_cold (noise bench with lo high, sign-off run), over the 8 dB of its row everywhere but slow_cold. The stage-1 shunts lower the common-gate stage's gain, so the later stages dominate the noise. nf_low stays pending.
