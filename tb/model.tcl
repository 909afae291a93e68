# Limba model bench: the Verilog-A model fitted to the circuit at one corner

set root [pwd]
source [file join $root scripts fit.tcl]

set osdi_model [file join $root build model lna.osdi]
set tone_levels {-27 -21 -17}
set check_level -21
set tone_freq 6e9
set settle_cycles 48
set kept_cycles 12
set two_tone_dbm -30
set two_tone_low 5.95e9
set two_tone_high 6.05e9
set idd_min 10e-3

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file exists $osdi_model]} {
    fail "$osdi_model is missing (make model)"
}
set folder [file join $env(SIGNOFF_DIR) model]
file mkdir $folder

# the kit's compiled models, loaded as its own .spiceinit does
set kit_osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi '[file join $kit_osdi $model.osdi]'"
}
puts $channel "osdi '$osdi_model'"
close $channel

proc emf {dbm} {
    expr {2*sqrt(2*50*1e-3*pow(10, $dbm/10.0))}
}

# deck text around a device section and a control section
proc write_deck {name title device control} {
    global folder env
    set text "$title\n.include $env(SIGNOFF_HEADER)\n$device\n.control\n$control\n.endc\n.end\n"
    set channel [open [file join $folder $name.cir] w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in batch. Decks run side by side, one process each, and their figures come back
# as {name figures ...}. The three circuit tones at slow_cold take minutes each,
# so run one after another they would hold the bench over five minutes.
proc run_decks {names} {
    global folder
    set here [pwd]
    cd $folder
    set channels {}
    foreach name $names {
        lappend channels $name [open |[list ngspice -b $name.cir > $name.log 2>@1] w]
    }
    cd $here
    set statuses {}
    foreach {name channel} $channels {
        lappend statuses $name [catch {close $channel}]
    }
    set results {}
    foreach {name status} $statuses {
        lappend results $name [deck_figures $name $status]
    }
    return $results
}

proc run_deck {name} {
    return [dict get [run_decks [list $name]] $name]
}

proc deck_figures {name status} {
    global folder
    set channel [open [file join $folder $name.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on $name (see $folder/$name.log)"
    }
    if {[regexp -nocase -line {^\s*error\M.*$} $log line]} {
        fail "ngspice reported an error on $name: [string trim $line]"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc need {figures names deck} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$deck printed no $name"
        }
    }
}

# jigs
set circuit "
.include [file join $root design ind_q10.spice]
.include $env(SIGNOFF_NETLIST)
.include [file join $root design lna.spice]
xdut rfin rfout vdd_chip 0 lo lna
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1"

set model_device "
.include [file join $folder parameters.spice]
.model lna_fit lna_model"

set port_jig "
vsrc1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
vsrc2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 100f"

proc source_jig {wave} {
    return "
vin source 0 dc 0 ac 1 $wave
rsource source port1 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f"
}

# A supply below idd_min ends the circuit's deck with no figure
set bias_guard "op
let idd = -i(vsup)
if idd < $idd_min
  echo \"note: supply current below $idd_min A, bias is off\"
  quit
end"

# S21 and S22, 0.5 to 15 GHz in 100 MHz steps
proc sparam_control {guard} {
    return "$guard
sp lin 146 0.5e9 15e9
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
set wr_singlescale
wrdata sparam.dat s21r s21i s22r s22i
let s21_6g_db = db(S_2_1\[55\])
if length(frequency) = 146 and abs(frequency\[55\] - 6e9) < 1
  echo \"s21_6g_db = \$&s21_6g_db\"
end"
}

# NF against the EMF of a noiseless 50 ohm source, T0 = 290 K
proc noise_control {guard} {
    return "$guard
noise v(rfout) vin lin 76 3.1e9 10.6e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
wrdata noise.dat nf_db
if length(frequency) = 76
  echo \"noise_points = 76\"
end"
}

# transient of the kept cycles, resampled on a uniform grid through a cubic
proc kept_wave {start stop step} {
    return "tran $step $stop $start $step
linearize v(rfout)
set polydegree=3
let points = length(time)
let wave = interpolate(tran1.v(rfout))
let wave = wave\[0, points - 2\]
let window = tran1.time\[length(tran1.time) - 1\] - $start"
}

# amplitude of one frequency in the kept wave
proc amplitude {name frequency} {
    return "let phase = 2*pi*$frequency*time\[0, points - 2\]
let $name = sqrt((2*mean(wave*cos(phase)))^2 + (2*mean(wave*sin(phase)))^2)"
}

# one tone: small-signal gain, then the fundamental of the kept cycles, as in
# tb/compression.spice but at a 4 ps step ceiling. Gear's damping at 4 ps takes the
# same fraction off every level, so c3 and the IIP3 stay within 0.01 dB of a 2 ps
# run while the three circuit tones take a third less time. The circuit's compression
# at -21 dBm then reads within 0.005 dB of the compression bench's.
proc tone_control {guard saved emf} {
    global tone_freq settle_cycles kept_cycles
    set start [expr {$settle_cycles/$tone_freq}]
    set stop [expr {($settle_cycles + $kept_cycles)/$tone_freq}]
    return "save $saved
$guard
ac lin 1 $tone_freq $tone_freq
let gain_ac_db = db(2*v(rfout)/1)
[kept_wave $start $stop 4p]
[amplitude fundamental $tone_freq]
let gain_tran_db = db(2*fundamental/$emf)
let compression_db = ac1.gain_ac_db - gain_tran_db
if abs(window - [expr {$stop - $start}]) < 1p
  echo \"fundamental = \$&fundamental\"
  echo \"compression_db = \$&compression_db\"
end"
}

# two tones: input-referred IM3 against the fundamentals, each divided by the
# model's own gain at its frequency
proc two_tone_control {emf} {
    global two_tone_low two_tone_high
    set spacing [expr {$two_tone_high - $two_tone_low}]
    set period [expr {2/$spacing}]
    set start [expr {2*$period}]
    set stop [expr {3*$period}]
    set low_im3 [expr {2*$two_tone_low - $two_tone_high}]
    set high_im3 [expr {2*$two_tone_high - $two_tone_low}]
    set text "save v(rfout)
op
ac lin 4 $low_im3 $high_im3
let gain = mag(2*v(rfout))
[kept_wave $start $stop 1p]"
    set index 0
    foreach name {im3_low tone_low tone_high im3_high} \
            frequency [list $low_im3 $two_tone_low $two_tone_high $high_im3] {
        append text "
[amplitude $name $frequency]
let $name = $name/ac1.gain\[$index\]"
        incr index
    }
    append text "
let emf = $emf
let iip3_low = 10*log10((emf/2)^2/(2*50)/1m) + 10*log10(tone_low/im3_low)
let iip3_high = 10*log10((emf/2)^2/(2*50)/1m) + 10*log10(tone_high/im3_high)
if abs(window - [expr {$stop - $start}]) < 1p
  echo \"iip3_low = \$&iip3_low\"
  echo \"iip3_high = \$&iip3_high\"
end"
    return $text
}

# circuit: S-parameters, noise and the three tones side by side
write_deck circuit_sparam "Limba circuit S-parameters for the model fit" \
    "$circuit$port_jig" [sparam_control $bias_guard]
write_deck circuit_noise "Limba circuit noise for the model fit" \
    "$circuit[source_jig {}]" [noise_control $bias_guard]
set circuit_decks {circuit_sparam circuit_noise}
foreach level $tone_levels {
    set amplitude [emf $level]
    set name circuit_tone_[string map {- m} $level]
    write_deck $name "Limba circuit tone at $level dBm for the model fit" \
        "$circuit[source_jig "sin(0 $amplitude $tone_freq)"]" \
        [tone_control $bias_guard "v(rfout) vsup#branch" $amplitude]
    lappend circuit_decks $name
}
set circuit_runs [run_decks $circuit_decks]

set circuit_sparam [dict get $circuit_runs circuit_sparam]
need $circuit_sparam s21_6g_db circuit_sparam
file rename -force [file join $folder sparam.dat] [file join $folder circuit_sparam.dat]
need [dict get $circuit_runs circuit_noise] noise_points circuit_noise
file rename -force [file join $folder noise.dat] [file join $folder circuit_noise.dat]

set tones {}
foreach level $tone_levels {
    set name circuit_tone_[string map {- m} $level]
    set figures [dict get $circuit_runs $name]
    need $figures {fundamental compression_db} $name
    lappend tones [format "%.10g %.10g" [emf $level] [dict get $figures fundamental]]
    if {$level == $check_level} {
        set circuit_compression [dict get $figures compression_db]
    }
}
set channel [open [file join $folder circuit_tones.dat] w]
puts $channel [join $tones \n]
close $channel

# fit
if {[catch {fit::corner [file join $folder circuit_sparam.dat] \
        [file join $folder circuit_noise.dat] [file join $folder circuit_tones.dat]} result]} {
    fail "fit failed: $result"
}
set parameters [dict get $result parameters]
fit::write_parameters [file join $folder parameters.spice] $parameters \
    "model parameters at $env(SIGNOFF_CORNER), fitted by tb/model.tcl"
append model_device "\n[fit::instance n1 {rfin rfout} lna_fit $parameters]"

# model in the same jigs
write_deck model_sparam "Limba model S-parameters" "$model_device$port_jig" [sparam_control op]
set model_sparam [run_deck model_sparam]
need $model_sparam s21_6g_db model_sparam
file rename -force [file join $folder sparam.dat] [file join $folder model_sparam.dat]

write_deck model_noise "Limba model noise" "$model_device[source_jig {}]" [noise_control op]
need [run_deck model_noise] noise_points model_noise
file rename -force [file join $folder noise.dat] [file join $folder model_noise.dat]

set amplitude [emf $check_level]
write_deck model_tone "Limba model tone at $check_level dBm" \
    "$model_device[source_jig "sin(0 $amplitude $tone_freq)"]" \
    [tone_control op v(rfout) $amplitude]
set model_tone [run_deck model_tone]
need $model_tone {fundamental compression_db} model_tone

set amplitude [emf $two_tone_dbm]
set two_tone_jig "
vin source 0 dc 0 ac 1 sin(0 $amplitude $two_tone_low)
vin2 source2 source dc 0 sin(0 $amplitude $two_tone_high)
rsource source2 port1 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f"
write_deck model_two_tone "Limba model two tones at $two_tone_dbm dBm each" \
    "$model_device$two_tone_jig" [two_tone_control $amplitude]
set model_two_tone [run_deck model_two_tone]
need $model_two_tone {iip3_low iip3_high} model_two_tone

# figures
set circuit_s21 [dict get $circuit_sparam s21_6g_db]
set model_s21 [dict get $model_sparam s21_6g_db]

# S21 in dB over the band, and NF
proc band_db {path} {
    set rows {}
    foreach row [fit::read_table $path 5 146] {
        set f [lindex $row 0]
        if {$f > 3.1e9 - 1 && $f < 10.6e9 + 1} {
            lappend rows [list $f [expr {20*log10([fit::cabs [lrange $row 1 2]])}]]
        }
    }
    return $rows
}
set band_error [fit::worst_difference [band_db [file join $folder circuit_sparam.dat]] \
    [band_db [file join $folder model_sparam.dat]]]
set nf_error [fit::worst_difference [fit::read_table [file join $folder circuit_noise.dat] 2 76] \
    [fit::read_table [file join $folder model_noise.dat] 2 76]]

set iip3 [expr {min([dict get $model_two_tone iip3_low], [dict get $model_two_tone iip3_high])}]
set a_iip3 [expr {sqrt(4.0/(3*[dict get $parameters c3]))}]

puts [format "s21_error_db = %.4f" [expr {abs($model_s21 - $circuit_s21)}]]
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "s21_circuit_db = %.4f" $circuit_s21]
puts [format "s21_model_db = %.4f" $model_s21]
puts [format "s21_band_error_db = %.4f" $band_error]
puts [format "s21_fit_error_db = %.4f" [dict get $result fit_error_db]]
puts [format "nf_error_db = %.4f" $nf_error]
puts [format "compression_circuit_db = %.4f" $circuit_compression]
puts [format "compression_model_db = %.4f" [dict get $model_tone compression_db]]
puts [format "compression_error_db = %.4f" [expr {[dict get $model_tone compression_db] - $circuit_compression}]]
puts [format "a3_over_a1 = %.5g" [dict get $parameters c3]]
puts [format "iip3_cubic_dbm = %.3f" [expr {10*log10($a_iip3**2/(2*50)/1e-3)}]]
puts [format "r_out = %.3f" [dict get $parameters r_out]]
