# ---------------------------------------------------------------------------
# pairscan.tcl  largest voltage across any MOS terminal pair
# ---------------------------------------------------------------------------
# The ovp bench's post script (row stress, ovp.vpair_max_v): over the whole of every transient the deck wrote,
# the largest |v(a) - v(b)| between two terminals of any MOS device, bulks included. The devices come from the
# netlist as run, flattened by ngspice itself (`listing expand` on a copy of the deck without its analyses), so
# every device line carries its hierarchical name and the node names of the raw file. The pairs are formed
# (d g s b: 6 a device, a pair on one node dropped, shared pairs counted once), and one ngspice run loads the raw
# files and prints max |v(a) - v(b)| of each pair in each file.
#
# As the bench's post script (project root, SIGNOFF_DIR = the run folder):
#     tclsh scripts/pairscan.tcl
# reads $SIGNOFF_DIR/run.sp and the raw files of the bench's five runs, $SIGNOFF_DIR/ovp_a.raw .. ovp_e.raw,
# works in $SIGNOFF_DIR/pairscan/ and prints
#     vpair_max_v = X
# and comment lines naming the worst pair, its device and its run. Elsewhere:
#     tclsh scripts/pairscan.tcl -dir FOLDER ?-netlist FILE? ?-raw FILE ...?
# A device of the kit's compiled models that is neither MOS nor a known resistor, a missing netlist or raw file,
# a node the raw file lacks, an ngspice error or a netlist with no MOS device is an error (non-zero exit), never a
# zero.
source [file join [file dirname [file normalize [info script]]] fklib.tcl]

namespace eval pairscan {
    # compiled models of the kit, by the name the listing gives after the instance's scope (x1.xm1:NAME)
    variable mos_models {
        sg13g2_lv_nmos_psp sg13g2_lv_nmos_psp_rf sg13g2_lv_pmos_psp sg13g2_lv_pmos_psp_rf
        sg13g2_hv_nmos_psp sg13g2_hv_nmos_psp_rf sg13g2_hv_pmos_psp sg13g2_hv_pmos_psp_rf
        nmoscl_psp nmoscl_psp_rf
    }
    # the varactor's inner device: every pair of its terminals is scanned
    variable gate_models {sg13_hv_svaricap}
    # compiled devices that are not MOS
    variable other_models {res_rppd rmod_rhigh rmod_rsil}
}

# pairscan::listing_deck NETLIST: the deck's text without its .control blocks, its relative .include and .lib
# paths made absolute, and a control block that writes the flattened listing to listing.txt. The listing goes to
# a file of its own because ngspice's warnings on the terminal can land inside a listing line.
proc pairscan::listing_deck {netlist} {
    if {![file readable $netlist]} { error "pairscan: netlist file $netlist is missing" }
    set f [open $netlist]; set text [read $f]; close $f
    set folder [file dirname [file normalize $netlist]]
    set out {}
    set incontrol 0
    foreach line [split $text \n] {
        set lower [string tolower [string trim $line]]
        if {$incontrol} {
            if {$lower eq ".endc"} { set incontrol 0 }
            continue
        }
        if {$lower eq ".control"} { set incontrol 1; continue }
        if {$lower eq ".end"} break
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)("?)([^"\s]+)("?)(.*)$} $line -> cmd q1 path q2 rest]
            && [file pathtype $path] eq "relative"} {
            set line "$cmd$q1[file join $folder $path]$q2$rest"
        }
        lappend out $line
    }
    lappend out .control "listing expand > listing.txt" "quit 0" .endc .end
    return [join $out \n]
}

# pairscan::devices NETLIST WORK: every MOS device of the netlist as ngspice flattens it, each
# {path PATH model MODEL terminals {T NODE ...}}: PATH is the instance of the kit's device (xh.xr.x1.xmn1), MODEL
# the kit's device name (sg13_lv_nmos), nodes as in the raw file (ground is 0).
proc pairscan::devices {netlist work} {
    fk::ngspice $work listing [pairscan::listing_deck $netlist]
    set path $work/listing.txt
    if {![file readable $path]} { error "pairscan: ngspice wrote no listing of $netlist (see $work/listing.log)" }
    set f [open $path]; set text [read $f]; close $f
    return [pairscan::read_listing $text]
}

