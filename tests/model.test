# Known-answer tests of the model fit (scripts/fit.tcl) and of model/lna.va

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
source [file join $root scripts fit.tcl]

set kt0_50 [expr {1.380649e-23*290*50}]
set cases [file join $root tests cases]

# Samples of 3 (p + 0.2)/(p^2 + 0.5 p + 1.2), p = j f/6 GHz, 0.5 to 15 GHz
proc known_response {p} {
    fit::cdiv [fit::cmul {3.0 0.0} [fit::cadd $p {0.2 0.0}]] [fit::polyval {1.2 0.5 1.0} $p]
}

proc known_samples {} {
    set frequencies {}
    set values {}
    for {set i 0} {$i < 146} {incr i} {
        set f [expr {0.5e9 + $i*0.1e9}]
        lappend frequencies $f
        lappend values [known_response [list 0.0 [expr {$f/6e9}]]]
    }
    return [list $frequencies $values]
}

# largest relative error of a response against the known one
proc relative_error {response_command frequencies} {
    set worst 0.0
    foreach f $frequencies {
        set expected [known_response [list 0.0 [expr {$f/6e9}]]]
        set got [{*}$response_command $f]
        set worst [expr {max($worst, [fit::cabs [fit::csub $got $expected]]/[fit::cabs $expected])}]
    }
    return $worst
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# rational fit

test rational-known {a 2-pole, 1-zero response is recovered} -body {
    lassign [known_samples] frequencies values
    set fit [fit::rational $frequencies $values poles 2 zeros 1]
    lassign [dict get $fit denominator] d0 d1 d2
    lassign [dict get $fit numerator] n0 n1
    list [near $d0 1.2 1e-6] [near $d1 0.5 1e-6] [near $d2 1.0 0] [near $n0 0.6 1e-6] [near $n1 3.0 1e-6] \
        [expr {[relative_error [list fit::response $fit] $frequencies] < 1e-6}]
} -result {1 1 1 1 1 1}

test rational-biquads {the biquads give the rational response, with unused sections at unity} -body {
    lassign [known_samples] frequencies values
    set model [fit::biquads [fit::rational $frequencies $values poles 2 zeros 1]]
    list [expr {[relative_error [list fit::biquad_response $model] $frequencies] < 1e-9}] \
        [lrange [dict get $model sections] 1 end]
} -result {1 {{1.0 1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.0 1.0}}}

test rational-higher-order {eight poles and zeros still fit a 2-pole response within 0.01 dB} -body {
    lassign [known_samples] frequencies values
    set model [fit::biquads [fit::rational $frequencies $values poles 8 zeros 8 iterations 10]]
    expr {[relative_error [list fit::biquad_response $model] $frequencies] < 1e-3}
} -result 1

test rational-stable {a right-half-plane pole is mirrored} -body {
    set frequencies {}
    set values {}
    for {set i 0} {$i < 40} {incr i} {
        set f [expr {0.5e9 + $i*0.3e9}]
        set p [list 0.0 [expr {$f/6e9}]]
        lappend frequencies $f
        lappend values [fit::cdiv {1.0 0.0} [fit::polyval {1.0 -0.3 1.0} $p]]
    }
    set fit [fit::rational $frequencies $values poles 2 zeros 0]
    lmap pole [dict get $fit poles] {expr {[lindex $pole 0] < 0}}
} -result {1 1}

test rational-short {too few samples fail} -body {
    fit::rational {1e9 2e9} {{1 0} {1 0}} poles 2 zeros 1
} -returnCodes error -match glob -result {too few points*}

test rational-garbled {a sample that is not complex fails} -body {
    lassign [known_samples] frequencies values
    fit::rational $frequencies [lreplace $values 3 3 {abc 1}] poles 2 zeros 1
} -returnCodes error -match glob -result {*not a complex number}

# noise

proc noise_samples {c0 c2 c4 {cm2 0}} {
    global kt0_50
    set frequencies {}
    set nf_db {}
    for {set i 0} {$i < 76} {incr i} {
        set f [expr {3.1e9 + $i*0.1e9}]
        set x [expr {$f/6e9}]
        lappend frequencies $f
        lappend nf_db [expr {10*log10(1 + ($cm2*$x**-2 + $c0 + $c2*$x**2 + $c4*$x**4)/$kt0_50)}]
    }
    return [list $frequencies $nf_db]
}

test noise-known {c0, c2 and c4 are recovered} -body {
    lassign [noise_samples 2e-19 5e-20 1e-20] frequencies nf_db
    set noise [fit::noise $frequencies $nf_db]
    list [near [dict get $noise vn_c0] 2e-19 2e-25] [near [dict get $noise vn_c2] 5e-20 5e-26] \
        [near [dict get $noise vn_c4] 1e-20 1e-26] \
        [near [fit::noise_figure $noise 6e9] [expr {10*log10(1 + 2.6e-19/$kt0_50)}] 1e-6]
} -result {1 1 1 1}

test noise-low-end {an NF that is highest at 3.1 GHz is recovered with the x^-2 term} -body {
    lassign [noise_samples 1.5e-19 0 2e-20 6e-20] frequencies nf_db
    set noise [fit::noise $frequencies $nf_db]
    list [near [dict get $noise vn_cm2] 6e-20 6e-26] [near [dict get $noise vn_c0] 1.5e-19 1.5e-25] \
        [dict get $noise vn_c2] [near [dict get $noise vn_c4] 2e-20 2e-26] \
        [near [fit::noise_figure $noise 3.1e9] [lindex $nf_db 0] 1e-6]
} -result {1 1 0.0 1 1}

test noise-flat {a flat NF of 3.01 dB is c0 = k T0 50 alone} -body {
    lassign [noise_samples $kt0_50 0 0] frequencies nf_db
    set noise [fit::noise $frequencies $nf_db]
    list [near [dict get $noise vn_c0] $kt0_50 [expr {1e-6*$kt0_50}]] [dict get $noise vn_c2] [dict get $noise vn_c4]
} -result {1 0.0 0.0}

test noise-non-negative {an NF that falls with frequency gets no negative term} -body {
    lassign [noise_samples 3e-19 -4e-20 0] frequencies nf_db
    set noise [fit::noise $frequencies $nf_db]
    expr {[dict get $noise vn_c0] > 0 && [dict get $noise vn_c2] >= 0 && [dict get $noise vn_c4] >= 0}
} -result 1

test noise-short {two points fail} -body {
    fit::noise {3e9 4e9} {3.0 3.1}
} -returnCodes error -match glob -result {too few points*}

test noise-below-zero {an NF of 0 dB or less fails} -body {
    fit::noise {3e9 4e9 5e9} {3.0 0.0 3.1}
} -returnCodes error -match glob -result {*not above 0 dB}

# cubic, out = a1 A - (3/4) a3 A^3 at each amplitude A

proc cubic_outputs {a1 a3 amplitudes} {
    lmap a $amplitudes {expr {$a1*$a - 0.75*$a3*$a**3}}
}

test cubic-known {a1 and a3 are recovered} -body {
    set amplitudes {0.0141 0.0282 0.0447}
    set cubic [fit::cubic $amplitudes [cubic_outputs 6.4 280.0 $amplitudes]]
    list [near [dict get $cubic a1] 6.4 1e-9] [near [dict get $cubic a3] 280.0 1e-6] \
        [near [dict get $cubic c3] 43.75 1e-7]
} -result {1 1 1}

test cubic-sign {an expanding cubic gives a negative a3 in either order of levels} -body {
    set amplitudes {0.0447 0.0141 0.0282}
    set cubic [fit::cubic $amplitudes [cubic_outputs 6.4 -280.0 $amplitudes]]
    near [dict get $cubic c3] -43.75 1e-7
} -result 1

test cubic-two-levels {two levels fail} -body {
    fit::cubic {0.01 0.02} {0.064 0.128}
} -returnCodes error -match glob -result {too few levels*}

test cubic-repeated {three levels with only two amplitudes fail} -body {
    fit::cubic {0.01 0.02 0.02} {0.064 0.128 0.128}
} -returnCodes error -match glob -result {*three or more different amplitudes}

test cubic-garbled {an output that is not a number fails} -body {
    fit::cubic {0.01 0.02 0.03} {0.064 x 0.19}
} -returnCodes error -match glob -result {*not a positive number}

# worst difference, model above and below the circuit

test worst-both-orders {the largest difference counts whatever its sign or place} -body {
    set circuit {{3e9 3.5} {6e9 3.1} {9e9 3.0}}
    set above {{3e9 3.6} {6e9 3.1} {9e9 3.3}}
    set below {{3e9 3.2} {6e9 3.1} {9e9 2.9}}
    list [near [fit::worst_difference $circuit $above] 0.3 1e-12] \
        [near [fit::worst_difference $above $circuit] 0.3 1e-12] \
        [near [fit::worst_difference $circuit $below] 0.3 1e-12]
} -result {1 1 1}

test worst-grid {tables on different grids fail} -body {
    fit::worst_difference {{3e9 3.5} {6e9 3.1}} {{3e9 3.5} {7e9 3.1}}
} -returnCodes error -match glob -result {frequencies * differ}

# tables

test table-missing {a missing table fails} -body {
    fit::read_table /nonexistent/noise.dat 2
} -returnCodes error -match glob -result {cannot read*}

test table-garbled {a word among the numbers fails} -body {
    fit::read_table [file join $cases fit_garbled.dat] 2
} -returnCodes error -match glob -result {*'three' is not a number}

test table-ragged {a row with a column too many fails} -body {
    fit::read_table [file join $cases fit_ragged.dat] 2
} -returnCodes error -match glob -result {*expected 2 columns*}

test table-short {a table shorter than asked fails} -body {
    fit::read_table [file join $cases fit_short.dat] 2 3
} -returnCodes error -match glob -result {*2 rows, at least 3 needed}

# whole corner: S21 through the jig's 50 ohm || 100 fF, a matched output,
# a flat NF and a known cubic
proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

test corner-known {the corner fit undoes the jig's load and recovers each part} -setup {
    set folder [bench::folder]
} -body {
    lassign [known_samples] frequencies values
    set rows {}
    foreach f $frequencies h $values {
        set load [fit::cdiv {50.0 0.0} [list 1.0 [expr {2*$fit::pi*$f*50*100e-15}]]]
        set s21 [fit::cdiv [fit::cmul $h [fit::cscale $load 2.0]] [fit::cadd $load {50.0 0.0}]]
        lappend rows "$f $s21 0.0 0.0"
    }
    write_table [file join $folder sparam.dat] $rows
    lassign [noise_samples $kt0_50 0 0] noise_frequencies nf_db
    write_table [file join $folder noise.dat] [lmap f $noise_frequencies nf $nf_db {list $f $nf}]
    set amplitudes {0.0141 0.0282 0.0447}
    write_table [file join $folder tones.dat] [lmap a $amplitudes y [cubic_outputs 6.4 280.0 $amplitudes] {
        list [expr {2*$a}] $y}]
    set result [fit::corner [file join $folder sparam.dat] [file join $folder noise.dat] \
        [file join $folder tones.dat] poles 4 zeros 4 iterations 10]
    set parameters [dict get $result parameters]
    set sections {}
    foreach k {1 2 3 4} {
        lappend sections [lmap name {a0 a1 b0 b1 b2} {dict get $parameters ${name}_$k}]
    }
    set model [dict create gain [dict get $parameters gain] sections $sections f_norm 6e9]
    list [near [dict get $parameters r_out] 50 1e-6] [near [dict get $parameters c3] 43.75 1e-6] \
        [near [dict get $parameters vn_c0] $kt0_50 [expr {1e-6*$kt0_50}]] \
        [expr {[relative_error [list fit::biquad_response $model] $frequencies] < 1e-4}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

test corner-garbled-noise {a garbled noise table stops the corner fit} -setup {
    set folder [bench::folder]
} -body {
    write_table [file join $folder sparam.dat] [lmap f {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9 1e10} {
        list $f 1.0 0.0 0.0 0.0}]
    write_table [file join $folder tones.dat] {{0.02 0.1} {0.04 0.2} {0.06 0.3}}
    fit::corner [file join $folder sparam.dat] [file join $cases fit_garbled.dat] \
        [file join $folder tones.dat]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'three' is not a number}

# The compiled model in ngspice: flat gain of 4 and NF of 3.01 dB, then the
# known 2-pole response as its first biquad, against fit::biquad_response
set openvaf_found [expr {[auto_execok openvaf] ne "" && [auto_execok ngspice] ne ""}]
testConstraint tools $openvaf_found

set port_jig {
vsrc1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
vsrc2 rfout 0 dc 0 ac 0 portnum 2 z0 50}

set noise_jig {
vin source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0}

proc model_run {parameters jig control} {
    global root
    set folder [bench::folder]
    set status 1
    try {
        exec openvaf [file join $root model lna.va] -o [file join $folder lna.osdi] 2>@1
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        puts $channel "osdi '[file join $folder lna.osdi]'"
        close $channel
        set channel [open [file join $folder check.cir] w]
        puts $channel "model check\n.model lna_check lna_model\nn1 rfin rfout lna_check $parameters"
        puts $channel $jig
        puts $channel ".control\n$control\n.endc\n.end"
        close $channel
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b check.cir 2>@1} log]
        cd $here
    } finally {
        file delete -force $folder
    }
    if {$status} {
        error "ngspice failed: $log"
    }
    return [bench::parse $log]
}

set identity {}
foreach k {1 2 3 4} {
    foreach name {a0 a1 b0 b1 b2} {
        append identity " ${name}_$k=1"
    }
}

test va-flat {gain 4 is S21 of 12.04 dB, vn^2 = k T0 50 is NF of 3.01 dB} -constraints tools -body {
    set parameters "gain=4 r_out=50 c3=0 vn_c0=$kt0_50 vn_c2=0 vn_c4=0 vn_cm2=0$identity"
    set sparam [model_run $parameters $port_jig {
sp lin 3 5e9 7e9
let s21_db = db(S_2_1[1])
let s11_db = db(S_1_1[1])
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"}]
    set noise [model_run $parameters $noise_jig {
noise v(rfout) vin lin 3 5e9 7e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"}]
    concat [bench::compare $sparam {s21_db 12.0412 0.001}] [bench::compare $noise {nf_db 3.0103 0.001}] \
        [expr {[dict get $sparam s11_db] < -40}]
} -result 1

test va-noise-shape {vn^2 = k T0 50 (f_norm/f)^2 is NF of 3.01 dB at 6 GHz and 6.99 dB at 3 GHz} -constraints tools -body {
    set parameters "gain=4 r_out=50 c3=0 vn_c0=0 vn_c2=0 vn_c4=0 vn_cm2=$kt0_50$identity"
    set noise [model_run $parameters $noise_jig {
noise v(rfout) vin lin 3 3e9 6e9
setplot noise1
let nf_low_db = 10*log10(1 + inoise_spectrum[0]^2/(4*1.380649e-23*290*50))
let nf_norm_db = 10*log10(1 + inoise_spectrum[2]^2/(4*1.380649e-23*290*50))
echo "nf_low_db = $&nf_low_db"
echo "nf_norm_db = $&nf_norm_db"}]
    bench::compare $noise {nf_low_db 6.9897 0.001 nf_norm_db 3.0103 0.001}
} -result {}

test va-biquad {the first biquad gives the fitted response in magnitude and phase} -constraints tools -body {
    lassign [known_samples] frequencies values
    set model [fit::biquads [fit::rational $frequencies $values poles 2 zeros 1]]
    lassign [lindex [dict get $model sections] 0] a0 a1 b0 b1 b2
    set parameters "gain=[dict get $model gain] r_out=50 c3=0 vn_c0=0"
    append parameters " a0_1=$a0 a1_1=$a1 b0_1=$b0 b1_1=$b1 b2_1=$b2"
    foreach k {2 3 4} {
        foreach name {a0 a1 b0 b1 b2} {
            append parameters " ${name}_$k=1"
        }
    }
    set figures [model_run $parameters $port_jig {
sp lin 3 8e9 10e9
let s21_db = db(S_2_1[1])
let s21_deg = 180/pi*cph(S_2_1[1])
echo "s21_db = $&s21_db"
echo "s21_deg = $&s21_deg"}]
    set expected [known_response {0.0 1.5}]
    bench::compare $figures [list s21_db [expr {20*log10([fit::cabs $expected])}] 0.001 \
        s21_deg [expr {180/$fit::pi*atan2([lindex $expected 1], [lindex $expected 0])}] 0.05]
} -result {}

cleanupTests
