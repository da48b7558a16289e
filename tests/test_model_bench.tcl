# Deck writing and figures of the model bench, benches/model/run.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root benches model run.tcl]

# A project copy under folders with capitals, holding what the drive needs
proc caps_project {} {
    set project [file join $::tests::root build tests copies CapsDir Watcds]
    file delete -force $project
    file mkdir [file join $project build] [file join $project benches include]
    set vvp [file join $::tests::root build sequencer_short.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing; run make all"
    }
    file copy $vvp [file join $project build]
    foreach name {drive4_short.inc supplies.inc} {
        file copy [file join $::tests::root benches include $name] [file join $project benches include]
    }
    set bench::root $project
    set bench::dir [file join $project build sim Model_Run]
    file mkdir $bench::dir
    return $project
}

# The sequencer releases the row reset and selects the row one clock after
# the start pulse, at 50 ns plus the bridges' 0.2 ns.
proc tiny_deck {project} {
    set path [file join $bench::dir tiny.sp]
    set channel [open $path w]
    puts $channel "watcds model bench test: the sequencer through d_cosim from a folder with capitals"
    puts $channel ".param vdd=3.3 vdd_logic=1.2"
    puts $channel ".include [file join $bench::dir drive4_short.inc]"
    puts $channel ".include [file join $project benches include supplies.inc]"
    puts $channel {VSTART start 0 PWL(0 0 40n 0 40.1n {vdd_logic} 60n {vdd_logic} 60.1n 0)
.control
set num_threads=1
tran 0.1n 120n
let t = -1
meas tran t when v(d_rsel)=0.6 rise=1
if t < 0
  echo "tiny: the row select did not rise"
  quit 1
end
echo "row_select $&t"
quit 0
.endc
.end}
    close $channel
    return $path
}

test write_drive-link {the sequencer is named through a lowercase link in the run folder} -body {
    set project [caps_project]
    set drive [bench::write_drive drive4_short.inc]
    set channel [open $drive r]
    set text [read $channel]
    close $channel
    regexp {sim_args=\["([^"]+)"\]} $text -> named
    list $named [file normalize [file join $bench::dir $named]] \
        [file readlink [file join $bench::dir cosim_sequencer_short.vvp]]
} -match glob -result {./cosim_sequencer_short.vvp */CapsDir/Watcds/build/sim/Model_Run/cosim_sequencer_short.vvp */CapsDir/Watcds/build/sequencer_short.vvp}

test write_drive-ngspice {ngspice runs the sequencer from a project under capitals} -body {
    set project [caps_project]
    bench::write_drive drive4_short.inc
    set log [bench::run_deck [tiny_deck $project]]
    lindex [fit::tagged_lines $log row_select 1 1] 0
} -match near -result {{~ 50.3e-9 0 0.2e-9}}

test write_drive-no_sequencer {a missing sequencer build must fail} -body {
    set project [caps_project]
    file delete [file join $project build sequencer_short.vvp]
    bench::write_drive drive4_short.inc
} -returnCodes error -match glob -result {*sequencer_short.vvp is missing*}

test write_drive-no_root {a drive that names no sequencer under $ROOT must fail} -body {
    set project [caps_project]
    set path [file join $project benches include drive4_short.inc]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{$ROOT/} {/opt/}} $text]
    close $channel
    bench::write_drive drive4_short.inc
} -returnCodes error -match glob -result {*names no sequencer*}

# Agreement figures
# Against the transistors the model's first eight reads differ by at most
# 5.0 mV in the output (read 3), 3.0 mV in read 1 (read 3) and 3.5 mV in
# read 2 (read 5). The knee read differs by 10 mV in the output and in read 1,
# and must count in none of those three.
proc compare_case {model_log transistor_log} {
    set model [bench::model_log_reads [tests::case_path model_compare $model_log] 12]
    set transistor [bench::transistor_reads [tests::case_path model_compare $transistor_log] 9]
    list $model $transistor
}

proc agreement_figures {figures} {
    lmap name {error_mv error_read read1_error_mv read1_error_read read2_error_mv read2_error_read
               knee_error_mv} {dict get $figures $name}
}

test agreement-known {known worst differences and the knee} -body {
    lassign [compare_case model_run.log compare.log] model transistor
    agreement_figures [bench::agreement $model $transistor 8 8]
} -match near -result {{~ 5.0 1e-6} 3 {~ 3.0 1e-6} 3 {~ 3.5 1e-6} 5 {~ 10.0 1e-6}}

test agreement-swapped {the model and the transistors in the other order} -body {
    lassign [compare_case model_run.log compare.log] model transistor
    agreement_figures [bench::agreement $transistor $model 8 8]
} -match near -result {{~ 5.0 1e-6} 3 {~ 3.0 1e-6} 3 {~ 3.5 1e-6} 5 {~ 10.0 1e-6}}

test agreement-reads {reads in mV, the output as read 1 minus read 2} -body {
    lassign [compare_case model_run.log compare.log] model transistor
    concat [lindex $transistor 8] [lindex $model 5]
} -match near -result {{~ 2100 1e-9} {~ 1506 1e-9} {~ 594 1e-9} {~ 2000 1e-9} {~ 1508.5 1e-9} {~ 491.5 1e-9}}

test agreement-no_knee {reads that stop before the knee must fail} -body {
    lassign [compare_case model_run.log compare.log] model transistor
    bench::agreement $model [lrange $transistor 0 7] 8 8
} -returnCodes error -match glob -result {*hold no knee read 8*}

test agreement-short {eight transistor reads where nine are expected must fail} -body {
    compare_case model_run.log compare_short.log
} -returnCodes error -match glob -result {*8 transistor_read lines, expected 9*}

test agreement-garbled {a garbled model read must fail} -body {
    compare_case model_run_garbled.log compare.log
} -returnCodes error -match glob -result {*1.50x1000*}

test agreement-missing {a missing model log must fail} -body {
    compare_case absent.log compare.log
} -returnCodes error -match glob -result {*absent.log: cannot open*}

test exposure_parameters-frames {three frames, the knee first in the third} -body {
    bench::exposure_parameters
} -result {.param xa0=0 xa1=0.18 xa2=0.36 xa3=0.54 xb0=0.72 xb1=0.90 xb2=0 xb3=0.36 xc0=1.1 xc1=0 xc2=0 xc3=0}

cleanupTests