# pairscan::read_listing TEXT: the MOS devices of a listing that `listing expand` wrote (see pairscan::devices).
proc pairscan::read_listing {text} {
    set devices {}
    set seen 0
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*(\S+)\s*(.*)$} $line -> name rest]} continue
        # the first numbered line is the deck's title
        if {[incr seen] == 1} continue
        if {[string index $name 0] eq "."} continue
        if {![regexp {^[a-z][a-z0-9_.#]*$} $name]} { error "pairscan: can't read the listing line '[string range $line 0 200]'" }
        set kind [string index [lindex [split $name .] end] 0]
        if {$kind ni {n m}} continue
        set words {}
        foreach w [split [string trim $rest]] {
            if {$w eq ""} continue
            if {[string first = $w] >= 0} break
            lappend words $w
        }
        if {[llength $words] < 2} { error "pairscan: can't read the listing line '[string range $line 0 200]'" }
        set model [lindex [split [lindex $words end] :] end]
        set nodes [lrange $words 0 end-1]
        set parts [split $name .]
        if {[llength $parts] > 1 && [lindex $parts 0] eq $kind} { set parts [lrange $parts 1 end] }
        set path [join [lrange $parts 0 end-1] .]
        set device [string range [lindex $parts end] 1 end]
        if {$path eq ""} { set path $name }
        if {$kind eq "m" || $model in $pairscan::mos_models} {
            if {[llength $nodes] != 4} { error "pairscan: MOS device $name has [llength $nodes] nodes, not 4" }
            set terms {d g s b}
        } elseif {$model in $pairscan::gate_models} {
            set terms [lmap n $nodes {string cat t[incr k]}]
        } elseif {$model in $pairscan::other_models} {
            continue
        } else {
            error "pairscan: device $name uses the compiled model '$model', which this scan does not know as MOS or not"
        }
        set terminals {}
        foreach t $terms n $nodes { lappend terminals $t [expr {$n eq "gnd" ? 0 : $n}] }
        lappend devices [dict create path $path model [expr {$kind eq "m" ? $model : $device}] terminals $terminals]
    }
    if {$seen < 2} { error "pairscan: the listing holds no line" }
    return $devices
}

# pairscan::pairs DEVICES: the distinct terminal pairs, as a list of {a A b B device PATH model M terms T-T count N};
# a pair on one node is dropped; a pair shared by several devices is kept once (its first device named).
proc pairscan::pairs {devices} {
    set found {}
    foreach dev $devices {
        set terms [dict get $dev terminals]
        set n [expr {[llength $terms] / 2}]
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set ta [lindex $terms [expr {2*$i}]];   set na [lindex $terms [expr {2*$i + 1}]]
                set tb [lindex $terms [expr {2*$j}]];   set nb [lindex $terms [expr {2*$j + 1}]]
                if {$na eq $nb} continue
                if {[string compare $na $nb] > 0} { lassign [list $nb $na $tb $ta] na nb ta tb }
                set key $na|$nb
                if {[dict exists $found $key]} {
                    dict set found $key count [expr {[dict get $found $key count] + 1}]
                    continue
                }
                dict set found $key [dict create a $na b $nb device [dict get $dev path] model [dict get $dev model] \
                                         terms $ta-$tb count 1]
            }
        }
    }
    return [dict values $found]
}

