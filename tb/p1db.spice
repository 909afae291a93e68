Limba input 1 dB compression point at 6 GHz
.param idd_min=10m
.param tone_freq=6e9
.param tone_emf=10m
.param first_dbm=-30
.param last_dbm=0
.param settle_cycles=48
.param kept_cycles=12
.param lo_high=0
.csparam idd_min={idd_min}
.csparam tone_freq={tone_freq}
.csparam first_dbm={first_dbm}
.csparam last_dbm={last_dbm}
.csparam lo_high={lo_high}
.csparam tone_start={settle_cycles/tone_freq}
.csparam tone_stop={(settle_cycles + kept_cycles)/tone_freq}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step: lo from a bench source through 1 kohm, low gain with lo_high=1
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

.control
save v(rfout) vsup#branch
op
let idd = -i(vsup)
if idd < idd_min
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
  quit
end

* small-signal gain, 2 v(rfout)/EMF
ac lin 1 $&tone_freq $&tone_freq
let gain_ac_db = db(2*v(rfout))
let ac_points = length(frequency)

* one transient for each input level, 1 dB apart, until the gain has fallen
* by 1 dB. The loop's state lives in the const plot, which every plot sees,
* and each transient's figures come back through string variables.
setplot const
let gain_ac_db = ac1.gain_ac_db
let level = first_dbm
let below = 0
let above = 0
let found = 0
let broken = 0
while level <= last_dbm and found = 0 and broken = 0
  let emf = 2*sqrt(2*50*1m*10^(level/10))
  alterparam tone_emf = $&emf
  reset
  tran 2p $&tone_stop $&tone_start 2p
  set sweep = $curplot
  let window = time[length(time) - 1] - tone_start
  set window_value = "$&window"
  linearize v(rfout)
  set grid = $curplot
  let points = length(time)
  let wave = v(rfout)[0, points - 2]
  let phase = 2*pi*tone_freq*time[0, points - 2]
  let in_phase = 2*mean(wave*cos(phase))
  let quadrature = 2*mean(wave*sin(phase))
  let gain_db = db(2*sqrt(in_phase^2 + quadrature^2)/emf)
  set gain_value = "$&gain_db"
  setplot const
  let gain_db = $gain_value
  let drop = gain_ac_db - gain_db
  if abs($window_value - (tone_stop - tone_start)) > 1p
    let broken = 1
  else
    echo "level $&level dBm: gain $&gain_db dB, compression $&drop dB"
    if drop >= 1
      let above = drop
      let found = 1
    else
      let below = drop
      let level = level + 1
    end
  end
  destroy $sweep $grid
end

* straight line in dB between the last level under 1 dB and the first at or over it
if broken = 0 and found = 1 and level > first_dbm and ac1.ac_points = 1
  let p1db_dbm = level - 1 + (1 - below)/(above - below)
  echo "p1db_dbm = $&p1db_dbm"
  echo "gain_ac_db = $&gain_ac_db"
else
  echo "note: no level from $&first_dbm to $&last_dbm dBm brackets 1 dB of compression, or a transient stopped early, so no figure is printed"
end
.endc

.end
