Limba gain compression at 6 GHz, -21 dBm
.param idd_min=10m
* gmin at 100 pS instead of 1 pS. Without it some mismatch samples at slow_cold find no
* operating point for the ac and tran analyses, whose fallback transient then stops on a
* timestep too small; the figures move by under 0.001 dB. rshunt would do it too, but it
* would also tie a missing probed net to ground, which must stay an error.
.option gmin=1e-10
.param tone_freq=6e9
.param tone_dbm=-21
.param lo_high=0
.csparam tone_dbm={tone_dbm}
.csparam lo_high={lo_high}
.param tone_emf={2*sqrt(2*50*1m*pow(10, tone_dbm/10))}
.param settle_cycles=24
.param kept_cycles=6
.param block_dc_max=1u
.csparam idd_min={idd_min}
.csparam block_dc_max={block_dc_max}
.csparam tone_freq={tone_freq}
.csparam tone_emf={tone_emf}
.csparam tone_start={settle_cycles/tone_freq}
.csparam tone_stop={(settle_cycles + kept_cycles)/tone_freq}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step: lo from a bench source through 1 kohm, high for low gain
vlo lo_drive 0 dc {lo_high*vdd}
rlo lo_drive lo 1k

* supply through the bond wire
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* source and load
* The 1 uF block keeps the source resistor from pulling rfin off its own bias.
vin source 0 dc 0 ac 1 sin(0 {tone_emf} {tone_freq})
rsource source port1 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f

* Vdsat probes
* Each is one instance of its device's size, driven through E sources with the
* terminal voltages of the real device, so the circuit carries no extra load.
* Only ports and labelled inner nets are read, which an extracted core keeps.
* Every bulk and M2's source sit on vss, which is ground here.
xprobe_m1 probe_m1_d probe_m1_g probe_m1_s 0 sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
eprobe_m1_d probe_m1_d 0 xdut.d1 0 1
eprobe_m1_g probe_m1_g 0 xdut.xcg.g1 0 1
eprobe_m1_s probe_m1_s 0 rfin 0 1

xprobe_m2 probe_m2_d probe_m2_g 0 0 sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=1
eprobe_m2_d probe_m2_d 0 xdut.xcas.mid 0 1
eprobe_m2_g probe_m2_g 0 xdut.xcas.g2 0 1

xprobe_m3 probe_m3_d probe_m3_g probe_m3_s 0 sg13_lv_nmos w=48u l=0.13u ng=12 rfmode=1
eprobe_m3_d probe_m3_d 0 xdut.o2 0 1
eprobe_m3_g probe_m3_g 0 xdut.ib_g3 0 1
eprobe_m3_s probe_m3_s 0 xdut.xcas.mid 0 1

xprobe_sf probe_sf_d probe_sf_g probe_sf_s 0 sg13_lv_nmos w=80u l=0.13u ng=20 rfmode=1
eprobe_sf_d probe_sf_d 0 vdd_chip 0 1
eprobe_sf_g probe_sf_g 0 xdut.xbuf.g 0 1
eprobe_sf_s probe_sf_s 0 xdut.fs 0 1

.control
save v(rfout) v(vdd_chip) v(rfin) v(xdut.d1) v(xdut.xcas.mid) v(xdut.o2) v(xdut.fs) vsup#branch vin#branch
save @n.xprobe_m1.nsg13_lv_nmos[vdss] @n.xprobe_m2.nsg13_lv_nmos[vdss]
save @n.xprobe_m3.nsg13_lv_nmos[vdss] @n.xprobe_sf.nsg13_lv_nmos[vdss]
op
let idd = -i(vsup)

* rfin's 1 uF block carries no current at a true operating point. The transient that ngspice
* falls back on ends after 10 us, long before the block has charged through the source's 50 ohm.
let block_dc = abs(i(vin))
let true_op = block_dc <= block_dc_max

