# Fit of the Limba model (model/lna.va) to the circuit's S21, NF and tones

package require math::linearalgebra

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable pi 3.14159265358979
    variable sections 4
    variable defaults {f_norm 6e9 poles 8 zeros 8 r_source 50 c_load 100e-15 iterations 30}
}

# complex arithmetic on {re im}

proc fit::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

proc fit::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc fit::cscale {a factor} {
    list [expr {[lindex $a 0]*$factor}] [expr {[lindex $a 1]*$factor}]
}

# coefficients are lowest power first
proc fit::polyval {coefficients z} {
    set value {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        set value [cadd [cmul $value $z] [list [lindex $coefficients $k] 0.0]]
    }
    return $value
}

proc fit::polyval_complex {coefficients z} {
    set value {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        set value [cadd [cmul $value $z] [lindex $coefficients $k]]
    }
    return $value
}

# Roots of a real polynomial by Aberth iterations
proc fit::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients end]
    set monic {}
    foreach c $coefficients {
        lappend monic [list [expr {double($c)/$lead}] 0.0]
    }
    set derivative {}
    for {set k 1} {$k <= $degree} {incr k} {
        lappend derivative [cscale [lindex $monic $k] $k]
    }

    # start on a circle of the Cauchy bound
    set bound 0.0
    foreach c [lrange $monic 0 end-1] {
        set bound [expr {max($bound, [cabs $c])}]
    }
    set radius [expr {min(1.0 + $bound, 1e6)}]
    set estimates {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2*$fit::pi*$k/$degree + 0.4}]
        lappend estimates [list [expr {$radius*cos($angle)}] [expr {$radius*sin($angle)}]]
    }

    for {set pass 0} {$pass < 500} {incr pass} {
        set largest 0.0
        set updated {}
        for {set i 0} {$i < $degree} {incr i} {
            set z [lindex $estimates $i]
            set value [polyval_complex $monic $z]
            if {[cabs $value] == 0} {
                lappend updated $z
                continue
            }
            set ratio [cdiv $value [polyval_complex $derivative $z]]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $i} {
                    set sum [cadd $sum [cdiv {1.0 0.0} [csub $z [lindex $estimates $j]]]]
                }
            }
            set step [cdiv $ratio [csub {1.0 0.0} [cmul $ratio $sum]]]
            set z [csub $z $step]
            set largest [expr {max($largest, [cabs $step]/max([cabs $z], 1e-300))}]
            lappend updated $z
        }
        set estimates $updated
        if {$largest < 1e-14} {
            break
        }
    }
    return $estimates
}

# Real quadratic and linear factors {c0 c1 c2} of a set of roots
proc fit::factors {roots} {
    set complex {}
    set real {}
    foreach z $roots {
        lassign $z re im
        if {abs($im) <= 1e-7*max(abs($re), abs($im), 1e-30)} {
            lappend real $re
        } elseif {$im > 0} {
            lappend complex $z
        }
    }
    if {2*[llength $complex] + [llength $real] != [llength $roots]} {
        error "roots are not in conjugate pairs"
    }
    set result {}
    foreach z $complex {
        lassign $z re im
        lappend result [list [expr {$re*$re + $im*$im}] [expr {-2*$re}] 1.0]
    }
    set real [lsort -real $real]
    while {[llength $real] >= 2} {
        set r1 [lindex $real 0]
        set r2 [lindex $real 1]
        set real [lrange $real 2 end]
        lappend result [list [expr {$r1*$r2}] [expr {-($r1 + $r2)}] 1.0]
    }
    if {[llength $real] == 1} {
        lappend result [list [expr {-[lindex $real 0]}] 1.0 0.0]
    }
    return $result
}

proc fit::polymul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            set k [expr {$i + $j}]
            lset result $k [expr {[lindex $result $k] + [lindex $a $i]*[lindex $b $j]}]
        }
    }
    return $result
}

