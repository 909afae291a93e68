* Limba idle ringing: decay time of the slowest ring after a kick at o2

.include design/ind_q10.spice
.include design/lna.spice

vsupply vbat 0 {vdd}
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

rsource port1 0 50
cblock port1 rfin 1u
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
rload rfout 0 50
cload rfout 0 100f

* 20 ps, 200 uA charge kick into the cascode output, 1 ns after start
ikick 0 xdut.o2 dc 0 pulse(0 200u 1n 5p 5p 20p 1)

.control
* Trapezoidal integration keeps a ring's amplitude at any step, and the 3 ps ceiling gives
* 22 steps a cycle of a 15 GHz ring. Gear, which the other benches use, and a free-growing
* step both damp a ring numerically.
option method=trap
save v(rfout) i(vsupply)
tran 1p 13.2n 0 3p

let idd = 0
meas tran idd_avg avg i(vsupply) from=0 to=1n
let idd = -idd_avg

* Envelope, peak to peak in six 2 ns windows. The first window starts 0.2 ns after
* the kick, so that it holds no part of the kick itself. The kick's own peak to
* peak, from the kick to the end of the first window, is the reference.
let windows = 6
let window_ns = 2
let ring = vector(windows)
let index = 0
while index < windows
  let from = 1.2n + index*window_ns*1n
  let to = from + window_ns*1n
  let outside = 1 - (time ge from)*(time le to)
  let ring[index] = vecmax(v(rfout) - outside) - vecmin(v(rfout) + outside)
  let index = index + 1
end
let outside = 1 - (time ge 1n)*(time le 3.2n)
let kick = vecmax(v(rfout) - outside) - vecmin(v(rfout) + outside)

let live = 0
if idd < 10m
  echo note: the bias is off, so no figure is printed
else
  if kick > 0
    let live = 1
  else
    echo note: the kick left no ring at rfout, so no figure is printed
  end
end

if live

  * Decay time from each pair of neighbouring windows, and the longest of them.
  * A window under 1e-3 of the kick is at the simulator's floor, where rounding and
  * the bias nodes' slow return after the kick (under 3e-5 of it on the extracted
  * core) take over, so its own ratio means nothing. The first such window gives
  * only the bound of having fallen that far since the kick. A ring that holds or
  * grows reads 1 ms.
  let floor = kick*1e-3
  let decay_ns = 0
  let fallen = 0
  let index = 0
  while index < windows
    if ring[index] >= floor
      if index > 0
        let rate = ln(ring[index - 1]/ring[index])/window_ns
        if rate < 1e-6
          let rate = 1e-6
        end
        if 1/rate > decay_ns
          let decay_ns = 1/rate
        end
      end
    else
      if fallen = 0
        let bound_ns = (0.2 + index*window_ns)/ln(kick/floor)
        if bound_ns > decay_ns
          let decay_ns = bound_ns
        end
        let fallen = 1
      end
    end
    let index = index + 1
  end

  let kick_mv = kick*1e3
  let tail_ratio = ring[windows - 1]/kick
  print kick_mv tail_ratio decay_ns
  echo "envelope of each window in V: $&ring"
end
.endc

.end
