# Touchstone file with noise parameters from the touchstone bench
# usage: tclsh scripts/touchstone.tcl write [FOLDER]   (the bench's post step; FOLDER defaults to $SIGNOFF_DIR)
#        tclsh scripts/touchstone.tcl compare TOUCHSTONE_LOG NOISE_LOG

namespace eval touchstone {
    variable band_low 3.1e9
    variable band_high 10.6e9
    variable check_frequency 6e9
    variable tolerance_db 0.1
}

proc touchstone::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc touchstone::numbers {line count where} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $count} {
        error "$where: expected $count numbers, found [llength $values]"
    }
    # Tcl takes nan and inf as doubles, and ngspice can write both
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$where: '$value' is not a finite number"
        }
    }
    return $values
}

# Lines of a Touchstone v1 two-port file: returns {option s_rows noise_rows}.
# Comments after ! are dropped, and the noise block starts at the first row
# that does not hold nine numbers.
proc touchstone::read_lines {path} {
    set option ""
    set s_rows {}
    set noise_rows {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                error "$path:$number: second option line"
            }
            set option $line
            continue
        }
        set count [llength [regexp -all -inline {\S+} $line]]
        if {$count == 9 && ![llength $noise_rows]} {
            lappend s_rows [numbers $line 9 $path:$number]
        } else {
            lappend noise_rows [numbers $line 5 $path:$number]
        }
    }
    return [list $option $s_rows $noise_rows]
}

# S block as ngspice's wrs2p writes it: returns {option rows}
proc touchstone::read_s_block {path} {
    lassign [read_lines $path] option rows noise_rows
    if {[llength $noise_rows]} {
        error "$path: a row that is not nine numbers in the S block"
    }
    if {[string tolower [join [regexp -all -inline {\S+} $option]]] ne "# hz s ri r 50"} {
        error "$path: option line '$option', expected '# Hz S RI R 50'"
    }
    if {![llength $rows]} {
        error "$path: no S-parameter rows"
    }
    return [list $option $rows]
}

