# Cascode headroom at the trough of the tone

Moving M3's gate below vdd was not enough to give both cascode devices 50 mV over Vdsat. With the first sizes (M2 of 4 um fingers, M3 in five cells, Rd3 of 36 ohm) the compression bench's probes showed that even a perfect split of o2 between M2 and M3 left 24 to 79 mV too little at every corner.

## Cause

The margin is taken at the trough of the tone, where o2 and mid are lowest and M2 and M3 carry their peak current. There each Vdsat is 45 to 75 mV above its DC value. The earlier rule of thumb compared the least Vds with the DC Vdsat and read about 40 mV for M2 at slow_cold where the instantaneous margin is -22 mV.

## Fix

Rd3 went from 36 to about 21 ohm, which lifts o2 by about 0.1 V, and Ld from 0.83 to 1.0 nH to keep the mid-band gain. M2's fingers went from 4 to 6 um and M3 from five to eight cells, to lower both Vdsat and M3's Vgs. This closes M3 everywhere but leaves M2 at 23 mV at slow_cold and 47 mV at slow_hot. A trial with 7 um fingers and ten M3 cells reached 58 and 84 mV there but cost 1.2 dB of S21 at slow_hot, so it was not kept.