# Least squares with unit-norm columns, so that powers of p up to 8 stay
# within what the SVD resolves
proc fit::solve {rows values} {
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] < $columns} {
        error "too few equations ([llength $rows]) for $columns unknowns"
    }
    set norms {}
    for {set c 0} {$c < $columns} {incr c} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $c]**2}]
        }
        lappend norms [expr {$sum > 0 ? sqrt($sum) : 1.0}]
    }
    set scaled {}
    foreach row $rows {
        set new {}
        foreach x $row norm $norms {
            lappend new [expr {$x/$norm}]
        }
        lappend scaled $new
    }
    # tcllib takes a one-column matrix for a vector, so that case is solved here
    if {$columns == 1} {
        set product 0.0
        foreach row $scaled y $values {
            set product [expr {$product + [lindex $row 0]*$y}]
        }
        set solution [list $product]
    } else {
        set solution [math::linearalgebra::leastSquaresSVD $scaled $values]
    }
    set result {}
    foreach x $solution norm $norms {
        lappend result [expr {$x/$norm}]
    }
    return $result
}

proc fit::check_samples {frequencies values least} {
    if {[llength $frequencies] != [llength $values]} {
        error "[llength $frequencies] frequencies against [llength $values] values"
    }
    if {[llength $frequencies] < $least} {
        error "too few points: [llength $frequencies], at least $least needed"
    }
    foreach f $frequencies {
        if {![string is double -strict $f] || $f <= 0} {
            error "frequency '$f' is not a positive number"
        }
    }
}

# Rational fit of complex samples {re im}. Returns a dict with numerator and
# denominator (lowest power first, in p = j f/f_norm) and the poles.
proc fit::rational {frequencies values args} {
    variable defaults
    set options [dict merge $defaults $args]
    set f_norm [dict get $options f_norm]
    set poles [dict get $options poles]
    set zeros [dict get $options zeros]
    if {$zeros > $poles} {
        error "more zeros than poles"
    }
    check_samples $frequencies $values [expr {($poles + $zeros + 2)/2 + 1}]

    set points {}
    foreach f $frequencies h $values {
        if {[llength $h] != 2 || ![string is double -strict [lindex $h 0]]
                || ![string is double -strict [lindex $h 1]]} {
            error "sample '$h' is not a complex number"
        }
        if {[cabs $h] == 0} {
            error "zero sample at $f Hz"
        }
        lappend points [list 0.0 [expr {$f/$f_norm}]] $h
    }

    # Sanathanan-Koerner: N - H D' = H p^n, each row weighted by 1/|D_prev H|
    set denominator [concat [lrepeat $poles 0.0] 1.0]
    for {set pass 0} {$pass < [dict get $options iterations]} {incr pass} {
        set rows {}
        set targets {}
        foreach {p h} $points {
            set weight [expr {1.0/([cabs [polyval $denominator $p]]*[cabs $h])}]
            set re_row {}
            set im_row {}
            set power {1.0 0.0}
            for {set k 0} {$k <= $zeros} {incr k} {
                lappend re_row [expr {[lindex $power 0]*$weight}]
                lappend im_row [expr {[lindex $power 1]*$weight}]
                set power [cmul $power $p]
            }
            set power {1.0 0.0}
            for {set k 0} {$k < $poles} {incr k} {
                set term [cmul $h $power]
                lappend re_row [expr {-[lindex $term 0]*$weight}]
                lappend im_row [expr {-[lindex $term 1]*$weight}]
                set power [cmul $power $p]
            }
            set target [cmul $h $power]
            lappend rows $re_row $im_row
            lappend targets [expr {[lindex $target 0]*$weight}] [expr {[lindex $target 1]*$weight}]
        }
        set solution [solve $rows $targets]
        set previous $denominator
        set denominator [concat [lrange $solution [expr {$zeros + 1}] end] 1.0]
        set change 0.0
        foreach a $previous b $denominator {
            set change [expr {max($change, abs($a - $b)/max(abs($b), 1e-12))}]
        }
        if {$pass > 2 && $change < 1e-10} {
            break
        }
    }

    # stable poles only: mirror the right half plane
    set stable {}
    foreach z [roots $denominator] {
        lassign $z re im
        lappend stable [list [expr {-abs($re)}] $im]
    }
    set denominator {1.0}
    foreach factor [factors $stable] {
        set denominator [polymul $denominator $factor]
    }

    # numerator again with the poles held
    set rows {}
    set targets {}
    foreach {p h} $points {
        set weight [expr {1.0/[cabs $h]}]
        set inverse [cdiv {1.0 0.0} [polyval $denominator $p]]
        set re_row {}
        set im_row {}
        set power $inverse
        for {set k 0} {$k <= $zeros} {incr k} {
            lappend re_row [expr {[lindex $power 0]*$weight}]
            lappend im_row [expr {[lindex $power 1]*$weight}]
            set power [cmul $power $p]
        }
        lappend rows $re_row $im_row
        lappend targets [expr {[lindex $h 0]*$weight}] [expr {[lindex $h 1]*$weight}]
    }
    set numerator [solve $rows $targets]
    return [dict create f_norm $f_norm numerator $numerator denominator $denominator poles $stable]
}

