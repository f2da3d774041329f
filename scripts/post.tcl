# -----------------------------------------------------------------------------
# post.tcl  figures from a harvester bench's log
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] postlib.tcl]

proc post {bench log} {
    set v [fk::read_log $log]
    switch -- $bench {
        sens {
            # held rails as the bench ran them: from 0.80 V up until the net current is negative, 0.70 V only
            # where 0.80 V had none; the rails run must be neighbours in this list
            set points {}
            set ran [lmap vh {70 80 90 100 110 120} {dict exists $v inet_ua$vh}]
            if {![regexp {^0*1+0*$} [join $ran ""]]} { error "the held rails run are not neighbours: [join $ran {}]" }
            foreach vh {70 80 90 100 110 120} {
                if {![dict exists $v inet_ua$vh]} continue
                if {![fk::pg_high [fk::need $v pgr0_$vh]]} {
                    error "PG was not high at the start of the run held at [expr {$vh/100.0}] V: no figure (review R3)"
                }
                lappend points [list [expr {$vh/100.0}] [dict get $v inet_ua$vh]]
            }
            set z [fk::rail_zero $points]
            puts "vout_v = [dict get $z vout]"
            puts "extrapolated = [dict get $z extrapolated]"
        }
        psens {
            # powers as the bench ran them: from -18.0 dBm down until the net current is negative, or up until
            # it is not; the powers run must be neighbours in this list
            set points {}
            set ran [lmap nnn {150 165 180 195 210 225 240} {dict exists $v inet_ua$nnn}]
            if {![regexp {^0*1+0*$} [join $ran ""]]} { error "the powers run are not neighbours: [join $ran {}]" }
            foreach nnn {150 165 180 195 210 225 240} {
                if {![dict exists $v inet_ua$nnn]} continue
                if {![fk::pg_high [fk::need $v pgr0_$nnn]]} {
                    error "PG was not high at the start of the run at -[expr {$nnn/10.0}] dBm: no figure (review R3)"
                }
                lappend points [list [expr {-$nnn/10.0}] [dict get $v inet_ua$nnn]]
            }
            set z [fk::power_zero $points]
            puts "p_dbm = [dict get $z p_dbm]"
            puts "bound = [dict get $z bound]"
        }
        start - start_weak {
            puts "held_v = [fk::held [fk::need $v vend_v] [fk::need $v pgend_ratio] [fk::need $v load_share]]"
        }
        gap {
            set g [fk::gap_figures [fk::need $v vstart_v] [fk::need $v vmin_v] [fk::need $v pgmin_ratio] [fk::need $v pgr0]]
            dict for {name value} $g { puts "$name = $value" }
        }
        cin {
            foreach dbm {20 10} {
                set y [fk::admittance [fk::need $v vc$dbm] [fk::need $v vs$dbm] [fk::need $v ic$dbm] [fk::need $v is$dbm] 915e6]
                set c($dbm) [dict get $y c]
                puts "cp_ff$dbm = [expr {$c($dbm)*1e15}]"
                puts "gp_us$dbm = [expr {[dict get $y g]*1e6}]"
            }
            if {$c(20) <= 0} { error "the input capacitance at -20 dBm is not positive ($c(20) F)" }
            puts "cp_var_pct = [expr {100*abs($c(10) - $c(20))/$c(20)}]"
        }
        default { error "no measurement for a bench named '$bench'" }
    }
}

if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: tclsh scripts/post.tcl BENCH ?LOG?"; exit 2 }
set log [lindex $argv 1]
if {$log eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts stderr "post.tcl: SIGNOFF_DIR is not set and no log was given"; exit 2 }
    set log $env(SIGNOFF_DIR)/run.log
}
if {[catch {post [lindex $argv 0] $log} message]} { puts stderr "post.tcl [lindex $argv 0]: $message"; exit 1 }
