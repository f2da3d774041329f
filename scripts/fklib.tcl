# -----------------------------------------------------------------------------
# fklib.tcl  corners, kit lines and ngspice runs shared by scripts
# -----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval fk {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    # drawn leaves: simulated from the sign-off's extraction (make extract), as signoff/fukar.toml does
    variable drawn {fk_rect_stage fk_limiter}
}

# fk::corners: {name {process P temp T res R cap C hbt H}} from signoff/corners.toml (a plain reader of the
# few keys that file uses; any other shape is an error).
proc fk::corners {{path ""}} {
    variable root
    if {$path eq ""} { set path $root/signoff/corners.toml }
    if {![file readable $path]} { error "corners file $path is missing" }
    set f [open $path]; set text [read $f]; close $f
    set found {}; set current ""; set kit ""
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {$line eq {[[corner]]}} {
            if {$current ne ""} { lappend found [dict get $current name] $current }
            set current [dict create res typ cap typ hbt typ]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} { error "$path: can't read the line '$line'" }
        if {$current eq ""} {
            if {$key eq "kit"} { set kit $value }
            continue
        }
        dict set current $key $value
    }
    if {$current ne ""} { lappend found [dict get $current name] $current }
    if {$kit ne $fk::kit} { error "$path names the kit '$kit'; these scripts know only $fk::kit" }
    return $found
}

# fk::corner NAME: one corner's dict, or an error that names the corners there are.
proc fk::corner {name} {
    set all [fk::corners]
    if {![dict exists $all $name]} { error "no corner '$name' (there are: [join [dict keys $all] {, }])" }
    return [dict get $all $name]
}

# fk::header KIT CORNER: the lines that load the kit's models at that corner, its temperature and vdd.
proc fk::header {kit name} {
    if {$kit ne $fk::kit} { error "unknown kit '$kit': this project is on $fk::kit alone" }
    return [fk::header_of $kit $name [fk::corner $name]]
}

# fk::header_of KIT NAME CORNER: the same for a corner given as a dict (process temp vdd res cap hbt).
proc fk::header_of {kit name c} {
    global env
    if {$kit ne $fk::kit} { error "unknown kit '$kit': this project is on $fk::kit alone" }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    foreach key {process temp vdd res cap hbt} {
        if {![dict exists $c $key]} { error "corner $name has no $key" }
    }
    set models $env(PDK_ROOT)/$kit/libs.tech/ngspice/models
    if {![file isdirectory $models]} { error "the kit's models are not at $models" }
    set p [dict get $c process]
    set dio [expr {$p in {ss ff} ? $p : "tt"}]
    set lines [list "* $name: $p, [dict get $c temp] C"]
    foreach {file section} [list MOSlv mos_$p MOShv mos_$p RES res_[dict get $c res] CAP cap_[dict get $c cap] \
                                HBT hbt_[dict get $c hbt] DIO dio_$dio] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]" ".option klu method=gear reltol=1e-4"
    return [join $lines \n]\n
}

