# DC through the S-parameter port

The first S-parameter bench read S11 0.5 dB worse and S21 0.1 dB lower than the noise bench implied.

## Cause

An ngspice port source is its DC value (0 V) behind z0 at the operating point. rfin is DC-coupled and sits on the drop across Ls, so the port pulled current out of the input and moved M1's bias. In the circuit of that time the drop was about 60 mV and the port took 1.2 mA. With the frozen design the drop is about 84 mV at typical (3.27 mA in Ls's 26 ohm, currents bench in the full `signoff run signoff/lna.toml` on the extracted core).

## Fix

Every bench feeds rfin through a 1 uF capacitor, which is under 2 mohm at 0.1 GHz. A test case with a self-biased input (tests/cases/self_biased_input.spice) reads S11 of -9.54 dB with the block and -19.5 dB without it, so a bench that loses the block fails its test.