# pairscan::raw_nodes PATH: the node voltages that a raw file holds (names without v()), after checking that
# it holds one transient plot with points.
proc pairscan::raw_nodes {path} {
    if {![file readable $path]} { error "pairscan: raw file $path is missing" }
    set f [open $path rb]
    set header {}
    set kind ""
    while {[gets $f line] >= 0} {
        set line [string trimright $line "\r"]
        if {$line in {Binary: Values:}} { set kind $line; break }
        lappend header $line
        if {[llength $header] > 1000000} break
    }
    set offset [tell $f]
    set rest ""
    if {$kind eq "Values:"} { set rest [read $f] }
    close $f
    if {$kind eq ""} { error "pairscan: $path is not a raw file (no Binary: or Values: line)" }
    set plot ""; set flags ""; set nvars -1; set npoints -1
    set vars {}
    set invars 0
    foreach line $header {
        if {$invars} {
            if {[regexp {^\s+\d+\s+(\S+)\s+(\S+)} $line -> name type]} { lappend vars $name $type; continue }
            set invars 0
        }
        regexp {^Plotname:\s*(.*)$} $line -> plot
        regexp {^Flags:\s*(.*)$} $line -> flags
        regexp {^No\. Variables:\s*(\d+)} $line -> nvars
        regexp {^No\. Points:\s*(\d+)} $line -> npoints
        if {$line eq "Variables:"} { set invars 1 }
    }
    if {![string match -nocase *transient* $plot]} { error "pairscan: $path holds the plot '$plot', not a transient" }
    if {$npoints < 1} { error "pairscan: $path holds no points" }
    if {[llength $vars] / 2 != $nvars} { error "pairscan: $path lists [expr {[llength $vars] / 2}] variables; its header says $nvars" }
    if {$kind eq "Binary:"} {
        set width [expr {[string match *complex* $flags] ? 16 : 8}]
        set want [expr {$offset + $npoints * $nvars * $width}]
        set size [file size $path]
        if {$size < $want} { error "pairscan: $path is cut short ($size bytes; its header needs $want)" }
        if {$size > $want} { error "pairscan: $path holds more than one plot; write one transient a file" }
    } elseif {[regexp -line {^Plotname:} $rest]} {
        error "pairscan: $path holds more than one plot; write one transient a file"
    }
    set nodes {}
    foreach {name type} $vars {
        if {$type ne "voltage"} continue
        regexp {^v\((.*)\)$} $name -> name
        dict set nodes [string tolower $name] 1
    }
    return [dict keys $nodes]
}

