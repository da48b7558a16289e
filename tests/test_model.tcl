# The channel model through its runner, build/model_run.vvp from make

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# Photocurrents of x times 14 fC over the 4 us window, frame 1 then frame 2
set currents {0,3.5e-10,8.75e-10,1.4e-9;1.75e-9,2.1e-9,0,7e-10}

# Returns {exit_code output} of one model run
proc run_model {case {currents_text {}} {starts 40,6000}} {
    if {$currents_text eq {}} {
        set currents_text $::currents
    }
    set vvp [file join $::tests::root build model_run.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing; run make all"
    }
    set command [list vvp -n $vvp +params=[tests::case_path $case model.params] \
                     +photocurrents=$currents_text +starts_ns=$starts]
    if {[catch {exec {*}$command 2>@1} output options]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# read1, read2 and dds_mv of each read line, in order
proc reads {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^read frame=\d+ column=\d+ read1=(\S+) read2=(\S+) dds_mv=(\S+)$} \
                 $line -> read1 read2 dds]} {
            lappend values $read1 $read2 $dds
        }
    }
    return $values
}

# Unit gains and a 14 fF photodiode, so x reads as x volts in both frames
test model-linear {eight reads of a linear channel} -body {
    lassign [run_model model_params_linear] code output
    list $code {*}[lmap {read1 read2 dds} [reads $output] {set dds}]
} -match near -result {0 {~ 0 0 1e-3} {~ 100 1e-5} {~ 250 1e-5} {~ 400 1e-5}
    {~ 500 1e-5} {~ 600 1e-5} {~ 0 0 1e-3} {~ 200 1e-5}}

# With 1% of CR's step at the reset sample reaching CS, frame 1 reads 14 mV
# low (CR steps from 0 V to 1.4 V) and frame 2 moves by 0.005 V per volt of
# frame 1's output, because CR steps from frame 1's crowbar level.
test model-coupling {CR's step at its sample couples into CS} -body {
    lassign [run_model model_params_coupling] code output
    list $code {*}[lmap {read1 read2 dds} [reads $output] {set dds}]
} -match near -result {0 {~ -14 1e-4} {~ 86 1e-4} {~ 236 1e-4} {~ 386 1e-4}
    {~ 500.07 1e-4} {~ 599.57 1e-4} {~ -1.18 1e-4} {~ 198.07 1e-4}}

test model-crowbar {read 2 of the linear channel sits at VREF} -body {
    lassign [run_model model_params_linear] code output
    lsort -unique [lmap {read1 read2 dds} [reads $output] {set read2}]
} -result {1.500000}

# Column 1 reads 0.1 V from VREF, one pole of 30 ns: read 1 is 0.1 (1 - e^-3)
# after 90 ns. The crowbar comes 100 ns after the select, so read 2 starts
# from 0.1 (1 - e^-10/3) and falls for 90 ns.
test model-settling {30 ns output pole} -body {
    lassign [run_model model_params_slow] code output
    lrange [reads $output] 3 5
} -match near -result {{~ 1.595021 0 2e-6} {~ 1.504801 0 2e-6} {~ 90.220 0 2e-3}}

test model-missing {a parameter left out} -body {
    run_model model_params_missing
} -match glob -result {1 *crowbar_weight is missing*}

test model-unknown {} -body {
    run_model model_params_unknown
} -match glob -result {1 *unknown parameter crowbar_width*}

test model-garbled {} -body {
    run_model model_params_garbled
} -match glob -result {1 *1.0.2 is not a number*}

test model-twice {a parameter given twice} -body {
    run_model model_params_twice
} -match glob -result {1 *col_floor given twice*}

test model-no_file {} -body {
    run_model model_params_absent
} -match glob -result {1 *cannot open parameter file*}

test model-short_frame {three photocurrents for four columns} -body {
    run_model model_params_linear {0,1e-9,2e-9;0,0,0,0}
} -match glob -result {1 *frame 1 has 3 photocurrents, not 4*}

test model-frames {two photocurrent sets for one start} -body {
    run_model model_params_linear $::currents 40
} -match glob -result {1 *photocurrents do not match 1 frames*}

cleanupTests
