# Mismatch

Every stage current is a copy of a one-finger replica, so a threshold offset between a replica and its RF device moves the stage current, and with it gm, Rin and the headroom. signoff draws mismatch with fixed seeds, one draw per device instance, and the rows below run 10 or 20 samples each.

| Row | Figure | Corner | Samples | Why there |
|---|---|---|---|---|
| s11_mismatch | S11, highest in band | typical | 10 | locked row |
| startup_mismatch | bias start-up, 10 us ramp | slow_cold | 20 | locked row, high threshold at low supply |
| s11_mismatch_fast_cold | S11, highest in band | fast_cold | 10 | M1's gm is highest there, so Rin is lowest |
| nf_mismatch_slow_hot | NF, highest in band | slow_hot | 10 | gm and the drain gain are lowest there |
| compression_mismatch_slow_cold | compression at 6 GHz, -21 dBm | slow_cold | 10 | least headroom, and M2's and the follower's currents come from replicas |

## Devices that share one draw

ngspice gives every copy of an instance made with m= the same mismatch draw. In the schematics that concerns the RF devices only:

| Device | Instance | Copies | What the samples see |
|---|---|---|---|
| M1 | cg_stage XM1, 2 fingers of 5 um | m=10 | one offset for all 20 fingers against Mr1's own |
| M2 | cas_stage XM2, 4 fingers of 9 um | m=5 | one offset for all 20 fingers against Mr2's own |
| M3 | cas_stage XM3, 12 fingers of 4 um | m=8 | one offset for all 96 fingers |

A real row of 20 fingers averages the offsets of its fingers, so the schematic's samples overstate the mirror error by roughly the square root of the finger count over the instance's. The replicas, the follower (one instance of 20 fingers) and every device of bias_ref are single instances with their own draws. On the extracted core each finger is its own device with its own draw, so the mismatch rows judged there see the averaging that silicon has.