# The deck's wrdata dump, one scale and a header of vector names
proc touchstone::read_noise_dump {path} {
    set lines [split [string trim [read_file $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {frequency fmin_db gopt_mag gopt_deg rn_norm}} {
        error "$path: header '[lindex $lines 0]' is not the touchstone bench's"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lappend rows [numbers $line 5 $path:$number]
    }
    if {![llength $rows]} {
        error "$path: no noise rows"
    }
    return $rows
}

# A noise point is written only where its parameters are physical. One that
# isn't inside the band is an error, since the file is for in-band use.
proc touchstone::sound {row} {
    lassign $row frequency fmin_db gopt_mag gopt_deg rn_norm
    return [expr {$fmin_db >= 0 && $gopt_mag >= 0 && $gopt_mag < 1
        && abs($gopt_deg) <= 180 && $rn_norm > 0}]
}

proc touchstone::in_band {frequency} {
    variable band_low
    variable band_high
    return [expr {$frequency >= $band_low - 1 && $frequency <= $band_high + 1}]
}

proc touchstone::format_noise {rows} {
    set text "! noise parameters: frequency, Fmin (dB), |Gamma_opt|, angle of Gamma_opt (deg), Rn/50\n"
    foreach row $rows {
        append text [format " %.6e  %10.5f  %10.6f  %10.4f  %10.6f\n" {*}$row]
    }
    return $text
}

# Writes the S block and the sound noise points into one file, returns the count
proc touchstone::write {s_path noise_path out_path} {
    lassign [read_s_block $s_path] option s_rows
    set noise_rows [read_noise_dump $noise_path]
    if {[llength $noise_rows] != [llength $s_rows]} {
        error "$noise_path: [llength $noise_rows] noise rows against [llength $s_rows] S rows"
    }
    set kept {}
    foreach s_row $s_rows noise_row $noise_rows {
        set frequency [lindex $noise_row 0]
        if {abs($frequency - [lindex $s_row 0]) > 1e-6 * $frequency} {
            error "$noise_path: frequency $frequency where the S block has [lindex $s_row 0]"
        }
        if {[sound $noise_row]} {
            lappend kept $noise_row
        } elseif {[in_band $frequency]} {
            error "$noise_path: unsound noise parameters in band at $frequency Hz: $noise_row"
        }
    }

    set text [read_file $s_path]
    if {[string index $text end] ne "\n"} {
        append text \n
    }
    append text [format_noise $kept]
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
    return [llength $kept]
}

# A two-port Touchstone v1 file: returns {s_rows noise_rows}
proc touchstone::read_s2p {path} {
    lassign [read_lines $path] option s_rows noise_rows
    if {$option eq "" || ![llength $s_rows]} {
        error "$path: no option line or no S-parameter rows"
    }
    set previous -1
    foreach row $noise_rows {
        if {[lindex $row 0] <= $previous} {
            error "$path: noise frequencies do not rise at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return [list $s_rows $noise_rows]
}

# NF in dB with a 50 ohm source (Gamma_s = 0)
proc touchstone::nf50_db {fmin_db gopt_mag gopt_deg rn_norm} {
    set angle [expr {$gopt_deg * acos(-1) / 180}]
    set real [expr {1 + $gopt_mag * cos($angle)}]
    set imaginary [expr {$gopt_mag * sin($angle)}]
    set factor [expr {10 ** ($fmin_db / 10.0)
        + 4 * $rn_norm * $gopt_mag ** 2 / ($real ** 2 + $imaginary ** 2)}]
    return [expr {10 * log10($factor)}]
}

proc touchstone::nf50_at {noise_rows frequency} {
    foreach row $noise_rows {
        if {abs([lindex $row 0] - $frequency) <= 1} {
            return [nf50_db {*}[lrange $row 1 end]]
        }
    }
    error "no noise point at $frequency Hz"
}

# A figure from a signoff sim log ("BENCH CORNER: name=value, ...")
proc touchstone::log_figure {path bench name} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\S+) \S+: (.*)$} $line -> printed list] && $printed eq $bench} {
            foreach item [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> key value] && $key eq $name} {
                    lappend found $value
                }
            }
        }
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "$path: expected one number for $bench $name, found '$found'"
    }
    return [lindex $found 0]
}

proc touchstone::compare {touchstone_log noise_log} {
    variable tolerance_db
    set from_file [log_figure $touchstone_log touchstone nf_check_db]
    set from_noise [log_figure $noise_log noise nf_6g_db]
    set difference [expr {$from_file - $from_noise}]
    set verdict [expr {abs($difference) <= $tolerance_db ? "agree" : "disagree"}]
    return [list $verdict [format "NF at 6 GHz, 50 ohm: %.3f dB from the noise parameters, %.3f dB from the noise bench, %+.3f dB" \
        $from_file $from_noise $difference]]
}

proc touchstone::main {arguments} {
    variable check_frequency
    variable tolerance_db
    switch -- [lindex $arguments 0] {
        write {
            if {[llength $arguments] == 2} {
                set folder [lindex $arguments 1]
            } elseif {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
                set folder $::env(SIGNOFF_DIR)
            } else {
                error "usage: touchstone.tcl write FOLDER"
            }
            set out [file join $folder limba.s2p]
            set count [write [file join $folder touchstone_s.s2p] \
                [file join $folder touchstone_noise.txt] $out]
            lassign [read_s2p $out] s_rows noise_rows
            puts "noise_points = $count"
            puts "nf_check_db = [format %.4f [nf50_at $noise_rows $check_frequency]]"
        }
        compare {
            if {[llength $arguments] != 3} {
                error "usage: touchstone.tcl compare TOUCHSTONE_LOG NOISE_LOG"
            }
            lassign [compare {*}[lrange $arguments 1 2]] verdict text
            puts $text
            if {$verdict ne "agree"} {
                error "noise parameters and noise bench disagree by more than $tolerance_db dB"
            }
        }
        default {
            error "usage: touchstone.tcl write|compare ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {touchstone::main $argv} message]} {
        puts stderr "touchstone: $message"
        exit 1
    }
}
