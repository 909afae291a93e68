Limba bias_ref start-up from a supply ramp

.param ramp=100n

* supply and bond wire
vsup vsup 0 pwl(0 0 {ramp} {vdd})
lbond vsup bond 1n
rbond bond vdd_chip 0.1

xbias ib_cg ib_cas ib_buf ib_g3 ib_sg vdd_chip 0 bias_ref
xdecap vdd_chip 0 supply_decap

* The stages themselves load the outputs, so the replicas are the drawn ones. Their RF
* nets are tied to the rails, which also puts the stages' 20 mA on the bond wire.
vcg ib_cg cg_load 0
xcg 0 vdd_chip vdd_chip cg_load vdd_chip 0 lo sg cg_stage
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k

vcas ib_cas cas_load 0
vg3 ib_g3 g3_load 0
xcas 0 vdd_chip vdd_chip cas_load g3_load vdd_chip 0 lo sg cas_stage

vbuf ib_buf buf_load 0
xbuf vdd_chip 0 0 buf_load vdd_chip 0 sf_buffer

* step_bias drives the drivers' low rail, sg
vsg ib_sg sg_load 0
xstep sg sg_load vdd_chip 0 step_bias

.tran 1n {ramp+3u} 0 10n

.control
save vsup sg i(vsup) i(vcg) i(vcas) i(vbuf) i(vg3) i(vsg)
run

* final values
let last = length(time) - 1
let icg_end = i(vcg)[last]
let isg_end = i(vsg)[last]
let sg_end = v(sg)[last]
let vdd_end = v(vsup)[last]

* We take every figure from vectors of this run rather than from meas, because
* a failed meas keeps its old value. A dead reference prints no figure at all.
if icg_end gt 125e-6 and isg_end gt 2.5e-6
  * settled once ib_cg is within 2% and sg within 5 mV of their final values
  let outside = (abs(i(vcg) - icg_end) gt 0.02 * icg_end) or (abs(v(sg) - sg_end) gt 5e-3)
  let t_out = vecmax(time * outside)
  let t_90 = vecmax(time * (v(vsup) lt 0.9 * vdd_end))
  let late = t_out - t_90
  let settle_us = 0.5e6 * (late + abs(late))
  let ib_cg_ua = 1e6 * icg_end
  let ib_cas_ua = 1e6 * i(vcas)[last]
  let ib_buf_ua = 1e6 * i(vbuf)[last]
  let ib_g3_ua = 1e6 * i(vg3)[last]
  let ib_sg_ua = 1e6 * isg_end
  let sg_v = sg_end
  let supply_ma = -1e3 * i(vsup)[last]
  print settle_us ib_cg_ua ib_cas_ua ib_buf_ua ib_g3_ua ib_sg_ua sg_v supply_ma
else
  echo "note: bias_ref or its step_bias output is off, so no figure is printed"
end
.endc

.end
