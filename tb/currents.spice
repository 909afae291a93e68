Limba stage currents against their replicas
.param idd_min=10m
.csparam idd_min={idd_min}

.include design/ind_q10.spice
.include design/lna.spice

* DC resistance of the coils of design/lna.spice, as ind_q10 sets it (1.8 ohm/nH)
.param w0={2*3.14159265358979*5.73e9}
.csparam r_ls={w0*14.2n/20}
.csparam r_ld={w0*1.15n/20}
.csparam r_lf={w0*2.84n/20}

* supply with bond wire, ramped over 100 ns
vsup vbat 0 pwl(0 0 100n {vdd})
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

* idle ports
* The block is small so that it has long charged by the end of the run. A 1 uF block
* behind 50 ohm would still draw about 1 mA from rfin after 1 us and raise M1's current.
vin source 0 dc 0
rsource source port1 50 noisy=0
cblock port1 rfin 10p
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
* The reference must start from the ramp, because a failed operating point can leave
* it at zero current. Every figure is read at the last point of the run.
tran 1n 1u 0 10n
let last = length(time) - 1
let idd = -i(vsup)[last]

if idd < idd_min
  echo "note: supply current $&idd A under idd_min, the bias is off and no figure is printed"
else
  * stages, from the drop across their coils
  let i_m1 = v(rfin)[last]/r_ls
  let i_m2 = (v(vdd_chip)[last] - v(xdut.ldp)[last])/r_ld
  let i_sf = v(xdut.fs)[last]/r_lf

  * replicas, from bias_ref's output devices
  let i_mr1 = @n.xdut.xbias.xmocg.nsg13_lv_pmos[ids]
  let i_mr2 = @n.xdut.xbias.xmocas.nsg13_lv_pmos[ids]
  let i_rsf = @n.xdut.xbias.xmobuf.nsg13_lv_pmos[ids]

  let idd_ma = 1e3*idd
  let i_m1_ma = 1e3*i_m1
  let i_mr1_ma = 1e3*i_mr1
  let ratio_m1 = i_m1/i_mr1
  let i_m2_ma = 1e3*i_m2
  let i_mr2_ma = 1e3*i_mr2
  let ratio_m2 = i_m2/i_mr2
  let i_sf_ma = 1e3*i_sf
  let i_rsf_ma = 1e3*i_rsf
  let ratio_sf = i_sf/i_rsf
  print idd_ma i_m1_ma i_mr1_ma ratio_m1 i_m2_ma i_mr2_ma ratio_m2 i_sf_ma i_rsf_ma ratio_sf

  * M1's own figures need its schematic, where the device keeps its name
  if $?device_probes
    let gm_m1_ms = 1e3*@n.xdut.xcg.xm1.nsg13_lv_nmos[gm]
    let id_m1_ma = 1e3*@n.xdut.xcg.xm1.nsg13_lv_nmos[ids]
    print gm_m1_ms id_m1_ma
  end
end
.endc

.end
