# -----------------------------------------------------------------------------
# run.tcl  runs the project's own tests
# -----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# A case listed in tests/cases/known_misses.txt that fails is printed as a listed miss and does not fail the run.
set passed 0
set failed 0
set misses {}
set known {}
if {[file exists $here/cases/known_misses.txt]} {
    set f [open $here/cases/known_misses.txt]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend known [lindex $line 0] }
    }
    close $f
}

proc case {name body} {
    global passed failed misses known
    set code [catch {uplevel #0 $body} message]
    set listed [expr {$name in $known}]
    if {$code == 0 && !$listed} {
        incr passed
        puts "ok    $name"
    } elseif {$code == 0} {
        incr failed
        puts "FAIL  $name: listed as a known miss in tests/cases/known_misses.txt but passes; take it off the list"
    } elseif {$listed} {
        lappend misses $name
        puts "miss  $name (listed): $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

# expect COND MESSAGE: raise MESSAGE unless the expression COND (evaluated by the caller) is true.
proc expect {cond message} {
    if {![uplevel 1 [list expr $cond]]} { error $message }
}

# near A B TOL: |A - B| <= TOL.
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# fails SCRIPT PATTERN: SCRIPT must raise an error whose message matches the glob PATTERN.
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error raised by: $script" }
    if {![string match $pattern $message]} { error "error '$message' does not match '$pattern'" }
}

# tmpfile NAME TEXT: write TEXT to a file in a fresh folder and return its path.
set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fukar-tests-[pid]]
file mkdir $tmpdir
proc tmpfile {name text} {
    global tmpdir
    set path [file join $tmpdir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL  [file tail $file] could not be run: $message"
    }
}
file delete -force $tmpdir
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
