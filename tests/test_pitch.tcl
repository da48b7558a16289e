# scripts/pitch.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts pitch.tcl]

# GDSII writer

proc record {type datatype {body {}}} {
    set codes {
        HEADER 0x00 BGNLIB 0x01 LIBNAME 0x02 UNITS 0x03 ENDLIB 0x04 BGNSTR 0x05 STRNAME 0x06
        ENDSTR 0x07 BOUNDARY 0x08 PATH 0x09 SREF 0x0a AREF 0x0b TEXT 0x0c LAYER 0x0d
        DATATYPE 0x0e WIDTH 0x0f XY 0x10 ENDEL 0x11 SNAME 0x12 COLROW 0x13 TEXTTYPE 0x16
        STRING 0x19 STRANS 0x1a MAG 0x1b ANGLE 0x1c PATHTYPE 0x21 PROPATTR 0x2b PROPVALUE 0x2c
    }
    binary format Sucucua* [expr {4 + [string length $body]}] [dict get $codes $type] $datatype $body
}

proc ascii {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Positive values only
proc real8 {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    binary format W [expr {(($exponent + 64) << 56) | round($value * 2**56)}]
}

proc xy {args} {
    record XY 3 [binary format I* $args]
}

proc placement {reflect magnification angle} {
    set result {}
    if {$reflect || $magnification != 1 || $angle != 0} {
        append result [record STRANS 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
    }
    if {$magnification != 1} {
        append result [record MAG 5 [real8 $magnification]]
    }
    if {$angle != 0} {
        append result [record ANGLE 5 [real8 $angle]]
    }
    return $result
}

proc boundary {args} {
    string cat [record BOUNDARY 0] [record LAYER 2 [binary format S 8]] [record DATATYPE 2 [binary format S 0]] \
        [xy {*}$args [lindex $args 0] [lindex $args 1]] [record ENDEL 0]
}

proc path {width type args} {
    string cat [record PATH 0] [record LAYER 2 [binary format S 10]] [record DATATYPE 2 [binary format S 0]] \
        [record PATHTYPE 2 [binary format S $type]] [record WIDTH 3 [binary format I $width]] \
        [xy {*}$args] [record ENDEL 0]
}

proc sref {name x y {reflect 0} {magnification 1} {angle 0}} {
    string cat [record SREF 0] [record SNAME 6 [ascii $name]] [placement $reflect $magnification $angle] \
        [xy $x $y] [record PROPATTR 2 [binary format S 1]] [record PROPVALUE 6 [ascii note]] [record ENDEL 0]
}

proc aref {name columns rows args} {
    string cat [record AREF 0] [record SNAME 6 [ascii $name]] \
        [record COLROW 2 [binary format SS $columns $rows]] [xy {*}$args] [record ENDEL 0]
}

proc label {text x y {reflect 0}} {
    string cat [record TEXT 0] [record LAYER 2 [binary format S 8]] [record TEXTTYPE 2 [binary format S 25]] \
        [placement $reflect 1 0] [xy $x $y] [record STRING 6 [ascii $text]] [record ENDEL 0]
}

proc structure {name args} {
    string cat [record BGNSTR 2 [binary format S12 [lrepeat 12 0]]] [record STRNAME 6 [ascii $name]] \
        {*}$args [record ENDSTR 0]
}

proc library {meters args} {
    string cat [record HEADER 2 [binary format S 600]] [record BGNLIB 2 [binary format S12 [lrepeat 12 0]]] \
        [record LIBNAME 6 [ascii tests]] [record UNITS 5 [real8 [expr {$meters / 1e-6}]][real8 $meters]] \
        {*}$args [record ENDLIB 0]
}

proc write_file {name bytes} {
    set path [file join $::tests::root build tests pitch $name]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# An L-shaped cell of 10 by 5 um and a 1 um square, placed in every way, in nm or in
# 2 nm units. The cell top gathers them and carries the labels.
proc sample {{meters 1e-9}} {
    set scale [expr {1e-9 / $meters}]
    set d [lmap value {0 1000 2000 3000 5000 10000 12000 16000 18000 20000 30000 60000 70000 80000} {
        expr {round($value * $scale)}
    }]
    lassign $d zero one two three five ten twelve sixteen eighteen twenty thirty sixty seventy eighty
    library $meters \
        [structure half [boundary $zero $zero $ten $zero $ten $two $three $two $three $five $zero $five] \
            [label col9 $one $one]] \
        [structure tap [boundary $zero $zero $one $zero $one $one $zero $one]] \
        [structure mirrored [sref half $twenty $zero 1]] \
        [structure rotated [sref half $sixty $zero 0 1 90]] \
        [structure upside [sref half $zero $zero 0 1 180]] \
        [structure quarter [sref half $zero $zero 0 1 270]] \
        [structure turned [sref half $seventy $thirty 1 1 90]] \
        [structure scaled [sref tap $zero $zero 0 2 0]] \
        [structure arrayed [aref tap 4 2 $zero $twelve $eighty $twelve $zero $eighteen]] \
        [structure wire [path $one 2 $zero $sixteen $ten $sixteen $ten $twenty]] \
        [structure flush [path $one 0 $zero $sixteen $ten $sixteen $ten $twenty]] \
        [structure top [sref half $zero $zero] [sref mirrored $zero $zero] [sref turned $zero $zero] \
            [sref arrayed $zero $zero] [sref wire $zero $zero] \
            [label col0 $zero $zero] [label col1 $one $zero] [label col1 $one $zero 1] \
            [label col3 $three $zero] [label col2 $two $zero] [label vss $five $zero] \
            [label col $five $zero] [label colA $five $zero] [label xcol5 $five $zero]] \
        [structure bare [boundary $zero $zero $one $zero $one $one $zero $one] [label vss $zero $zero]] \
        [structure gap [boundary $zero $zero $one $zero $one $one $zero $one] \
            [label col0 $zero $zero] [label col2 $zero $zero]] \
        [structure orphan [sref nowhere $zero $zero] [label col0 $zero $zero]]
}

proc boxes {path names} {
    lassign [pitch::read_library $path] meters cells
    array unset pitch::boxes
    lmap name $names {
        lmap value [pitch::cell_box $cells $name] {expr {$value * $meters * 1e6}}
    }
}

# Matches lists of boxes coordinate by coordinate, within 1e-9 um
proc match_boxes {expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    tests::match_near [lmap value $expected {list ~ $value 0 1e-9}] $actual
}
::tcltest::customMatch boxes match_boxes

proc script_figures {args} {
    lassign [tests::run_script scripts/pitch.tcl {SIGNOFF_NETLIST {}} {*}$args] code output
    list $code {*}[tests::pick $output {array_width_um slice_height_um columns slice_pitch_um}]
}

proc script_fails {args} {
    lassign [tests::run_script scripts/pitch.tcl {SIGNOFF_NETLIST {}} {*}$args] code output
    list [expr {$code != 0}] [dict exists [tests::figures $output] slice_pitch_um] [regexp -line {^pitch: } $output]
}

# Boxes in um as {left bottom right top}

test box-placements {} -body {
    set path [write_file sample.gds [sample]]
    boxes $path {half mirrored rotated upside quarter turned scaled}
} -match boxes -result {{0.0 0.0 10.0 5.0} {20.0 -5.0 30.0 0.0} {55.0 0.0 60.0 10.0} {-10.0 -5.0 0.0 0.0}
    {0.0 -10.0 5.0 0.0} {70.0 30.0 75.0 40.0} {0.0 0.0 2.0 2.0}}

# Four columns 20 um apart and two rows 3 um apart of the 1 um square
test box-array {} -body {
    boxes [write_file sample.gds [sample]] arrayed
} -match boxes -result {{0.0 12.0 61.0 16.0}}

# A 1 um wide path with a bend, with square ends and with flush ends
test box-paths {} -body {
    boxes [write_file sample.gds [sample]] {wire flush}
} -match boxes -result {{-0.5 15.5 10.5 20.5} {0.0 15.5 10.5 20.0}}

# Top: -0.5 to 75 um across from the path and the turned cell, -5 to 40 um high from
# the mirrored and the turned cell. Four distinct col labels; col9 sits in a subcell.
test measure-known {} -body {
    pitch::measure [write_file sample.gds [sample]] top
} -match boxes -result {75.5 45.0 4}

# The same drawing in 2 nm database units
test measure-units {} -body {
    pitch::measure [write_file sample_2nm.gds [sample 2e-9]] top
} -match boxes -result {75.5 45.0 4}

test measure-no_labels {} -body {
    pitch::measure [write_file sample.gds [sample]] bare
} -returnCodes error -result "cell bare has no col<N> labels"

test measure-label_gap {} -body {
    pitch::measure [write_file sample.gds [sample]] gap
} -returnCodes error -result "cell gap has labels up to col2 but no col1"

test measure-missing_cell {} -body {
    pitch::measure [write_file sample.gds [sample]] array
} -returnCodes error -match glob -result "*sample.gds: no cell array"

test measure-undefined_reference {} -body {
    pitch::measure [write_file sample.gds [sample]] orphan
} -returnCodes error -result "cell orphan places nowhere, which the file does not define"

test read-missing_file {} -body {
    pitch::read_library [file join $::tests::root build tests pitch absent.gds]
} -returnCodes error -match glob -result "*absent.gds: cannot open*"

# Cut inside a record, and cut at a record's end before ENDLIB
test read-truncated {} -body {
    set bytes [sample]
    set middle [write_file middle.gds [string range $bytes 0 [expr {[string length $bytes] / 2 + 1}]]]
    set end [write_file end.gds [string range $bytes 0 end-4]]
    list [catch {pitch::read_library $middle} one] $one [catch {pitch::read_library $end} two] $two
} -match glob -result {1 {*middle.gds: truncated at byte *} 1 {*end.gds: truncated, no ENDLIB}}

test read-garbled {} -body {
    set bytes [sample]
    set short [write_file short.gds [string cat [string range $bytes 0 end-4] [binary format Sucucu 2 4 0]]]
    set text [write_file text.gds "* not a layout\n"]
    set empty [write_file empty.gds {}]
    list [catch {pitch::read_library $short} one] $one [catch {pitch::read_library $text} two] $two \
        [catch {pitch::read_library $empty} three] $three
} -match glob -result {1 {*short.gds: record of 2 bytes at byte *} 1 {*text.gds: not a GDSII file} 1 {*empty.gds: empty file}}

# Script

test script-known {} -body {
    concat [script_figures [write_file sample.gds [sample]] top] \
        [script_figures [write_file sample_2nm.gds [sample 2e-9]] top]
} -match near -result {0 {~ 75.5 1e-9} {~ 45.0 1e-9} 4 {~ 18.875 1e-9}
    0 {~ 75.5 1e-9} {~ 45.0 1e-9} 4 {~ 18.875 1e-9}}

test script-fails {} -body {
    set path [write_file sample.gds [sample]]
    set bytes [sample]
    set cut [write_file cut.gds [string range $bytes 0 [expr {[string length $bytes] / 3}]]]
    list [script_fails $path bare] [script_fails $path array] [script_fails $cut top] \
        [script_fails [file join $::tests::root build tests pitch absent.gds] top] [script_fails $path]
} -result [lrepeat 5 {1 0 1}]

# Column count cross-checked against the extracted netlist

proc write_netlist {name ports} {
    set path [file join $::tests::root build tests pitch $name]
    set channel [open $path w]
    puts $channel "* extracted"
    puts $channel ".subckt top [lrange $ports 0 1]\n+ [lrange $ports 2 end]"
    puts $channel "C1 col0 vss 1f"
    puts $channel ".ends top"
    close $channel
    return $path
}

proc netlist_run {gds netlist} {
    lassign [tests::run_script scripts/pitch.tcl [list SIGNOFF_NETLIST $netlist] $gds top] code output
    list $code [dict exists [tests::figures $output] slice_pitch_um] [regexp -line {^pitch: } $output]
}

test netlist-agrees {} -body {
    set gds [write_file sample.gds [sample]]
    netlist_run $gds [write_netlist four.spice {col0 col1 col2 col3 vss}]
} -result {0 1 0}

test netlist-fails {} -body {
    set gds [write_file sample.gds [sample]]
    list [netlist_run $gds [write_netlist three.spice {col0 col1 col2 vss}]] \
        [netlist_run $gds [write_netlist five.spice {col0 col1 col2 col3 col4 vss}]] \
        [netlist_run $gds [file join $::tests::root build tests pitch absent.spice]]
} -result [lrepeat 3 {1 0 1}]

test netlist-no_subcircuit {} -body {
    set path [write_netlist other.spice {col0 col1 col2 col3 vss}]
    pitch::netlist_columns $path bare
} -returnCodes error -match glob -result "*other.spice: no subcircuit bare"

cleanupTests
