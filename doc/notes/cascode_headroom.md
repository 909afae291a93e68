# Cascode headroom at the trough of the tone

Moving M3's gate below vdd was not enough to give both cascode devices 50 mV over Vdsat. With the first sizes (M2 of 4 um fingers, M3 in five cells, Rd3 of 36 ohm) the compression bench's probes showed that even a perfect split of o2 between M2 and M3 left 24 to 79 mV too little at every corner.

## Cause

The margin is taken at the trough of the tone, where o2 and mid are lowest and M2 and M3 carry their peak current. There each Vdsat is 45 to 75 mV above its DC value. The earlier rule of thumb compared the least Vds with the DC Vdsat and read about 40 mV for M2 at slow_cold where the instantaneous margin is -22 mV.

## Fix

Rd3 went from 36 to about 21 ohm, which lifts o2 by about 0.1 V. M2's fingers went from 4 to 6 um and M3 from five to eight cells, to lower both Vdsat and M3's Vgs. That closed M3 everywhere but left M2 at 23 mV at slow_cold and 47 mV at slow_hot. Wider M3 rows were tried on the schematic and cost S21 at slow_hot: ten cells with 7 um fingers on M2 gave M2 43 and 73 mV at S21 of 10.8 dB, and twelve cells 44 and 77 mV at 9.1 dB. The finger width of M2 did more than M3's width, so M2 went to 9 um fingers and M3 stayed at eight cells, which gave M2 69 and 92 mV on the schematic at S21 of 11.1 dB.

On the extracted core the coils were retuned (doc/notes/drain_source_coupling.md), and M3 then lost its margin at fast_cold, where the gate stack still clamped and mid sat high. Rst went from 5.3 kohm to about 0.7 kohm, so the stack regulates at typical and at the fast corners and only clamps at the slow ones. The last extracted runs before sign-off gave M2 54 mV at slow_cold and M3 81 mV at fast_cold (`signoff sim signoff/lna.toml compression`).
