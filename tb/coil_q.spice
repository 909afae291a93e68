Limba coil model: Q of ind_q10 with and without its winding capacitance

.include design/ind_q10.spice

* 1 nH coils fed by a unit AC current, so v = Z
ispec 0 specified dc 0 ac 1
xspecified specified 0 ind_q10 l=1n
iwound 0 wound dc 0 ac 1
xwound wound 0 ind_q10 l=1n f_sr=25e9

.control
ac lin 19001 1e9 20e9
let q_specified = imag(v(specified))/real(v(specified))
let q_wound = imag(v(wound))/real(v(wound))
let q_peak = vecmax(q_specified)
let f_peak_ghz = 1e-9*vecmax(frequency*(q_specified eq q_peak))
let q_peak_wound = vecmax(q_wound)
let f_peak_wound_ghz = 1e-9*vecmax(frequency*(q_wound eq q_peak_wound))

* 3.1 and 10.6 GHz are grid points (1 MHz steps from 1 GHz)
let q_3g1 = q_specified[2100]
let q_10g6 = q_specified[9600]
let q_3g1_wound = q_wound[2100]
let q_10g6_wound = q_wound[9600]
print q_peak f_peak_ghz q_3g1 q_10g6 q_peak_wound f_peak_wound_ghz q_3g1_wound q_10g6_wound
.endc

.end
