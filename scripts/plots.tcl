# -----------------------------------------------------------------------------
# plots.tcl  the datasheet's typical curves with gnuplot
# -----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set data $root/build/sweeps
set doc $root/doc

# gnuplot from Debian's packages where it is missing
if {[auto_execok gnuplot] eq ""} {
    exec apt-get update -qq >@ stdout 2>@ stderr
    exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >@ stdout 2>@ stderr
}
if {![file exists $data/vout_power.dat]} { error "no sweeps in $data: run make sweeps first" }

# plot NAME TITLE BODY: doc/NAME.png from the gnuplot lines BODY, the run that made the data in the title
proc plot {name title body} {
    global data doc
    set script "set terminal png size 760,440 font ',10'
set output '$doc/$name.png'
set title \"$title\\n(make sweeps, build/sweeps)\"
set grid
set key bottom right
cd '$data'
$body
"
    set f [open $data/$name.gp w]; puts $f $script; close $f
    exec gnuplot $data/$name.gp 2>@1
    if {[file size $doc/$name.png] > 100000} { error "$name.png is over 100 kB" }
    puts "wrote doc/$name.png"
}

plot vout_power "VOUT against available power, 915 MHz, typ: model; points: transistors, stage and limiter extracted" {
set xlabel 'available power (dBm)'
set ylabel 'VOUT (V)'
plot 'vout_power.dat' using 1:2 with lines title '0 uA', \
     '' using 1:3 with lines title '4 uA', \
     '' using 1:4 with lines title '15 uA', \
     'checks_power.dat' using 1:2 with points pt 7 title 'transistors, 4 uA'
}

plot eff_power "Efficiency against available power, VOUT held at 0.8 V, model, typ" {
set xlabel 'available power (dBm)'
set ylabel 'efficiency (%)'
set key top left
plot 'eff_power.dat' using 1:2 with lines title 'model'
}

plot vout_freq "VOUT against frequency, -15 dBm, 4 uA, typ: model; points: transistors, stage and limiter extracted" {
set xlabel 'frequency (MHz)'
set ylabel 'VOUT (V)'
set arrow from 868, graph 0 to 868, graph 1 nohead dt 2
set arrow from 915, graph 0 to 915, graph 1 nohead dt 2
plot 'vout_freq.dat' using 1:2 with lines title 'model', \
     'checks_freq.dat' using 1:2 with points pt 7 title 'transistors'
}

plot coldstart "Cold start at -15 dBm, 4 uA switched on by PG, typ: transistors (stage and limiter extracted) and model" {
set xlabel 'time (us)'
set ylabel 'V'
plot 'coldstart_tr.dat' using 1:2 with lines title 'VOUT, transistors', \
     '' using 1:3 with lines title 'PG, transistors', \
     'coldstart_model.dat' using 1:2 with lines dt 2 title 'VOUT, model'
}

plot pg_corners "Power-good on a 1 mV/us ramp up and down, detector alone, schematic" {
set xlabel 'VOUT (V)'
set ylabel 'PG (V)'
set key top left
set xrange [0.45:0.75]
plot 'pg_typ.dat' using 2:3 with lines title 'typ', \
     'pg_slow_cold.dat' using 2:3 with lines title 'slow_cold', \
     'pg_fast_hot.dat' using 2:3 with lines title 'fast_hot'
}

plot limiter_taps "Limiter current against rail at each strap, typ, limiter extracted" {
set xlabel 'VOUT (V)'
set ylabel 'limiter current (A)'
set logscale y
set key top left
plot 'lim_open.dat' using 1:2 with lines title 'open (default)', \
     'lim_tapa_vout.dat' using 1:2 with lines title 'TAPA to VOUT', \
     'lim_tapb_vout.dat' using 1:2 with lines title 'TAPB to VOUT', \
     'lim_tapa_gnd.dat' using 1:2 with lines title 'TAPA to GND', \
     'lim_tapb_gnd.dat' using 1:2 with lines title 'TAPB to GND', \
     'lim_tapa_tapb.dat' using 1:2 with lines title 'TAPA to TAPB'
}