proc fit::response {fit frequency} {
    set p [list 0.0 [expr {$frequency/[dict get $fit f_norm]}]]
    cdiv [polyval [dict get $fit numerator] $p] [polyval [dict get $fit denominator] $p]
}

# Split a rational fit into biquads, each of unit gain at f_norm
proc fit::biquads {fit} {
    variable sections
    set pole_factors [factors [dict get $fit poles]]
    set numerator [dict get $fit numerator]
    set zero_factors [factors [roots $numerator]]
    if {[llength $pole_factors] > $sections || [llength $zero_factors] > $sections} {
        error "the model holds $sections biquads"
    }
    foreach factor $pole_factors {
        if {[lindex $factor 2] != 1.0} {
            error "the model's biquads need an even number of poles"
        }
    }
    while {[lindex $numerator end] == 0 && [llength $numerator] > 1} {
        set numerator [lrange $numerator 0 end-1]
    }
    set gain [lindex $numerator end]

    # pair the slowest zeros with the slowest poles
    set by_size {}
    foreach factor $zero_factors {
        lassign $factor c0 c1 c2
        lappend by_size [list [expr {$c2 == 0 ? abs($c0/$c1) : sqrt(abs($c0))}] $factor]
    }
    set zero_factors {}
    foreach item [lsort -real -index 0 $by_size] {
        lappend zero_factors [lindex $item 1]
    }
    set by_size {}
    foreach factor $pole_factors {
        lappend by_size [list [expr {sqrt(abs([lindex $factor 0]))}] $factor]
    }
    set pole_factors {}
    foreach item [lsort -real -index 0 $by_size] {
        lappend pole_factors [lindex $item 1]
    }

    set result {}
    set unity {0.0 1.0}
    for {set k 0} {$k < $sections} {incr k} {
        if {$k < [llength $pole_factors]} {
            set below [lindex $pole_factors $k]
            set above [expr {$k < [llength $zero_factors] ? [lindex $zero_factors $k] : {1.0 0.0 0.0}}]
        } else {
            set below {1.0 1.0 1.0}
            set above {1.0 1.0 1.0}
        }
        if {$k >= [llength $pole_factors] && $k < [llength $zero_factors]} {
            error "more zero factors than pole factors"
        }
        set scale [expr {[cabs [polyval $below $unity]]/[cabs [polyval $above $unity]]}]
        set gain [expr {$gain/$scale}]
        lassign $below a0 a1
        lassign $above b0 b1 b2
        lappend result [list $a0 $a1 [expr {$b0*$scale}] [expr {$b1*$scale}] [expr {$b2*$scale}]]
    }
    return [dict create gain $gain sections $result f_norm [dict get $fit f_norm]]
}

# Response of the biquads, as model/lna.va computes it
proc fit::biquad_response {model frequency} {
    set p [list 0.0 [expr {$frequency/[dict get $model f_norm]}]]
    set value [list [dict get $model gain] 0.0]
    foreach section [dict get $model sections] {
        lassign $section a0 a1 b0 b1 b2
        set value [cmul $value [cdiv [polyval [list $b0 $b1 $b2] $p] [polyval [list $a0 $a1 1.0] $p]]]
    }
    return $value
}