if true_op and idd >= idd_min

  * small-signal gain, 2 v(rfout)/EMF
  ac lin 1 $&tone_freq $&tone_freq
  let gain_ac_db = db(2*v(rfout))
  let points = length(frequency)

  * 24 cycles (4 ns) of tone before the 6 that are kept. Rb2's 30 ns bias RC is
  * the slowest, yet 48 and 12 cycles moved compression by under 0.01 dB and the
  * margins by under 1 mV on the extracted core at slow_cold, for 1.5 times the run time.
  tran 2p $&tone_stop $&tone_start 2p
  let vds_m1 = v(xdut.d1) - v(rfin)
  let vds_m2 = v(xdut.xcas.mid)
  let vds_m3 = v(xdut.o2) - v(xdut.xcas.mid)
  let vds_sf = v(vdd_chip) - v(xdut.fs)
  let vds_m1_min = vecmin(vds_m1)
  let vds_m2_min = vecmin(vds_m2)
  let vds_m3_min = vecmin(vds_m3)
  let vds_sf_min = vecmin(vds_sf)

  * least Vds - Vdsat, with Vdsat from the probes
  let margin_m1 = vecmin(vds_m1 - @n.xprobe_m1.nsg13_lv_nmos[vdss])
  let margin_m2 = vecmin(vds_m2 - @n.xprobe_m2.nsg13_lv_nmos[vdss])
  let margin_m3 = vecmin(vds_m3 - @n.xprobe_m3.nsg13_lv_nmos[vdss])
  let margin_sf = vecmin(vds_sf - @n.xprobe_sf.nsg13_lv_nmos[vdss])
  let window = time[length(time) - 1] - tone_start

  * Fourier of the kept cycles on a uniform grid. The samples come again
  * from the transient through a cubic, because linearize interpolates
  * linearly and would cost up to 0.006 dB at 2 ps.
  linearize v(rfout)
  set polydegree=3
  let points = length(time)
  let wave = interpolate(tran1.v(rfout))
  let wave = wave[0, points - 2]
  let phase = 2*pi*tone_freq*time[0, points - 2]
  let in_phase = 2*mean(wave*cos(phase))
  let quadrature = 2*mean(wave*sin(phase))
  let gain_tran_db = db(2*sqrt(in_phase^2 + quadrature^2)/tone_emf)
  let gain_ac_db = ac1.gain_ac_db
  let compression_db = gain_ac_db - gain_tran_db
  let vds_m1_min = tran1.vds_m1_min
  let vds_m2_min = tran1.vds_m2_min
  let vds_m3_min = tran1.vds_m3_min
  let vds_sf_min = tran1.vds_sf_min
  let margin_m1 = tran1.margin_m1
  let margin_m2 = tran1.margin_m2
  let margin_m3 = tran1.margin_m3
  let margin_sf = tran1.margin_sf
  let singles = length(compression_db) + length(vds_m1_min) + length(vds_m2_min) + length(vds_m3_min) + length(vds_sf_min)
  let singles = singles + length(margin_m1) + length(margin_m2) + length(margin_m3) + length(margin_sf)

  if ac1.points = 1 and abs(tran1.window - (tone_stop - tone_start)) < 1p and singles = 9
    echo "compression_db = $&compression_db"
    echo "gain_ac_db = $&gain_ac_db"
    echo "gain_tran_db = $&gain_tran_db"
    echo "vds_m1_min = $&vds_m1_min"
    echo "vds_m2_min = $&vds_m2_min"
    echo "vds_m3_min = $&vds_m3_min"
    echo "vds_sf_min = $&vds_sf_min"
    echo "margin_m1 = $&margin_m1"
    echo "margin_m2 = $&margin_m2"
    echo "margin_m3 = $&margin_m3"
    echo "margin_sf = $&margin_sf"
  else
    echo "note: an analysis did not run to its end, no figure is printed"
  end
else
  if true_op
    echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
  else
    echo "note: $&block_dc A through rfin's block, the operating point is a transient's and no figure is printed"
  end
end
.endc

.end
