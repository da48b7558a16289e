#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow on ihp-sg13g2

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]
source [file join $root scripts logic_runs.tcl]

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

# sensor width and frame timing, from the Makefile's list of variants
set parameters {}
foreach setting $argv {
    if {![regexp {^(N_COLS|INT_CYCLES|SCAN_HOLD)=(\d+)$} $setting -> name value]} {
        fail "expected N_COLS=, INT_CYCLES= and SCAN_HOLD= settings, got \"$setting\""
    }
    dict set parameters $name $value
}
if {[dict size $parameters] != 3} {
    fail "usage: tclsh flow/sequencer.tcl N_COLS=N INT_CYCLES=N SCAN_HOLD=N (make flow passes them)"
}
set period_ns 10.0
set port_fraction 0.2
set derate_early 0.95
set derate_late 1.05

# flow and work folders
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set flow_home $::env(FLOW_HOME)
}
if {![file readable [file join $flow_home Makefile]]} {
    fail "no OpenROAD flow Makefile under $flow_home"
}
set platform_dir [file join $flow_home platforms ihp-sg13g2]
foreach lib {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
    if {![file readable [file join $platform_dir lib $lib]]} {
        fail "missing Liberty $lib in $platform_dir"
    }
}

# power corners, from the kit itself
# The kit's Liberty is newer than the platform's copy, and OpenSTA wants the
# corners of one session from one release, so all three come from the kit.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set power_corners {}
foreach {corner lib} {
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    set path [file join $kit_cells lib $lib]
    if {![file readable $path]} {
        fail "missing Liberty $path"
    }
    dict set power_corners $corner $path
}
set cell_models [lmap file {sg13g2_stdcell.v sg13g2_udp.v} {file join $kit_cells verilog $file}]
foreach tool {openroad iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}

set work [file join $root build flow]
set variant [format c%d_i%d_h%d [dict get $parameters N_COLS] \
    [dict get $parameters INT_CYCLES] [dict get $parameters SCAN_HOLD]]

# The flow's make rules do not depend on config.mk, so a changed setting would
# leave stale stages behind. Every run starts from an empty variant instead.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder ihp-sg13g2 sequencer $variant]
}
set settings [file join $work $variant]
file mkdir $settings

# constraints
set sdc_path [file join $settings sequencer.sdc]
set port_delay [expr {$period_ns * $port_fraction}]
set channel [open $sdc_path w]
puts $channel "# Written by flow/sequencer.tcl
current_design sequencer

create_clock -name clk -period $period_ns \[get_ports clk\]
set_clock_uncertainty -setup 0.2 \[get_clocks clk\]
set_clock_uncertainty -hold 0.05 \[get_clocks clk\]

set inputs \[delete_from_list \[all_inputs\] \[get_ports clk\]\]
set_input_delay $port_delay -clock clk \$inputs
set_output_delay $port_delay -clock clk \[all_outputs\]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X \$inputs
set_load 0.01 \[all_outputs\]

set_timing_derate -early $derate_early
set_timing_derate -late $derate_late"
close $channel

# flow settings
set config_path [file join $settings config.mk]
set channel [open $config_path w]
puts $channel "# Written by flow/sequencer.tcl
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = [file join $root rtl sequencer.sv]
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = $parameters
export SDC_FILE = $sdc_path

