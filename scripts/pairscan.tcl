# pairscan.tcl: the ovp bench's terminal-pair scan (row stress, ovp.vpair_max_v).
# The largest voltage between any two terminals of any MOS device, bulks included, over the whole of every
# transient the deck wrote. The devices come from the netlist as run: the deck (run.sp) and what it includes
# (cells.spice) are read, the hierarchy is flattened from the deck's top-level instances down to the kit's MOS
# devices, each terminal is named as ngspice names the node in the raw file (xh.xr.x1.p; ground is 0 or gnd),
# the pairs are formed (d g s b: 6 a device, a pair on one node dropped, shared pairs counted once), and one
# ngspice run loads the raw files and prints max |v(a) - v(b)| of each pair in each file.
#
# As the bench's post script (project root, SIGNOFF_DIR = the run folder):
#     tclsh scripts/pairscan.tcl
# reads $SIGNOFF_DIR/run.sp, $SIGNOFF_DIR/ovp_a.raw and ovp_b.raw, works in $SIGNOFF_DIR/pairscan/ and prints
#     vpair_max_v = X
# and comment lines naming the worst pair, its device and its run. Elsewhere:
#     tclsh scripts/pairscan.tcl -dir FOLDER ?-netlist FILE? ?-raw FILE ...?
# Besides the four kit MOS devices, the kit's MOS varactor and clamps (every pair of their terminals) and any
# plain M line count as MOS devices. A missing netlist or raw file, a node the raw file lacks, a line that can't be read, an unknown
# subcircuit or a netlist with no MOS device is an error (non-zero exit), never a zero.
package require Tcl 8.6

namespace eval pairscan {
    # The kit's MOS devices and their terminals, in the order the netlist gives them (the kit's .subckt lines).
    variable mos {
        sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b} sg13_hv_nmos {d g s b} sg13_hv_pmos {d g s b}
    }
    # The kit's other devices built on MOS gates (a varactor, ESD clamps): scanned the same way, every pair
    # of their terminals, so that a bank or clamp made of them is not left out.
    variable mos_based {
        sg13_hv_svaricap {g1 w g2 bn} nmoscl_2 {vdd vss} nmoscl_4 {vdd vss}
    }
    # Dot-commands that do not bear on the hierarchy.
    variable ignored_dots {
        .param .params .model .option .options .temp .save .ic .nodeset .tran .op .dc .ac .noise .meas
        .measure .func .csparam .print .plot .width .probe .four .sens .tf .pz .disto .sp .title
    }
}

# pairscan::kit_devices: the names of the subcircuits the kit's model files define (leaves here).
proc pairscan::kit_devices {} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "pairscan: PDK_ROOT is not set (the kit's device names come from its model files)" }
    set folder $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set files [glob -nocomplain -directory $folder *.lib]
    if {![llength $files]} { error "pairscan: no model files in $folder" }
    set names {}
    foreach path $files {
        set f [open $path]; set text [read $f]; close $f
        foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            dict set names [string tolower $name] 1
        }
    }
    foreach {name -} [concat $pairscan::mos $pairscan::mos_based] {
        if {![dict exists $names $name]} { error "pairscan: the kit's model files define no '$name'" }
    }
    return $names
}

