#!/usr/bin/env tclsh
# Datasheet curves from the tt runs of `make datasheet-runs`, drawn by gnuplot into doc/

source [file join [file dirname [info script]] .. scripts measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build datasheet]
set doc  [file join $root doc]

# A row's own conditions name the run folder (tt_temp_85 for noise, a sample for
# fpn), so the folder is a pattern that must match exactly once.
proc run_file {bench name {folder tt*}} {
    set paths [glob -nocomplain [file join $::runs $bench spec $bench $folder $name]]
    if {[llength $paths] != 1} {
        error "expected one $name under $::runs/$bench, found [llength $paths]; run make datasheet-runs first"
    }
    set ::point($bench) [file tail [file dirname [lindex $paths 0]]]
    return [lindex $paths 0]
}

proc caption {bench} {
    return "signoff sim signoff/watcds.toml $bench --corner tt ($::point($bench)) at $::commit"
}

proc gnuplot {name script} {
    set header "set terminal pngcairo size 640,400 font 'sans,9'\nset output '[file join $::doc $name.png]'\nset grid\n"
    set path [file join $::runs $name.gp]
    set channel [open $path w]
    puts $channel $header$script
    close $channel
    exec gnuplot $path
    puts "plots: doc/$name.png"
}

set commit_file [file join $runs commit]
if {![file exists $commit_file]} {
    puts stderr "plots: $commit_file is missing; run make datasheet-runs first"
    exit 1
}
set commit [string trim [read [set channel [open $commit_file]]]][close $channel]

# DDS output against exposure, with the line behind the swing
proc plot_transfer {} {
    set path [run_file linearity linearity.dat]
    lassign [measure::read_table $path 2] exposures outputs
    set line [measure::swing_line $exposures $outputs 0.01]
    set last [lindex [lsort -real $exposures] [expr {[dict get $line points] - 1}]]
    gnuplot transfer [format {
    set title "DDS output against exposure (schematic and extracted strip, 3.0 V)\n%s" noenhanced
    set xlabel "exposure (multiples of the saturation charge)"
    set ylabel "read 1 minus read 2 (mV)"
    set key left top
    set arrow from %g, graph 0 to %g, graph 1 nohead dashtype 2
    plot '%s' using 1:($2*1000) with linespoints pointtype 7 pointsize 0.6 title "linearity bench", \
         [0:%g] (%g + %g*x)*1000 with lines linewidth 2 title "best-fit line, swing %.0f mV within 1%%"
    } [caption linearity] $last $last $path $last \
        [dict get $line intercept] [dict get $line slope] [expr {[dict get $line swing] * 1e3}]]
}

# column FPN with and without the crowbar step
proc plot_fpn {} {
    set path [run_file fpn fpn.dat tt*_sample_1]
    lassign [measure::read_table $path 3] columns first second
    set mean_first [expr {[tcl::mathop::+ {*}$first] / [llength $first]}]
    set dds [lmap a $first b $second {expr {$a - $b}}]
    set mean_dds [expr {[tcl::mathop::+ {*}$dds] / [llength $dds]}]
    set table [file join $::runs fpn_columns.dat]
    set channel [open $table w]
    foreach k $columns a $first d $dds {
        puts $channel [format "%d %.6g %.6g" [expr {int($k)}] [expr {($a - $mean_first) * 1e3}] [expr {($d - $mean_dds) * 1e3}]]
    }
    close $channel
    set limit 0.5
    foreach a $first d $dds {
        set limit [expr {max($limit, 1.2e3 * abs($a - $mean_first), 1.2e3 * abs($d - $mean_dds))}]
    }
    gnuplot fpn [format {
    set title "Dark column FPN, 16 Monte Carlo columns, 3.0 V (extracted strip)\n%s" noenhanced
    set xlabel "column"
    set ylabel "deviation from the row mean (mV)"
    set style data histogram
    set style histogram clustered gap 1
    set style fill solid 0.8
    set yrange [-%g:%g]
    set key left top
    plot '%s' using 2:xtic(1) title sprintf("read 1 alone, sigma %.2f mV", %g), \
         '' using 3 title sprintf("read 1 minus read 2, sigma %.2f mV", %g)
    } [caption fpn] $limit $limit $table [expr {[measure::sigma $first] * 1e3}] [expr {[measure::sigma $first] * 1e3}] \
        [expr {[measure::sigma $dds] * 1e3}] [expr {[measure::sigma $dds] * 1e3}]]
}

# the two reads of one column around its crowbar
proc plot_reads {} {
    set path [run_file channel channel_out.dat]
    lassign [measure::read_table $path 8] times outs - - - selects
    set start {}
    foreach t $times select $selects {
        if {$select > 0.6} {
            set start [expr {$t * 1e9}]
            break
        }
    }
    if {$start eq {}} {
        error "$path: sel2 never rises"
    }
    gnuplot reads [format {
    set title "Column 2 (0.6 of saturation), first frame, tt (extracted strip)\n%s" noenhanced
    set xlabel "time (ns)"
    set ylabel "out (V)"
    set y2label "control (V)"
    set ytics nomirror
    set y2tics
    set y2range [-0.2:6]
    set xrange [%g:%g]
    set key left top
    plot '%s' using ($1*1e9):2 axes x1y1 with lines linewidth 2 title "out", \
         '' using ($3*1e9):4 axes x1y2 with lines title "strobe", \
         '' using ($5*1e9):($6+1.5) axes x1y2 with lines title "sel2 (offset 1.5 V)", \
         '' using ($7*1e9):($8+3) axes x1y2 with lines title "cb2 (offset 3 V)"
    } [caption channel] [expr {$start - 20}] [expr {$start + 220}] $path]
}

# read-path noise and the weight of the two reads
proc plot_noise {} {
    set path [run_file noise noise_read.dat]
    gnuplot noise [format {
    set title "Output noise density of the read path at 85 C and its DDS weight (schematic)\n%s" noenhanced
    set logscale xy
    set xlabel "frequency (Hz)"
    set ylabel "noise density (nV/rtHz)"
    set format x "10^{%%L}"
    set key left bottom
    set xrange [1e3:1e9]
    set yrange [0.1:1000]
    set format y "%%g"
    T = 100e-9
    plot '%s' using 1:($2*1e9) with lines linewidth 2 title "read path, one read", \
         '' using 1:($2*1e9*2*abs(sin(pi*$1*T))) with lines title "weighted by 2|sin(pi f T)|, T = 100 ns"
    } [caption noise] $path]
}

# subtractor loop gain at the dark point
proc plot_loop_gain {} {
    set path [run_file ota_ac loop_dark.dat]
    gnuplot loop_gain [format {
    set title "Subtractor loop gain on the real read path, dark point, tt (extracted strip, schematic OTA)\n%s" noenhanced
    set logscale x
    set xlabel "frequency (Hz)"
    set ylabel "loop gain (dB)"
    set y2label "phase (deg)"
    set ytics nomirror
    set y2tics
    set format x "10^{%%L}"
    set xrange [1e3:1e9]
    set yrange [-40:60]
    set y2range [-200:20]
    set key right top
    plot '%s' using 1:2 axes x1y1 with lines linewidth 2 title "magnitude", \
         '' using 3:4 axes x1y2 with lines title "phase"
    } [caption ota_ac] $path]
}

# Each plot is tried, so one missing run does not hide the others, and any failure fails the script.
set failed 0
foreach name {transfer fpn reads noise loop_gain} {
    if {[catch plot_$name message]} {
        puts stderr "plots: $name: $message"
        incr failed
    }
}
exit [expr {$failed > 0}]
