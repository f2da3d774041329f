# -----------------------------------------------------------------------------
# results.tcl  README results table from a sign-off run
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] fklib.tcl]

set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$fk::root/build/signoff/fukar"}]
set csv $run/spec/values.csv
if {![file readable $csv]} { error "no figures at $csv (run `signoff run signoff/fukar.toml` first)" }

# the [[spec]] rows of a TOML file: a list of dicts (name figure min max unit stretch corners about)
proc spec_rows {path} {
    if {![file readable $path]} { error "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    set rows {}; set cur {}; set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} { lappend rows $cur }
            set in [expr {$line eq {[[spec]]}}]; set cur {}
            continue
        }
        if {!$in || $line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^(\w+)\s*=\s*"(.*)"$} $line -> k v] || [regexp {^(\w+)\s*=\s*(\S.*)$} $line -> k v]} {
            dict set cur $k $v
        }
    }
    if {$in} { lappend rows $cur }
    return $rows
}
set rows [concat [spec_rows $fk::root/signoff/fukar.limits.toml] [spec_rows $fk::root/signoff/fukar.toml]]

set f [open $csv]; set lines [split [string trim [read $f]] \n]; close $f
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$csv: unexpected header '[lindex $lines 0]'" }
set values {}
set sources {}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value unit netlist
    if {![string is double -strict $value]} { error "$csv: no number in '$line'" }
    # signoff says "configured" where every cell of the bench came from its layout key (extracted)
    if {$netlist eq "configured"} { set netlist extracted }
    if {$netlist ni {schematic extracted}} { error "$csv: figure of row $row comes from '$netlist', neither schematic nor extracted" }
    set corner [regsub {[ _]sample[ _]\d+$} $where ""]
    dict lappend values $row,$corner $value
    if {![dict exists $sources $row] || $netlist ni [dict get $sources $row]} { dict lappend sources $row $netlist }
}
proc show {vals} {
    if {[llength $vals] == 1} { return [format %.4g [lindex $vals 0]] }
    set s [lsort -real $vals]
    return "[format %.4g [lindex $s 0]] .. [format %.4g [lindex $s end]] ([llength $s] samples)"
}
set table "| row | figure | limit | typ | slow_cold | fast_hot | from | status |\n|---|---|---|---|---|---|---|---|\n"
foreach r $rows {
    set name [dict get $r name]
    set unit [expr {[dict exists $r unit] ? " [dict get $r unit]" : ""}]
    set lim {}
    if {[dict exists $r min]} { lappend lim ">= [dict get $r min]" }
    if {[dict exists $r max]} { lappend lim "<= [dict get $r max]" }
    set cells {}; set met 1; set any 0
    foreach c {typ slow_cold fast_hot} {
        if {![dict exists $values $name,$c]} { lappend cells "-"; continue }
        set vs [dict get $values $name,$c]; set any 1
        foreach v $vs {
            if {[dict exists $r min] && $v < [dict get $r min]} { set met 0 }
            if {[dict exists $r max] && $v > [dict get $r max]} { set met 0 }
        }
        lappend cells [show $vs]
    }
    set stretch [expr {[dict exists $r stretch] && [dict get $r stretch] eq "true"}]
    set status [expr {!$any ? "not measured" : ($met ? "met" : "missed")}]
    if {$stretch} { append status " (stretch)" }
    set from [expr {[dict exists $sources $name] ? [join [lsort [dict get $sources $name]] " and "] : "-"}]
    if {[string match model.* [dict get $r figure]]} { set from model }
    append table "| $name | [dict get $r figure] | [join $lim { and }]$unit | [join $cells { | }] | $from | $status |\n"
}
set stamp [clock format [file mtime $csv] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set block "<!-- results: written by `tclsh scripts/results.tcl` from the figures of `signoff run signoff/fukar.toml` (.ci/run) of $stamp; not edited by hand -->
Every figure is from that run. Whole-harvester benches simulate the drawn rectifier stage and limiter from their
extraction (capacitance only) with the bank and the detector on their schematics, which the sign-off labels
\"schematic\"; the column \"from\" says \"extracted\" where every cell of the bench was drawn (the limiter
alone), and \"model\" for the real-number model's figures (bench model). The drawn cells' own rows are in
doc/datasheet.md, section 4.
The specification's rows (locked) come first, up to cin_var; the rest are the project's own design targets.
A row the run did not measure, or measured only in part, is on the pending list (signoff/pending) with its reason.