export CORNERS = slow fast
export SLOW_LIB_FILES = \$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = \$(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = [file join $root flow make_tracks.tcl]
export FASTROUTE_TCL = [file join $root flow fastroute.tcl]

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2"
close $channel

# flow run
set log_path [file join $settings flow.log]
set started [clock seconds]
set status [catch {
    exec make -C $flow_home DESIGN_CONFIG=$config_path WORK_HOME=$work \
        FLOW_VARIANT=$variant NUM_CORES=2 >& $log_path
} message]
set elapsed [expr {[clock seconds] - $started}]
if {$status} {
    if {[file readable $log_path]} {
        set channel [open $log_path r]
        puts stderr [join [lrange [split [read $channel] \n] end-20 end] \n]
        close $channel
    }
    fail "flow failed after $elapsed s ($message), see $log_path"
}
puts "flow finished in $elapsed s"

# figures from the flow's reports
set reports [file join $work reports ihp-sg13g2 sequencer $variant]
set results [file join $work results ihp-sg13g2 sequencer $variant]
set logs [file join $work logs ihp-sg13g2 sequencer $variant]
if {[catch {
    lassign [reports::derates [file join $results 6_final.sdc]] early late
    if {abs($early - $derate_early) > 1e-6 || abs($late - $derate_late) > 1e-6} {
        error "final SDC derates $early early and $late late"
    }
    set finish [file join $reports 6_finish.rpt]
    lassign [reports::worst_slack $finish finish max {slow fast}] setup setup_corner
    lassign [reports::worst_slack $finish finish min {slow fast}] hold hold_corner
    set violations [reports::route_violations [file join $logs 5_2_route.log] \
        [file join $reports 5_route_drc.rpt]]
} message]} {
    fail $message
}

# activity run
# The routed netlist runs in Icarus with its typical SDF beside the ungated
# reference RTL, and the VCD of whole frames back to back gives the activity.
set power_folder [file join $settings power]
file delete -force $power_folder
file mkdir $power_folder
set ::env(POWER_RESULTS) $results
set ::env(POWER_FOLDER) $power_folder
set ::env(POWER_CORNERS) $power_corners
set vcd_path [file join $power_folder activity.vcd]
set power_started [clock seconds]

proc power_step {step log} {
    set ::env(POWER_STEP) $step
    if {[catch {exec openroad -no_init -exit [file join $::root flow power.tcl] >& $log} message]} {
        fail "power step $step failed ($message), see $log"
    }
}

power_step netlist [file join $power_folder netlist.log]
set simulation [file join $power_folder activity.vvp]
set parameter_flags [lmap {name value} $parameters {string cat -Pseq_compare. $name = $value}]
set compile_log [file join $power_folder iverilog.log]
if {[catch {
    exec iverilog -g2012 -gspecify -ginterconnect -DGATES -DSDF -s seq_compare {*}$parameter_flags \
        -o $simulation [file join $power_folder sequencer.v] {*}$cell_models \
        [file join $root tests cases sequencer_ungated.sv] \
        [file join $root benches verilog seq_compare.sv] >& $compile_log
} message]} {
    fail "the activity run did not compile ($message), see $compile_log"
}
set simulation_log [file join $power_folder activity.log]
if {[catch {
    exec vvp -n $simulation +sdf=[file join $power_folder sequencer.sdf] +vcd=$vcd_path >& $simulation_log
} message]} {
    fail "the activity run failed ($message), see $simulation_log"
}
if {[catch {
    set text [reports::read_file $simulation_log]
    if {[regexp -line {^.*SDF ERROR.*$} $text line]} {
        error "the SDF was not applied: $line"
    }
    set outcome [logic_runs::figures $text {mismatches compared}]
    if {[dict get $outcome mismatches] != 0 || [dict get $outcome compared] == 0} {
        error "the routed netlist left its reference in [dict get $outcome mismatches] of\
            [dict get $outcome compared] comparisons"
    }
    if {![file isfile $vcd_path]} {
        error "no VCD from the activity run"
    }
} message]} {
    fail "$simulation_log: $message"
}

set ::env(POWER_VCD) $vcd_path
set ::env(POWER_SCOPE) seq_compare/dut
power_step report [file join $power_folder report.log]
set power_report [file join $power_folder power.rpt]
if {[catch {reports::activity_power $power_report power} powers]} {
    fail "$power_report: $powers"
}
set power_elapsed [expr {[clock seconds] - $power_started}]

puts "sequencer with $parameters at [expr {1e3 / $period_ns}] MHz"
puts "worst setup path at the $setup_corner corner, worst hold path at the $hold_corner corner"
puts "activity run of the routed netlist took $power_elapsed s:\
    [dict get $outcome compared] comparisons with the reference, no mismatch"
puts "activity from the VCD on every one of the [dict get $powers pins] pins"
foreach corner {typ slow fast} {
    puts [format "logic power at the %s corner: %.3f mW" $corner [expr {[dict get $powers $corner] * 1e3}]]
}
puts "logic power of slow and fast highest at the [dict get $powers worst] corner"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts [format "logic_power_mw = %.3f" [expr {[dict get $powers typ] * 1e3}]]
