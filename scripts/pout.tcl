# Output against input power at 6 GHz: the model's curve with the transistors' points
# usage: tclsh scripts/pout.tcl P1DB_SIM_LOG P1DB_RUN_LOG PARAMETERS FOLDER PNG
# P1DB_SIM_LOG is what signoff sim printed for make p1db, P1DB_RUN_LOG the p1db
# bench's run.log at typical, PARAMETERS the parameters.spice that the model
# bench fitted at typical.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlists.tcl]
set osdi_model [file join $root build model lna.osdi]
set tone_freq 6e9
set first_dbm -30
set last_dbm -10

proc fail {message} {
    puts stderr "pout: $message"
    exit 1
}

if {[llength $argv] != 5} {
    fail "usage: tclsh scripts/pout.tcl P1DB_SIM_LOG P1DB_RUN_LOG PARAMETERS FOLDER PNG"
}
lassign $argv sim_log p1db_log parameters folder png
foreach path [list $sim_log $p1db_log $parameters $osdi_model] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
set channel [open $sim_log]
set summary [read $channel]
close $channel
if {![regexp -line {^Not a sign-off\. Schematic of (.*?);} $summary -> schematic_cells]} {
    fail "$sim_log does not say which netlists were simulated"
}
set netlist [drawn_netlist $schematic_cells]

# transistor points: Pout = Pin + gain, with the gain against the available power
set channel [open $p1db_log]
set points {}
foreach line [split [read $channel] \n] {
    if {[regexp {^level (\S+) dBm: gain (\S+) dB} $line -> level gain]} {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            fail "a garbled level line in $p1db_log: $line"
        }
        lappend points [list $level [expr {$level + $gain}]]
    }
}
close $channel
if {[llength $points] < 3} {
    fail "$p1db_log has [llength $points] levels, at least 3 needed"
}

# the model's instance takes every fitted parameter by name
set channel [open $parameters]
set names {}
foreach line [split [read $channel] \n] {
    if {[regexp {^\.param lna_(\w+) = \S+$} $line -> name]} {
        lappend names $name
    }
}
close $channel
if {"gain" ni $names || "c3" ni $names} {
    fail "$parameters holds no gain or c3"
}
set instance "n1 rfin rfout lna_fit"
foreach name $names {
    append instance " $name={lna_$name}"
}

# one transient a level, in the jig of the compression bench
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "osdi '$osdi_model'"
close $channel
set start [expr {48/$tone_freq}]
set stop [expr {60/$tone_freq}]
set deck "Limba model, output against input power at 6 GHz
.include [file normalize $parameters]
.model lna_fit lna_model
$instance
.param tone_emf=10m
vin source 0 dc 0 sin(0 {tone_emf} $tone_freq)
rsource source port1 50 noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f
.control
let level = $first_dbm
while level <= $last_dbm
  let emf = 2*sqrt(2*50*1m*10^(level/10))
  alterparam tone_emf = \$&emf
  reset
  tran 2p $stop $start 2p
  linearize v(rfout)
  let count = length(time)
  let wave = v(rfout)\[0, count - 2\]
  let phase = 2*pi*$tone_freq*time\[0, count - 2\]
  let in_phase = 2*mean(wave*cos(phase))
  let quadrature = 2*mean(wave*sin(phase))
  let pout = 10*log10((in_phase^2 + quadrature^2)/(2*50)/1m)
  echo \"level \$&level pout \$&pout\"
  let level = level + 1
end
.endc
.end
"
set channel [open [file join $folder pout.cir] w]
puts -nonewline $channel $deck
close $channel
set here [pwd]
cd $folder
set status [catch {exec ngspice -b pout.cir > pout.log 2>@1}]
cd $here
if {$status} {
    fail "ngspice failed (see [file join $folder pout.log])"
}

set channel [open [file join $folder pout.log]]
set curve {}
foreach line [split [read $channel] \n] {
    if {[regexp {^level (\S+) pout (\S+)$} $line -> level pout]} {
        lappend curve [list $level $pout]
    }
}
close $channel
if {[llength $curve] != $last_dbm - $first_dbm + 1} {
    fail "the model printed [llength $curve] levels of [expr {$last_dbm - $first_dbm + 1}]"
}

foreach {name rows} [list model.dat $curve transistors.dat $points] {
    set channel [open [file join $folder $name] w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# small-signal line from the model's first level
lassign [lindex $curve 0] level0 pout0
set gain0 [expr {$pout0 - $level0}]
set script "
set terminal pngcairo size 640,400 font ',10'
set grid
set key top left
set xlabel 'available input power (dBm)'
set ylabel 'output power into 50 ohm (dBm)'
set xrange \[$first_dbm:$last_dbm\]
set output '$png'
set title 'Limba at 6 GHz, typical: the model fitted to the $netlist, and the $netlist'
plot '[file join $folder model.dat]' using 1:2 with lines lw 2 title 'Verilog-A model', \\
     '[file join $folder transistors.dat]' using 1:2 with points pt 7 ps 0.8 title '$netlist (p1db bench)', \\
     x + $gain0 with lines dt 2 lc rgb 'black' title 'small-signal gain'
"
set channel [open |[list gnuplot 2>@stderr] w]
puts $channel $script
close $channel
