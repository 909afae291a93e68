# DC through the S-parameter port

The first S-parameter bench read S11 0.5 dB worse and S21 0.1 dB lower than the noise bench implied.

## Cause

An ngspice port source is its DC value (0 V) behind z0 at the operating point. rfin is DC-coupled and sits on the drop across Ls (about 60 mV), so the port pulled 1.2 mA out of the input and moved M1's bias.

## Fix

Every bench feeds rfin through a 1 uF capacitor, which is under 2 mohm at 0.1 GHz. A test case with a self-biased input (tests/cases/self_biased_input.spice) reads S11 of -9.54 dB with the block and -19.5 dB without it, so a bench that loses the block fails its test.