$table<!-- results: end -->"
set path $fk::root/README.md
set f [open $path]; set text [read $f]; close $f
if {![regexp {(?s)^(.*)<!-- results:.*?<!-- results: end -->(.*)$} $text -> head tail]} {
    if {![regexp {(?s)^(.*)RESULTS-TABLE(.*)$} $text -> head tail]} { error "README.md has no results markers" }
}
set f [open $path w]; puts -nonewline $f "$head$block$tail"; close $f
puts "wrote the results table of README.md ($stamp)"

# ------------------------------------------------------------- doc/datasheet.md, section 4
# Each row once: min, typ and max over the three corners (and their samples), with the drawn cells' own rows
# from their configurations' runs beside RUN.
proc corner_values {csvpath} {
    set f [open $csvpath]; set lines [split [string trim [read $f]] \n]; close $f
    set out {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value unit netlist
        if {![string is double -strict $value]} { error "$csvpath: no number in '$line'" }
        if {$netlist eq "configured"} { set netlist extracted }
        dict lappend out $row [list [regsub {[ _]sample[ _]\d+$} $where ""] $value $netlist]
    }
    return $out
}
set sheet {}
set configs [list fukar $fk::root/signoff/fukar.limits.toml $fk::root/signoff/fukar.toml]
foreach cell $fk::drawn { lappend configs $cell {} $fk::root/signoff/$cell.toml }
# the crossings of the specification's ranges: no typ corner, so their typ column is "-"
lappend configs crossings {} $fk::root/signoff/crossings.toml
foreach {config locked own} $configs {
    set path [file join [file dirname $run] $config spec values.csv]
    if {![file readable $path]} { error "no figures at $path" }
    set vals [corner_values $path]
    set specrows [spec_rows $own]
    if {$locked ne ""} { set specrows [concat [spec_rows $locked] $specrows] }
    foreach r $specrows {
        set name [dict get $r name]
        set figure [dict get $r figure]
        set unit [expr {[dict exists $r unit] ? [dict get $r unit] : ""}]
        set lim {}
        if {[dict exists $r min]} { lappend lim ">= [dict get $r min]" }
        if {[dict exists $r max]} { lappend lim "<= [dict get $r max]" }
        if {![dict exists $vals $name]} {
            append sheet "| $name | [dict get $r about] | - | - | - | $unit | [join $lim { and }] | not measured | $config |\n"
            continue
        }
        set all {}; set typ {}; set from {}
        foreach v [dict get $vals $name] {
            lassign $v corner value netlist
            lappend all $value
            if {$corner eq "typ"} { lappend typ $value }
            if {$netlist ni $from} { lappend from $netlist }
        }
        if {[string match model.* $figure]} { set from model }
        set all [lsort -real $all]
        set t [expr {[llength $typ] == 1 ? [format %.4g [lindex $typ 0]] : ([llength $typ] ? "[format %.4g [tcl::mathfunc::min {*}$typ]] .. [format %.4g [tcl::mathfunc::max {*}$typ]]" : "-")}]
        set bench [lindex [split $figure .] 0]
        append sheet "| $name | [dict get $r about] | [format %.4g [lindex $all 0]] | $t | [format %.4g [lindex $all end]] | $unit | [join $lim { and }] | [join $from { and }] | $config, bench $bench |\n"
    }
}
set block "<!-- characteristics: begin -->
Written by `tclsh scripts/results.tcl` from the sign-off runs of .ci/run of $stamp (signoff run on
signoff/fukar.toml, on each drawn cell's configuration and on signoff/crossings.toml); not edited by hand.

| row | condition | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
$sheet<!-- characteristics: end -->"
set path $fk::root/doc/datasheet.md
set f [open $path]; set text [read $f]; close $f
if {![regexp {(?s)^(.*)<!-- characteristics: begin -->.*?<!-- characteristics: end -->(.*)$} $text -> head tail]} {
    error "doc/datasheet.md has no characteristics markers"
}
set f [open $path w]; puts -nonewline $f "$head$block$tail"; close $f
puts "wrote the characteristics of doc/datasheet.md"
