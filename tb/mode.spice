Limba mode change: a -30 dBm 6 GHz tone through the whole circuit while lo steps to low gain
* sg, the shunt drivers' low rail from step_bias, is printed at the end of the window
* against its operating point in high gain: the shunts' gate charge that it takes at the
* edge must be back within 5 mV by then.
.param idd_min=10m
.param tone_freq=6e9
.param edge=6n
.param span=32n
.csparam idd_min={idd_min}
.csparam tone_freq={tone_freq}
.csparam edge={edge}
.csparam stop={edge + span}
.csparam sample={1/(100*tone_freq)}
.csparam lo_high={vdd}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step: lo from a bench source with a 100 ps edge through 1 kohm
vlo lo_drive 0 pwl(0 0 {edge} 0 {edge + 100p} {vdd})
rlo lo_drive lo 1k

* supply through the bond wire
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* -30 dBm available: 20 mV peak EMF from the operating point on
vin source 0 dc 0 sin(0 20m {tone_freq} 0)
rsource source port1 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
save v(rfout) vsup#branch v(lo) v(xdut.sg)
op
let idd_op = -i(vsup)
if idd_op >= idd_min
  let sg_op = v(xdut.sg)

  * A 5 ps ceiling keeps 33 steps a cycle, enough for amplitude ratios, at under half the cost of 2 ps.
  tran $&sample $&stop 0 5p
  let idd = -i(vsup)
  let high_from = edge - 2e-9
  let low_from = stop - 2e-9
  meas tran idd_high avg idd from=$&high_from to=$&edge
  meas tran idd_low avg idd from=$&low_from to=$&stop
  meas tran lo_final find v(lo) at=$&stop
  meas tran sg_end find v(xdut.sg) at=$&stop

  * amplitude of the tone over each pair of cycles, on a grid of 100 samples a cycle
  linearize v(rfout)
  let wave = v(rfout)
  let points = length(wave)
  let windows = floor(points/200)
  let amplitude = vector(windows)
  let centre = vector(windows)
  let k = 0
  while k < windows
    let first = k*200
    let last = first + 199
    let part = wave[first,last]
    let phase = 2*pi*tone_freq*time[first,last]
    let in_phase = 2*mean(part*cos(phase))
    let quadrature = 2*mean(part*sin(phase))
    let amplitude[k] = sqrt(in_phase^2 + quadrature^2)
    let centre[k] = (time[first] + time[last])/2
    let k = k + 1
  end

  * levels: high gain over the 2 ns before the edge, low gain over the last 2 ns
  let period = 1/tone_freq
  let before = 0
  let before_early = 0
  let after = 0
  let after_early = 0
  let count_before = 0
  let count_before_early = 0
  let count_after = 0
  let count_after_early = 0
  let k = 0
  while k < windows
    if centre[k] > edge - 2e-9 and centre[k] < edge
      let before = before + amplitude[k]
      let count_before = count_before + 1
    end
    if centre[k] > edge - 4e-9 and centre[k] < edge - 2e-9
      let before_early = before_early + amplitude[k]
      let count_before_early = count_before_early + 1
    end
    if centre[k] > stop - 2e-9
      let after = after + amplitude[k]
      let count_after = count_after + 1
    end
    if centre[k] > stop - 4e-9 and centre[k] < stop - 2e-9
      let after_early = after_early + amplitude[k]
      let count_after_early = count_after_early + 1
    end
    let k = k + 1
  end

  * settle: the last window after the edge more than 0.5 dB from the final level
  let settle_ns = 0
  if count_before > 0 and count_before_early > 0 and count_after > 0 and count_after_early > 0
    let before = before/count_before
    let before_early = before_early/count_before_early
    let after = after/count_after
    let after_early = after_early/count_after_early
    let k = 0
    while k < windows
      if centre[k] > edge and abs(20*log10(amplitude[k]/after)) > 0.5
        let settle_ns = (centre[k] + period - edge)*1e9
      end
      let k = k + 1
    end
    let step_db = 20*log10(before/after)
    let drift_before_db = 20*log10(before/before_early)
    let drift_after_db = 20*log10(after/after_early)
    let idd_change_ma = abs(tran1.idd_low - tran1.idd_high)*1e3
    let idd_high_ma = tran1.idd_high*1e3
    let idd_low_ma = tran1.idd_low*1e3
    let sg_v = tran1.sg_end
    let sg_shift_mv = abs(tran1.sg_end - op1.sg_op)*1e3

    * Each level must be flat over its last 4 ns, or the step and the settle time mean nothing.
    if abs(drift_before_db) < 0.1 and abs(drift_after_db) < 0.1 and tran1.lo_final > 0.9*lo_high
      echo "step_db = $&step_db"
      echo "settle_ns = $&settle_ns"
      echo "idd_change_ma = $&idd_change_ma"
      echo "idd_high_ma = $&idd_high_ma"
      echo "idd_low_ma = $&idd_low_ma"
      echo "drift_before_db = $&drift_before_db"
      echo "drift_after_db = $&drift_after_db"
      echo "sg_v = $&sg_v"
      echo "sg_shift_mv = $&sg_shift_mv"
    else
      echo "note: a level still moves ($&drift_before_db dB, $&drift_after_db dB) or lo did not rise, no figure is printed"
    end
  else
    echo "note: the run is too short for its windows, no figure is printed"
  end
else
  echo "note: supply current $&idd_op A under idd_min, bias is off and no figure is printed"
end
.endc

.end