# Input noise: vn^2 = cm2 x^-2 + c0 + c2 x^2 + c4 x^4 in V^2/Hz, x = f/f_norm,
# from NF in dB with a noiseless source of r_source. Every subset of the four
# terms is solved, and the best fit with no negative term is kept. Smaller
# subsets go first and keep their place unless a larger one fits clearly
# better, so a round-off gain never adds a term of 1e-35.
proc fit::noise {frequencies nf_db args} {
    variable defaults
    variable boltzmann
    variable t0
    set options [dict merge $defaults $args]
    set f_norm [dict get $options f_norm]
    set r_source [dict get $options r_source]
    check_samples $frequencies $nf_db 3

    set rows {}
    set targets {}
    foreach f $frequencies nf $nf_db {
        if {![string is double -strict $nf]} {
            error "noise figure '$nf' is not a number"
        }
        set excess [expr {pow(10.0, $nf/10.0) - 1.0}]
        if {$excess <= 0} {
            error "noise figure $nf dB at $f Hz is not above 0 dB"
        }
        set density [expr {$excess*$boltzmann*$t0*$r_source}]
        set x [expr {$f/$f_norm}]
        lappend rows [list [expr {1.0/$density}] [expr {$x**2/$density}] [expr {$x**4/$density}] \
            [expr {$x**-2/$density}]]
        lappend targets 1.0
    }

    set best {}
    set best_residual Inf
    set subsets {}
    for {set mask 1} {$mask < 16} {incr mask} {
        set subset {}
        foreach index {0 1 2 3} {
            if {$mask & (1 << $index)} {
                lappend subset $index
            }
        }
        lappend subsets $subset
    }
    foreach subset [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $subsets] {
        if {[llength $subset] > [llength $frequencies]} {
            continue
        }
        set reduced {}
        foreach row $rows {
            set new {}
            foreach index $subset {
                lappend new [lindex $row $index]
            }
            lappend reduced $new
        }
        set solution [solve $reduced $targets]
        set coefficients {0.0 0.0 0.0 0.0}
        foreach index $subset value $solution {
            lset coefficients $index $value
        }
        if {[tcl::mathfunc::min {*}$coefficients] < 0} {
            continue
        }
        set residual 0.0
        foreach row $rows target $targets {
            set sum 0.0
            foreach a $row c $coefficients {
                set sum [expr {$sum + $a*$c}]
            }
            set residual [expr {$residual + ($sum - $target)**2}]
        }
        if {$residual < $best_residual - 1e-12} {
            set best_residual $residual
            set best $coefficients
        }
    }
    lassign $best c0 c2 c4 cm2
    return [dict create vn_c0 $c0 vn_c2 $c2 vn_c4 $c4 vn_cm2 $cm2]
}

proc fit::noise_figure {noise frequency args} {
    variable defaults
    variable boltzmann
    variable t0
    set options [dict merge $defaults $args]
    set x [expr {$frequency/[dict get $options f_norm]}]
    set density [expr {[dict get $noise vn_c0] + [dict get $noise vn_c2]*$x**2 + [dict get $noise vn_c4]*$x**4}]
    if {[dict exists $noise vn_cm2]} {
        set density [expr {$density + [dict get $noise vn_cm2]*$x**-2}]
    }
    expr {10*log10(1 + $density/($boltzmann*$t0*[dict get $options r_source]))}
}

# Cubic from the fundamental: out/in = a1 - (3/4) a3 A^2 for in = A cos(wt)
proc fit::cubic {amplitudes outputs} {
    if {[llength $amplitudes] != [llength $outputs]} {
        error "[llength $amplitudes] amplitudes against [llength $outputs] outputs"
    }
    if {[llength $amplitudes] < 3} {
        error "too few levels: [llength $amplitudes], at least 3 needed"
    }
    set rows {}
    set targets {}
    foreach a $amplitudes y $outputs {
        if {![string is double -strict $a] || ![string is double -strict $y] || $a <= 0 || $y <= 0} {
            error "level '$a' or output '$y' is not a positive number"
        }
        lappend rows [list 1.0 [expr {-0.75*$a*$a}]]
        lappend targets [expr {$y/$a}]
    }
    if {[llength [lsort -unique -real $amplitudes]] < 3} {
        error "the levels must be three or more different amplitudes"
    }
    lassign [solve $rows $targets] a1 a3
    return [dict create a1 $a1 a3 $a3 c3 [expr {$a3/$a1}]]
}

# Largest |compared - reference| over rows {frequency value} on one grid
proc fit::worst_difference {reference compared} {
    if {[llength $reference] != [llength $compared] || [llength $reference] == 0} {
        error "[llength $reference] reference rows against [llength $compared] compared rows"
    }
    set worst 0.0
    foreach first $reference second $compared {
        lassign $first f1 v1
        lassign $second f2 v2
        if {abs($f1 - $f2) > 1e-6*abs($f1)} {
            error "frequencies $f1 and $f2 differ"
        }
        set worst [expr {max($worst, abs($v2 - $v1))}]
    }
    return $worst
}

# Numbers from a whitespace-separated table of columns
proc fit::read_table {path columns {least 1}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path line $number: expected $columns columns: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        error "$path: [llength $rows] rows, at least $least needed"
    }
    return $rows
}

