Limba supply rejection, vdd pad to rfout from 3.1 to 10.6 GHz
.param idd_min=10m
.csparam idd_min={idd_min}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k

* supply through the bond wire, with the ripple at the pad
vsup vdd_pad 0 dc {vdd} ac 1
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* terminations, as the sparam bench's ports
rsrc port1 0 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
op
let idd = -i(vsup)
if idd >= idd_min
  ac lin 76 3.1e9 10.6e9
  let pad_db = db(v(rfout)/v(vdd_pad))
  let chip_db = db(v(rfout)/v(vdd_chip))
  let psr_max_db = vecmax(pad_db)
  let worst = 0
  let index = 0
  while index < length(pad_db)
    if pad_db[index] = psr_max_db
      let worst = index
    end
    let index = index + 1
  end
  let psr_max_ghz = frequency[worst]/1e9
  let psr_3g1_db = pad_db[0]
  let psr_6g_db = pad_db[29]
  let psr_10g6_db = pad_db[75]
  let chip_max_db = vecmax(chip_db)

  * A failed sweep leaves the operating point current, without a frequency.
  if length(frequency) = 76 and abs(frequency[29] - 6e9) < 1
    echo "psr_max_db = $&psr_max_db"
    echo "psr_max_ghz = $&psr_max_ghz"
    echo "psr_3g1_db = $&psr_3g1_db"
    echo "psr_6g_db = $&psr_6g_db"
    echo "psr_10g6_db = $&psr_10g6_db"
    echo "chip_max_db = $&chip_max_db"
  else
    echo "note: the sweep did not run, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