# pairscan::is_model_file PATH: is PATH one of the kit's model files (not read for the hierarchy)?
proc pairscan::is_model_file {path} {
    return [string match */libs.tech/ngspice/models/* [file normalize $path]]
}

# pairscan::lines PATH TOP: the logical lines of a netlist file and the files it includes, each
# {file line text}: continuation lines joined, comments and the .control block dropped, the title line of
# the top file skipped, reading stopped at .end.
proc pairscan::lines {path {top 1} {depth 0}} {
    if {$depth > 20} { error "pairscan: .include nested more than 20 deep at $path" }
    if {![file readable $path]} { error "pairscan: netlist file $path is missing" }
    set f [open $path]; set text [read $f]; close $f
    set out {}
    set n 0
    set incontrol 0
    foreach raw [split $text \n] {
        incr n
        if {$top && $n == 1} continue
        set line [string trimright $raw "\r"]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {;.*$} $line "" line
        regsub {\s\$\s.*$} $line "" line
        set lower [string tolower [string trim $line]]
        if {$incontrol} {
            if {[regexp {^\.endc\M} $lower]} { set incontrol 0 }
            continue
        }
        if {[regexp {^\.control\M} $lower]} { set incontrol 1; continue }
        if {[string index $lower 0] eq "+"} {
            if {![llength $out]} { error "pairscan: $path:$n: a continuation line with no line before it" }
            set last [lindex $out end]
            lset out end 2 "[lindex $last 2] [string range [string trim $line] 1 end]"
            continue
        }
        if {[regexp {^\.end$} $lower]} break
        lappend out [list $path $n [string trim $line]]
    }
    if {$incontrol} { error "pairscan: $path: .control with no .endc" }
    # Includes are expanded after joining, so that a '+' never continues across files.
    set expanded {}
    foreach item $out {
        lassign $item file num line
        if {[regexp -nocase {^\.inc(?:l|lude)?\s+(.+)$} $line -> target]} {
            set target [string trim $target "\"' "]
            if {[file pathtype $target] ne "absolute"} { set target [file join [file dirname $path] $target] }
            if {[pairscan::is_model_file $target]} continue
            lappend expanded {*}[pairscan::lines $target 0 [expr {$depth + 1}]]
            continue
        }
        lappend expanded $item
    }
    return $expanded
}

# pairscan::tokens TEXT: the words of a line, lower case, with 'k = v' closed up to 'k=v' and a
# {...} or quoted group kept in one word.
proc pairscan::tokens {text} {
    set text [string tolower $text]
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {(?:\{[^{}]*\}|'[^']*'|"[^"]*"|[^\s\{'"])+} $text]
}

# pairscan::parse PATH: the netlist as a dict: subckts (NAME -> {ports P body B where W}), top (instances),
# globals. An instance is {name NAME kind x|m sub SUB nodes NODES where FILE:LINE}.
proc pairscan::parse {path} {
    set subckts {}
    set top {}
    set globals {}
    set current ""
    foreach item [pairscan::lines $path] {
        lassign $item file num line
        set where $file:$num
        set words [pairscan::tokens $line]
        set head [lindex $words 0]
        set first [string index $head 0]
        if {$first eq "."} {
            switch -- $head {
                .subckt {
                    if {$current ne ""} { error "pairscan: $where: .subckt inside .subckt [dict get $current name] (nested definitions are not read)" }
                    if {[llength $words] < 2} { error "pairscan: $where: can't parse '$line': .subckt with no name" }
                    set ports {}
                    foreach w [lrange $words 2 end] {
                        if {$w eq "params:" || [string first = $w] >= 0} break
                        lappend ports $w
                    }
                    set current [dict create name [lindex $words 1] ports $ports body {} where $where]
                }
                .ends {
                    if {$current eq ""} { error "pairscan: $where: .ends with no .subckt" }
                    set name [dict get $current name]
                    if {[llength $words] > 1 && [lindex $words 1] ne $name} {
                        error "pairscan: $where: '.ends [lindex $words 1]' closes .subckt $name"
                    }
                    set def [dict create ports [dict get $current ports] body [dict get $current body] \
                                 where [dict get $current where]]
                    if {[dict exists $subckts $name]} {
                        set old [dict get $subckts $name]
                        if {[dict get $old ports] ne [dict get $def ports] || [pairscan::bare [dict get $old body]] ne [pairscan::bare [dict get $def body]]} {
                            error "pairscan: $where: subcircuit $name defined twice, differently (first at [dict get $old where])"
                        }
                    } else {
                        dict set subckts $name $def
                    }
                    set current ""
                }
                .global {
                    foreach w [lrange $words 1 end] { lappend globals $w }
                }
                .lib {
                    # '.lib FILE SECTION' loads models; a section's own definition is not expected here
                    if {[llength $words] < 3} { error "pairscan: $where: can't parse '$line': a .lib section definition" }
                }
                .if - .elseif - .else - .endif {
                    error "pairscan: $where: $head: a hierarchy chosen by parameters is not read"
                }
                default {
                    if {$head ni $pairscan::ignored_dots} { error "pairscan: $where: can't parse '$line': unknown command $head" }
                }
            }
            continue
        }
        if {![regexp {^[a-z]} $first]} { error "pairscan: $where: can't parse '$line'" }
        set inst ""
        switch -- $first {
            x {
                set pos {}
                foreach w [lrange $words 1 end] {
                    if {$w eq "params:" || [string first = $w] >= 0} break
                    lappend pos $w
                }
                if {![llength $pos]} { error "pairscan: $where: can't parse '$line': an instance with no subcircuit" }
                set inst [dict create name $head kind x sub [lindex $pos end] nodes [lrange $pos 0 end-1] where $where]
            }
            m {
                if {[llength $words] < 6} { error "pairscan: $where: can't parse '$line': a MOS line needs 4 nodes and a model" }
                set inst [dict create name $head kind m sub [lindex $words 5] nodes [lrange $words 1 4] where $where]
            }
            n {
                error "pairscan: $where: '$head' is a compiled-model device; pairscan can't tell its terminals"
            }
        }
        if {$inst eq ""} continue
        if {$current ne ""} {
            dict lappend current body $inst
        } else {
            lappend top $inst
        }
    }
    if {$current ne ""} { error "pairscan: .subckt [dict get $current name] at [dict get $current where] has no .ends" }
    return [dict create subckts $subckts top $top globals $globals]
}

# pairscan::bare BODY: a subcircuit body without its line positions (to compare two definitions).
proc pairscan::bare {body} {
    set out {}
    foreach inst $body { lappend out [dict remove $inst where] }
    return $out
}

# pairscan::flatten NETLIST KIT: every MOS device under the top-level instances, each
# {path PATH model MODEL terminals {T NODE ...}} with nodes named as in the raw file (ground is 0).
proc pairscan::flatten {netlist kit} {
    set devices {}
    set globals [dict get $netlist globals]
    foreach inst [dict get $netlist top] {
        pairscan::walk $netlist $kit $inst {} {} $globals devices 0
    }
    return $devices
}

proc pairscan::node {n prefix map globals} {
    if {$n in {0 gnd}} { return 0 }
    if {[dict exists $map $n]} { return [dict get $map $n] }
    if {$n in $globals} { return $n }
    if {$prefix eq ""} { return $n }
    return $prefix.$n
}

proc pairscan::walk {netlist kit inst prefix map globals var depth} {
    upvar 1 $var devices
    if {$depth > 50} { error "pairscan: [dict get $inst where]: hierarchy deeper than 50 (a subcircuit that calls itself?)" }
    set name [dict get $inst name]
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set nodes {}
    foreach n [dict get $inst nodes] { lappend nodes [pairscan::node $n $prefix $map $globals] }
    set sub [dict get $inst sub]
    set where [dict get $inst where]
    if {[dict get $inst kind] eq "m"} {
        lappend devices [dict create path $path model $sub terminals [list d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3]] where $where]
        return
    }
    set known [dict merge $pairscan::mos $pairscan::mos_based]
    if {[dict exists $known $sub]} {
        set names [dict get $known $sub]
        if {[llength $nodes] != [llength $names]} {
            error "pairscan: $where: $name calls $sub with [llength $nodes] nodes; it has [llength $names] ($names)"
        }
        set terminals {}
        foreach t $names n $nodes { lappend terminals $t $n }
        lappend devices [dict create path $path model $sub terminals $terminals where $where]
        return
    }
    set subckts [dict get $netlist subckts]
    if {[dict exists $subckts $sub]} {
        set def [dict get $subckts $sub]
        set ports [dict get $def ports]
        if {[llength $ports] != [llength $nodes]} {
            error "pairscan: $where: $name calls $sub with [llength $nodes] nodes; it has [llength $ports] ([dict get $def where])"
        }
        set inner {}
        foreach p $ports n $nodes { dict set inner $p $n }
        foreach child [dict get $def body] {
            pairscan::walk $netlist $kit $child $path $inner $globals devices [expr {$depth + 1}]
        }
        return
    }
    if {[dict exists $kit $sub]} return
    error "pairscan: $where: $name calls subcircuit '$sub', defined neither in the netlist nor in the kit"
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
    global env
    file mkdir $work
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
    set deck $work/pairscan.cir
    set f [open $deck w]; puts $f [join $lines \n]; close $f
    set f [open $work/.spiceinit w]; puts $f "set num_threads=1"; close $f
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
    set env(SPICE_USERINIT_DIR) $work
    set code [catch {exec ngspice -b $deck 2>@1} out]
    if {$saved eq ""} { unset env(SPICE_USERINIT_DIR) } else { set env(SPICE_USERINIT_DIR) $saved }
    set f [open $work/pairscan.log w]; puts $f $out; close $f
    if {$code} { error "pairscan: ngspice failed on $deck (see $work/pairscan.log): [lindex [split $out \n] end]" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|warning from checkvalid|no such vector} $line]} {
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
    set kit [pairscan::kit_devices]
    set devices [pairscan::flatten [pairscan::parse $netlist] $kit]
    if {![llength $devices]} { error "pairscan: no MOS device found under the top-level instances of $netlist" }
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
    if {![llength $raws]} { set raws [list $dir/ovp_a.raw $dir/ovp_b.raw] }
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