# Every parameter of one corner from the circuit's tables:
#   sparam: frequency, S21 and S22 as re im pairs (five columns)
#   noise: frequency, NF in dB
#   tones: EMF amplitude of the source, fundamental amplitude at rfout
# The output stage is r_out from S22 at f_norm, less the jig's c_load, and the
# filter is S21 with that load taken out, so the model in the jig gives S21.
proc fit::corner {sparam_file noise_file tones_file args} {
    variable defaults
    variable pi
    set options [dict merge $defaults $args]
    set f_norm [dict get $options f_norm]
    set r_source [dict get $options r_source]
    set c_load [dict get $options c_load]

    set sparam [read_table $sparam_file 5 [expr {[dict get $options poles] + 2}]]
    set noise_rows [read_table $noise_file 2 3]
    set tone_rows [read_table $tones_file 2 3]

    # output resistance at f_norm
    set nearest [lindex [lsort -real -index 0 [lmap row $sparam {
        list [expr {abs([lindex $row 0] - $f_norm)}] $row}]] 0 1]
    set s22 [lrange $nearest 3 4]
    set admittance [cdiv [csub {1.0 0.0} $s22] [cscale [cadd {1.0 0.0} $s22] $r_source]]
    set conductance [lindex $admittance 0]
    if {$conductance <= 0} {
        error "S22 at $f_norm Hz gives no positive output conductance"
    }
    set r_out [expr {1.0/$conductance}]

    set frequencies {}
    set targets {}
    foreach row $sparam {
        lassign $row f s21_re s21_im
        set load [cdiv [list $r_source 0.0] [list 1.0 [expr {2*$pi*$f*$r_source*$c_load}]]]
        set factor [cdiv [cadd $load [list $r_out 0.0]] [cscale $load 2.0]]
        lappend frequencies $f
        lappend targets [cmul [list $s21_re $s21_im] $factor]
    }
    set rational [rational $frequencies $targets {*}$options]
    set model [biquads $rational]

    set noise [noise [lmap row $noise_rows {lindex $row 0}] \
        [lmap row $noise_rows {lindex $row 1}] {*}$options]

    set amplitudes [lmap row $tone_rows {expr {[lindex $row 0]/2.0}}]
    set outputs [lmap row $tone_rows {lindex $row 1}]
    set cubic [cubic $amplitudes $outputs]

    set parameters [dict create f_norm $f_norm r_in $r_source r_out $r_out \
        gain [dict get $model gain] c3 [dict get $cubic c3]]
    set parameters [dict merge $parameters $noise]
    set index 0
    foreach section [dict get $model sections] {
        incr index
        foreach name {a0 a1 b0 b1 b2} value $section {
            dict set parameters ${name}_$index $value
        }
    }

    # worst error of the biquads against the samples, in dB
    set worst 0.0
    foreach f $frequencies h $targets {
        set error [expr {abs(20*log10([cabs [biquad_response $model $f]]/[cabs $h]))}]
        set worst [expr {max($worst, $error)}]
    }
    return [dict create parameters $parameters fit_error_db $worst a1 [dict get $cubic a1]]
}

# One .param line a parameter, each name with the prefix lna_
proc fit::write_parameters {path parameters {comment ""}} {
    set channel [open $path w]
    if {$comment ne ""} {
        puts $channel "* $comment"
    }
    dict for {name value} $parameters {
        puts $channel [format ".param lna_%s = %.10g" $name $value]
    }
    close $channel
}

# Instance line of the model with every parameter from the .param file
proc fit::instance {name ports model parameters} {
    set line "$name $ports $model"
    foreach parameter [dict keys $parameters] {
        append line " $parameter={lna_$parameter}"
    }
    return $line
}

# tclsh scripts/fit.tcl SPARAM NOISE TONES PARAMS
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/fit.tcl SPARAM NOISE TONES PARAMS"
        exit 2
    }
    lassign $argv sparam_file noise_file tones_file params_file
    if {[catch {fit::corner $sparam_file $noise_file $tones_file} result]} {
        puts stderr "fit failed: $result"
        exit 1
    }
    fit::write_parameters $params_file [dict get $result parameters] "written by scripts/fit.tcl"
    puts [format "fit_error_db = %.4f" [dict get $result fit_error_db]]
}