# fk::spiceinit FOLDER: an ngspice start-up file there (one thread, the kit's compiled models).
proc fk::spiceinit {folder} {
    global env
    variable root
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    set osdi [lsort [glob -nocomplain $env(PDK_ROOT)/$fk::kit/libs.tech/ngspice/osdi/*.osdi]]
    if {![llength $osdi]} { error "no compiled models in the kit's ngspice/osdi folder" }
    foreach path $osdi { lappend lines "osdi $path" }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' '$root/cells' '$root/benches' )"
    file mkdir $folder
    set f [open $folder/.spiceinit w]; puts $f [join $lines \n]; close $f
}

# fk::ngspice FOLDER DECK: run DECK (text) in FOLDER with one thread; return its output.
# A failed run, an ngspice error or a failed measure is an error, never a quiet zero.
proc fk::ngspice {folder name deck} {
    global env
    set folder [file normalize $folder]
    file mkdir $folder
    fk::spiceinit $folder
    set path $folder/$name.sp
    set f [open $path w]; puts $f $deck; close $f
    set env(SPICE_USERINIT_DIR) $folder
    set env(PDK) $fk::kit
    # run in the folder, so that what a deck writes (wrdata, write) lands there
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $path 2>@1} out]
    cd $here
    set f [open $folder/$name.log w]; puts $f $out; close $f
    if {$code} { error "ngspice failed on $path: [lindex [split $out \n] end]" }
    fk::ngspice_check $out $folder/$name.log
    return $out
}

# fk::ngspice_check OUT LOG: an error naming LOG if ngspice's output OUT holds an error, a fatal line, a failed
# measure or a time step too small
proc fk::ngspice_check {out log} {
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|failed!} $line]} {
            error "ngspice: '[string trim $line]' in $log"
        }
    }
}

# ------------------------------------------------------------- runs side by side
# fk::spawn DIR ARGS: run the command ARGS in DIR in the background, its output in DIR/run.log, its exit code
# in DIR/done when it ends
proc fk::spawn {dir args} {
    file mkdir $dir
    file delete $dir/done
    exec sh -c {cd "$1" && shift && "$@" > run.log 2>&1; echo $? > done} sh $dir {*}$args &
}

# fk::wait DIR: the output of a spawned run once it is done, or an error if it failed
proc fk::wait {dir} {
    while {![file exists $dir/done]} { after 2000 }
    after 100
    set f [open $dir/done]; set code [string trim [read $f]]; close $f
    set f [open $dir/run.log]; set out [read $f]; close $f
    if {$code ne "0"} { error "the run in $dir failed: [lindex [split [string trim $out] \n] end]" }
    return $out
}

# fk::ngspice_spawn DIR DECK: ngspice on DECK (text, written to DIR/run.sp) in DIR in the background, one
# thread, as fk::ngspice runs it
proc fk::ngspice_spawn {dir deck} {
    global env
    fk::spiceinit $dir
    set f [open $dir/run.sp w]; puts $f $deck; close $f
    set env(SPICE_USERINIT_DIR) $dir
    set env(PDK) $fk::kit
    fk::spawn $dir ngspice -b run.sp
}

# fk::ngspice_wait DIR: the output of a spawned ngspice run, or an error if it failed or printed an error
proc fk::ngspice_wait {dir} {
    set out [fk::wait $dir]
    fk::ngspice_check $out $dir/run.log
    return $out
}

# fk::pool JOBS MOST: JOBS is a list of DIR {ARGS}; each command runs in its DIR as fk::spawn runs it, at most
# MOST at a time, with SPICE_USERINIT_DIR set to its DIR. Returns a dict of DIR and the run's wall seconds
# (polled every 2 s), once all have ended; an error names the first run that failed.
proc fk::pool {jobs most} {
    global env
    set env(PDK) $fk::kit
    set waiting $jobs
    set running {}
    set seconds [dict create]
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $most && [llength $waiting]} {
            lassign [lrange $waiting 0 1] dir command
            set waiting [lrange $waiting 2 end]
            set env(SPICE_USERINIT_DIR) $dir
            set started($dir) [clock milliseconds]
            fk::spawn $dir {*}$command
            lappend running $dir
        }
        after 2000
        foreach dir $running {
            if {[file exists $dir/done]} {
                dict set seconds $dir [expr {([clock milliseconds] - $started($dir)) / 1000.0}]
                set running [lsearch -all -inline -not -exact $running $dir]
            }
        }
    }
    foreach {dir command} $jobs { fk::wait $dir }
    return $seconds
}

# fk::values TEXT: a dict of every "name = number" line (the last value of a name wins).
proc fk::values {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# fk::need VALUES NAME: the value of NAME, or an error that says it was not printed.
proc fk::need {values name} {
    if {![dict exists $values $name]} { error "the run printed no '$name'" }
    return [dict get $values $name]
}

# fk::cmim_size C: the side (um) of a square cap_cmim of capacitance C (F) at the typical corner
# (1.5 fF/um2 of area and 40 aF/um of perimeter, the kit's model).
proc fk::cmim_size {c} {
    if {![string is double -strict $c] || $c <= 0} { error "a cmim needs a positive capacitance, not '$c'" }
    # 1.5e-15 s^2 + 160e-18 s - c = 0
    set a 1.5e-15; set b 160e-18
    return [expr {(-$b + sqrt($b*$b + 4*$a*$c)) / (2*$a)}]
}

# fk::cells ?FOLDER? ?TOPS?: the text of every leaf netlist in FOLDER with its .subckt line restored (xschem
# comments out the top cell's .subckt and .ends), then (TOPS = 1) the SPICE levels above them. With no FOLDER,
# the leaves come from build/netlists and the drawn ones (fk::drawn) from build/extracted, the netlist that
# `signoff extract signoff/fukar.toml` writes and the sign-off simulates.
proc fk::cells {{folder ""} {tops 1}} {
    variable root
    variable drawn
    set text ""
    foreach leaf {fk_rect_stage fk_bank fk_limiter fk_pgood} {
        if {$folder ne ""} {
            set path $folder/$leaf.spice
        } elseif {$leaf in $drawn} {
            set path $root/build/extracted/$leaf.spice
        } else {
            set path $root/build/netlists/$leaf.spice
        }
        if {![file readable $path]} { error "$path is missing: run make netlists extract first" }
        set f [open $path]; set body [read $f]; close $f
        regsub -all -line {^\*\*\.subckt } $body {.subckt } body
        regsub -all -line {^\*\*\.ends} $body {.ends} body
        regsub -all -line {^\.end$} $body {} body
        append text $body \n
    }
    global env
    set std $env(PDK_ROOT)/$fk::kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    append text ".include $std\n"
    if {$tops} { append text ".include $root/cells/fk_harvester.spice\n" }
    return $text
}

# fk::held_deck TITLE HEADER CELLS A FREQ SETTLE STOP: the deck of one held-rail block run (make tune, make om):
# the whole harvester with its rail held at 0.75 V, the 4 uA sensor load on, PG's state by .nodeset, driven at
# the pins by an ideal balanced sine of differential amplitude A. It prints inet (A into the holding source),
# g and b (S: the pins' fundamental admittance, from the in-phase and quadrature pin current) and pgmin,
# averaged from SETTLE to STOP.
proc fk::held_deck {title header cells a freq settle stop} {
    variable root
    set period [expr {1.0 / $freq}]
    return "* $title\n$header$cells
.include $root/benches/sensor.sp
.include $root/benches/pgstate.sp
VP RFP 0 sin(0 [expr {$a/2}] $freq)
VN RFN 0 sin(0 [expr {-$a/2}] $freq)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XS VOUT PG 0 fk_sensor iload=4e-6 sw=0
VHOLD VOUT 0 0.75
.save i(vhold) i(vp) v(pg)
.control
tran [expr {$period/50}] $stop 0 [expr {$period/50}]
let w = 2*pi*$freq
let isin = -i(vp)*sin(w*time)
let icos = -i(vp)*cos(w*time)
meas tran inet avg i(vhold) from=$settle to=$stop
meas tran is avg isin from=$settle to=$stop
meas tran ic avg icos from=$settle to=$stop
meas tran pgmin min v(pg) from=$settle to=$stop
echo \"inet = \$&inet\"
let g = 2*is/$a
let b = 2*ic/$a
echo \"g = \$&g\"
echo \"b = \$&b\"
echo \"pgmin = \$&pgmin\"
.endc
.end"
}
