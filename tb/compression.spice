Limba gain compression at 6 GHz, -21 dBm
.param idd_min=10m
.param tone_freq=6e9
.param tone_dbm=-21
.param tone_emf={2*sqrt(2*50*1m*pow(10, tone_dbm/10))}
.param settle_cycles=48
.param kept_cycles=12
.csparam idd_min={idd_min}
.csparam tone_freq={tone_freq}
.csparam tone_emf={tone_emf}
.csparam tone_start={settle_cycles/tone_freq}
.csparam tone_stop={(settle_cycles + kept_cycles)/tone_freq}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lna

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

.control
save v(rfout) v(vdd_chip) v(xdut.xcas.mid) v(xdut.o2) v(xdut.fs) vsup#branch
op
let idd = -i(vsup)
if idd >= idd_min

  * small-signal gain, 2 v(rfout)/EMF
  ac lin 1 $&tone_freq $&tone_freq
  let gain_ac_db = db(2*v(rfout))
  let points = length(frequency)

  * 48 cycles (8 ns) of tone before the 12 that are kept. Every bias RC is
  * under 5 ns, so at most a fifth of a rectified bias shift is still to come.
  tran 2p $&tone_stop $&tone_start 2p
  let vds_m2_min = vecmin(v(xdut.xcas.mid))
  let vds_m3_min = vecmin(v(xdut.o2) - v(xdut.xcas.mid))
  let vds_sf_min = vecmin(v(vdd_chip) - v(xdut.fs))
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
  let vds_m2_min = tran1.vds_m2_min
  let vds_m3_min = tran1.vds_m3_min
  let vds_sf_min = tran1.vds_sf_min

  if ac1.points = 1 and abs(tran1.window - (tone_stop - tone_start)) < 1p and length(compression_db) = 1 and length(vds_m2_min) = 1 and length(vds_m3_min) = 1 and length(vds_sf_min) = 1
    echo "compression_db = $&compression_db"
    echo "gain_ac_db = $&gain_ac_db"
    echo "gain_tran_db = $&gain_tran_db"
    echo "vds_m2_min = $&vds_m2_min"
    echo "vds_m3_min = $&vds_m3_min"
    echo "vds_sf_min = $&vds_sf_min"
  else
    echo "note: an analysis did not run to its end, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