# pairscan::addressable NODE: a name that ngspice's expressions take as one vector name.
proc pairscan::addressable {node} {
    return [regexp {^[a-z0-9_#.]+$} $node]
}

# pairscan::measure PAIRS RAWS WORK: run ngspice once on the raw files; return, for each raw file, the list
# of max |v(a) - v(b)| of the pairs, in their order.
proc pairscan::measure {pairs raws work} {
    set lines [list "pairscan: max |v(a) - v(b)| of every MOS terminal pair" ".control" "set numdgt=10"]
    set r 0
    foreach raw $raws {
        incr r
        lappend lines "load [file normalize $raw]"
        set i 0
        foreach p $pairs {
            incr i
            set a [dict get $p a]; set b [dict get $p b]
            set expr [expr {$a eq "0" ? "v($b)" : ($b eq "0" ? "v($a)" : "v($a) - v($b)")}]
            lappend lines "let ps_${r}_$i = vecmax(abs($expr))" "print ps_${r}_$i"
        }
        lappend lines "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    set out [fk::ngspice $work pairscan [join $lines \n]]
    foreach line [split $out \n] {
        if {[regexp -nocase {warning from checkvalid|no such vector} $line]} {
            error "pairscan: ngspice: '[string trim $line]' (see $work/pairscan.log)"
        }
    }
    set values {}
    foreach line [split $out \n] {
        if {[regexp {^ps_(\d+)_(\d+)\s*=\s*(\S+)\s*$} $line -> rr ii v]} { dict set values $rr,$ii $v }
    }
    set result {}
    for {set r 1} {$r <= [llength $raws]} {incr r} {
        set row {}
        for {set i 1} {$i <= [llength $pairs]} {incr i} {
            if {![dict exists $values $r,$i]} {
                error "pairscan: ngspice printed no maximum for pair $i in [lindex $raws $r-1] (see $work/pairscan.log)"
            }
            set v [dict get $values $r,$i]
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v < 0} {
                error "pairscan: pair $i in [lindex $raws $r-1] reads '$v' (see $work/pairscan.log)"
            }
            lappend row $v
        }
        lappend result $row
    }
    return $result
}

# pairscan::scan NETLIST RAWS WORK: the whole scan. Returns a dict: vmax, worst (the pair's dict with
# raw and value added), devices (count by model), npairs, per_raw (max of each raw file), each (A|B -> the
# pair's maximum in each raw file; A before B in string order, ground is 0).
proc pairscan::scan {netlist raws work} {
    if {![llength $raws]} { error "pairscan: no raw file named" }
    set devices [pairscan::devices $netlist $work]
    if {![llength $devices]} { error "pairscan: no MOS device found in $netlist" }
    set pairs [pairscan::pairs $devices]
    if {![llength $pairs]} { error "pairscan: the MOS devices of $netlist have no two terminals on different nodes" }
    set needed {}
    foreach p $pairs {
        foreach n [list [dict get $p a] [dict get $p b]] {
            if {$n eq "0"} continue
            if {![pairscan::addressable $n]} { error "pairscan: node '$n' can't be named in an ngspice expression" }
            dict set needed $n 1
        }
    }
    foreach raw $raws {
        set have [pairscan::raw_nodes $raw]
        set missing {}
        foreach n [dict keys $needed] { if {$n ni $have} { lappend missing $n } }
        if {[llength $missing]} {
            error "pairscan: $raw lacks [llength $missing] node vector(s) of MOS terminals: [join [lrange [lsort $missing] 0 9] {, }] (save every node, or all of these)"
        }
    }
    set table [pairscan::measure $pairs $raws $work]
    set vmax -1; set worst ""; set per_raw {}
    foreach raw $raws row $table {
        set rmax -1
        foreach p $pairs v $row {
            if {$v > $rmax} { set rmax $v }
            if {$v > $vmax} {
                set vmax $v
                set worst [dict merge $p [dict create raw $raw value $v]]
            }
        }
        lappend per_raw $raw $rmax
    }
    set count {}
    foreach dev $devices { dict incr count [dict get $dev model] }
    pairscan::report $work $pairs $raws $table
    set each {}
    set i 0
    foreach p $pairs {
        dict set each [dict get $p a]|[dict get $p b] [lmap row $table {lindex $row $i}]
        incr i
    }
    return [dict create vmax $vmax worst $worst devices $count npairs [llength $pairs] per_raw $per_raw each $each]
}

# pairscan::report WORK PAIRS RAWS TABLE: every pair's maxima, largest first, in WORK/pairs.txt.
proc pairscan::report {work pairs raws table} {
    set rows {}
    set i 0
    foreach p $pairs {
        set vs {}
        foreach row $table { lappend vs [lindex $row $i] }
        lappend rows [list [tcl::mathfunc::max {*}$vs] $vs $p]
        incr i
    }
    set f [open $work/pairs.txt w]
    puts $f "# max |v(a) - v(b)| (V) in [join [lmap r $raws {file tail $r}] {, }]; a b; first device (model, terminals); devices sharing the pair"
    foreach row [lsort -real -decreasing -index 0 $rows] {
        lassign $row m vs p
        puts $f [format "%s  %s %s  %s (%s, %s)  %d" [join [lmap v $vs {format %.4f $v}] " "] \
                     [dict get $p a] [dict get $p b] [dict get $p device] [dict get $p model] [dict get $p terms] [dict get $p count]]
    }
    close $f
}

# pairscan::main ARGV: the command line; prints the figure and comments, or raises an error.
proc pairscan::main {argv} {
    global env
    set dir ""; set netlist ""; set raws {}
    foreach {key value} $argv {
        switch -- $key {
            -dir { set dir $value }
            -netlist { set netlist $value }
            -raw { lappend raws $value }
            default { error "pairscan: unknown option '$key' (options: -dir FOLDER -netlist FILE -raw FILE ...)" }
        }
    }
    if {[llength $argv] % 2} { error "pairscan: option '[lindex $argv end]' has no value" }
    if {$dir eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "pairscan: SIGNOFF_DIR is not set and no -dir given" }
        set dir $env(SIGNOFF_DIR)
    }
    if {$netlist eq ""} { set netlist $dir/run.sp }
    if {![llength $raws]} { set raws [lmap run {a b c d e} {string cat $dir/ovp_ $run .raw}] }
    set result [pairscan::scan $netlist $raws $dir/pairscan]
    set w [dict get $result worst]
    set kinds [join [lmap {m n} [dict get $result devices] {string cat "$n $m"}] {, }]
    puts "* pairscan: [dict get $result npairs] terminal pairs of $kinds, over [llength $raws] raw file(s); every pair in [file join $dir pairscan pairs.txt]"
    foreach {raw m} [dict get $result per_raw] { puts [format "* pairscan: largest pair in %s: %.4f V" [file tail $raw] $m] }
    puts [format "* worst pair: %s to %s, %.4f V, in %s; device %s (%s), terminals %s" [dict get $w a] [dict get $w b] \
              [dict get $w value] [file tail [dict get $w raw]] [dict get $w device] [dict get $w model] [dict get $w terms]]
    puts [format "vpair_max_v = %.6g" [dict get $result vmax]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pairscan::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
