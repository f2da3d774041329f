# -----------------------------------------------------------------------------
# rfcost.tcl  cost of 60 RF cycles, drawn cells extracted or not
# -----------------------------------------------------------------------------
# Runs benches/rfcost.sp at typ, one run at a time, on four netlists: both drawn cells extracted (as the sign-off
# simulates them), each one alone extracted, and every cell on its schematic; three rounds over the four, since
# one run's time varies by about 20% on a shared machine. Writes OUT (default build/rfcost/rfcost.txt): a line
# "VARIANT SECONDS" each, the median of its three transient times, then a line "devices CELL KIND COUNT" for
# each kind of device in each drawn cell's extraction (make extract).
source [file join [file dirname [file normalize [info script]]] fklib.tcl]

set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : "$fk::root/build/rfcost/rfcost.txt"}]
set work $fk::root/build/rfcost
file mkdir $work
cd $fk::root

# a copy of signoff/fukar.toml without the layout key of CELL
proc without {cell} {
    global work
    set f [open signoff/fukar.toml]; set text [read $f]; close $f
    set n [regsub "\\\[\\\[cell\\\]\\\]\nname = \"$cell\"\nlayout = \"\[^\"\]*\"\n" $text "" text]
    if {$n != 1} { error "signoff/fukar.toml has no layout key for $cell" }
    set path $work/without_$cell.toml
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# the transient's CPU seconds of one variant's run
proc cost {variant config args} {
    global work
    set dir $work/$variant
    if {[catch {exec signoff sim $config rfcost --corner typ --out $dir {*}$args 2>@1} message]} {
        error "rfcost, $variant: signoff sim failed: $message"
    }
    set log $dir/spec/rfcost/typ/run.log
    if {![file readable $log]} { error "rfcost, $variant: no run log at $log" }
    set f [open $log]; set text [read $f]; close $f
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $text -> s]} { error "rfcost, $variant: $log gives no transient time" }
    return $s
}

set variants [list both signoff/fukar.toml {} stage [without fk_limiter] {} limiter [without fk_rect_stage] {} \
                  schematic signoff/fukar.toml --schematic]
for {set round 0} {$round < 3} {incr round} {
    foreach {variant config extra} $variants { lappend times($variant) [cost $variant $config {*}$extra] }
}
set lines {}
foreach {variant config extra} $variants { lappend lines "$variant [lindex [lsort -real $times($variant)] 1]" }

# device counts of each drawn cell's extraction, by kind
foreach cell $fk::drawn {
    set path $fk::root/build/extracted/$cell.spice
    if {![file readable $path]} { error "no extraction at $path (make extract)" }
    set f [open $path]; set text [read $f]; close $f
    set counts [dict create]
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^X\S+\s.*\m(sg13_\w+|rhigh|rppd|rsil|cap_cmim)\M} { dict incr counts [lindex $m 1] }
            {^C} { dict incr counts capacitor }
        }
    }
    dict for {kind n} $counts { lappend lines "devices $cell $kind $n" }
}
set f [open $out w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
