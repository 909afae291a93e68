# supply_decap

The cell damps the supply. Four 58 x 58 um cap_cmim units (20.2 pF in all) sit in series with R1, an rsil resistor of about 5 ohm, between vdd and vss. Behind the 1 nH, 0.1 ohm bond wire of every testbench this damps the supply resonance near 1.1 GHz to a Q of about 1.4 (hand calculation). The resistor keeps the capacitance from forming a high-Q tank with the bond wire, and the stages keep their own local decoupling (Cvdd in cas_stage).

## Schematic

![supply_decap schematic](schematics/supply_decap.svg)

The picture is written by `make schematics` from design/supply_decap.sch.

## Ports

| Port | Connects to |
|---|---|
| vdd, vss | supply |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| R1 | rsil | 10 x 5.9 um, 5.03 ohm | damps 1 nH against 20 pF |
| C1 to C4 | cap_cmim | 58 x 58 um, 5.06 pF each | four 5 pF units in parallel |

The cell stays schematic. It has no row of its own, and the function bench (supply ramp, idle ripple and tone gain) runs with it in place.
