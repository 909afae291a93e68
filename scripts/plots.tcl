# Datasheet plots from the curves bench at typical (gnuplot)
# usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER SIM_LOG

source [file join [file dirname [file normalize [info script]]] netlists.tcl]

lassign $argv run out sim_log
if {![file readable $sim_log]} {
    puts stderr "plots: the log of the curves run ($sim_log) is missing"
    exit 1
}
set channel [open $sim_log]
set summary [read $channel]
close $channel
if {![regexp -line {^Not a sign-off\. Schematic of (.*?);} $summary -> schematic_cells]} {
    puts stderr "plots: $sim_log does not say which netlists were simulated"
    exit 1
}
set netlist [drawn_netlist $schematic_cells]
foreach name {curves_sparam.txt curves_noise.txt} {
    if {![file exists [file join $run $name]]} {
        puts stderr "plots: [file join $run $name] is missing"
        exit 1
    }
}
file mkdir $out
set sparam [file join $run curves_sparam.txt]
set noise [file join $run curves_noise.txt]

set script "
set terminal pngcairo size 640,400 font ',10'
set grid
set key bottom right
set xlabel 'frequency (GHz)'
set object 1 rect from 3.1,graph 0 to 10.6,graph 1 fc rgb '#eeeeee' behind
set output '[file join $out sparam.png]'
set ylabel 'dB'
set yrange \[-30:20\]
set title 'Limba S-parameters, typical, $netlist (curves bench)'
plot '$sparam' using (\$1/1e9):2 with lines lw 2 title 'S21', \\
     '' using (\$3/1e9):4 with lines lw 2 title 'S11', \\
     '' using (\$5/1e9):6 with lines lw 2 title 'S22', \\
     10 with lines dt 2 lc rgb 'black' title 'S21 limit', \\
     -8 with lines dt 3 lc rgb 'black' title 'S11 limit'
set output '[file join $out noise.png]'
set yrange \[0:6\]
set xrange \[3:10.7\]
set key top right
set title 'Limba noise figure, typical, $netlist (curves bench)'
plot '$noise' using (\$1/1e9):2 with lines lw 2 title 'NF', \\
     4.5 with lines dt 2 lc rgb 'black' title 'limit'
"
set channel [open |[list gnuplot 2>@stderr] w]
puts $channel $script
close $channel
