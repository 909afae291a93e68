# Operating point at slow_cold

## Failure

With step_bias in, sparam_low at slow_cold on the extracted core read a step of 10.57 dB at 6 GHz and a spread of 3.05 dB, against 12.16 dB from the mode bench at the same corner and 12.20 dB from sparam_low on Magic's unmerged netlist (`signoff sim signoff/lna.toml sparam_low --corner slow_cold --samples 0`, merged fingers). The low-gain operating point differed from the true one: rfin sat at 57 mV instead of 70 mV and the supply drew 17.46 mA instead of 17.04 mA, while M1 carried 3.17 mA. The missing 0.94 mA flowed through the 1 uF capacitor between rfin and port 1, which carries no current at DC.

## Cause

At slow_cold, dynamic and true gmin stepping fail on the whole circuit, and source stepping then stopped on "singular matrix: check node xdut.xstep.cz". cz is the node between step_bias's compensation capacitor CC and its zero resistor RZ, so its only DC path is the rppd. ngspice then falls back to a transient operating point, which ends before the 1 uF coupling capacitor and the 50 ohm port (a 50 us time constant) have settled, and returns that state as the operating point. Which of the two states a deck reached depended on the run (the order of ops and the netlist), so the merged and the unmerged netlists disagreed.

## Fix

The benches' SPICE options get `rshunt=1e12`, which puts 1 Tohm from every node to ground. Source stepping then completes at every op of sparam_low at slow_cold, no transient operating point is used, and the step reads 12.20 dB with a spread of 2.22 dB. The 1 pA per volt that it adds is far below every current in the circuit.

bias_ref also gets MLK, a 0.15/10 um PMOS that is always on and lifts the start-up node by about 0.1 uA while ng is low. Its start-up had relied on the supply ramp coupling through CS, so the dead state of the beta multiplier was a valid operating point. With MLK the dead state is no solution at DC, and MK sinks MLK's current once ng rises (start sits at about 20 mV at slow_cold, where MS is off).
