# Stands in for signoff sim on the package bench: K falls linearly with
# l_rfin_gnd and crosses 1 at the first argument (pH) at fast_cold, low gain.
# A second argument "garbled" prints a broken figure.
lassign $argv threshold mode
set argv [lrange $argv 2 end]
set value [lindex [regexp -inline {l_rfin_gnd=([0-9.]+)p} $argv] 1]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
foreach corner {typical slow_cold slow_hot fast_cold} offset {3 2 1.5 0} {
    set high [expr {2 + $offset + ($threshold - $value)/100.0}]
    set low [expr {1 + $offset + ($threshold - $value)/100.0}]
    if {$mode eq "garbled" && $corner eq "slow_hot"} {
        set low nan
    }
    puts "package $corner l_rfin_gnd=${value}p: k_min_high=$high, delta_max_high=0.5, k_min_low=$low, delta_max_low=0.5"
    file mkdir [file join $out spec package ${corner}_l_rfin_gnd]
    set channel [open [file join $out spec package ${corner}_l_rfin_gnd cells.spice] w]
    puts $channel "* cg_stage, extracted by Magic\n.subckt cg_stage\n.ends\n* cas_stage, extracted by Magic\n.subckt cas_stage\n.ends"
    close $channel
}
puts "row package_k_low, met: $low (at least 1) at fast_cold l_rfin_gnd=${value}p"
