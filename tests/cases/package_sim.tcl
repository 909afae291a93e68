# Stands in for signoff sim on the package bench. On the test chip with port 1
# on the board, K falls linearly with l_vss and crosses 1 at the first argument
# (pH) at fast_cold, low gain, and S11 rises and crosses -8 dB at the second.
# The product (no product=0 among the settings) adds NF. A third argument
# "garbled" prints a broken figure.
set threshold [lindex $argv 0]
set s11_threshold [lindex $argv 1]
set mode [lindex $argv 2]
set argv [lrange $argv [lsearch $argv signoff/lna.toml] end]
set value 0
regexp {l_vss=([0-9.]+)p} $argv -> value
set settings [lmap word [lsearch -all -inline -regexp $argv {^\w+=}] {set word}]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
foreach corner {typical slow_cold slow_hot fast_cold} offset {3 2 1.5 0} {
    set high [expr {2 + $offset + ($threshold - $value)/100.0}]
    set low [expr {1 + $offset + ($threshold - $value)/100.0}]
    set s11 [expr {-8 - $offset + ($value - $s11_threshold)/50.0}]
    if {$mode eq "garbled" && $corner eq "slow_hot"} {
        set low nan
    }
    set label [join [list $corner {*}$settings]]
    set line "package $label: k_min_high=$high, delta_max_high=0.5, s11_max_db_high=[expr {$s11 - 1}], k_min_low=$low, delta_max_low=0.5, s11_max_db_low=$s11"
    if {"product=0" ni $settings} {
        append line ", nf_max_db_high=[expr {3 + $offset}], nf_max_db_low=[expr {9 + $offset}]"
    }
    puts $line
    set folder [file join $out spec package [regsub -all {[^\w.+-]} $label _]]
    file mkdir $folder
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* The cells of bench package\n* cg_stage, extracted by Magic\n.subckt cg_stage\n.ends\n* cas_stage, extracted by Magic\n.subckt cas_stage\n.ends"
    close $channel
}
puts "row package_k_low, met on the schematic: $low (at least 1) at fast_cold[join [list {} {*}$settings]]"
puts "Not a sign-off. Schematic of sf_buffer, bias_ref, supply_decap; runs in $out/spec"
