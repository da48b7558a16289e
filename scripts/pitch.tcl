# Slice pitch of a drawn array: its GDS bounding-box width over the col<N> labels of its top cell

package require Tcl 8.6

namespace eval ::pitch {
    # GDSII record types that are read; every other record is passed over
    variable names {
        0x00 HEADER 0x01 BGNLIB 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME 0x07 ENDSTR
        0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF 0x0c TEXT 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE
        0x21 PATHTYPE 0x2d BOX 0x30 BGNEXTN 0x31 ENDEXTN
    }
}

# GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
proc ::pitch::real8 {bytes} {
    binary scan $bytes Wu word
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {$mantissa / double(1 << 56) * pow(16.0, $exponent)}]
    return [expr {($word >> 63) ? -$value : $value}]
}

proc ::pitch::string_value {bytes} {
    return [string trimright [encoding convertfrom ascii $bytes] \0]
}

# Reads a GDSII file. Returns {meters_per_unit cells}, where cells maps a name to a
# dict of shapes (the box of its own geometry in database units, or empty),
# references (each placement's fields as a dict) and labels.
proc ::pitch::read_library {path} {
    variable names
    if {[catch {open $path rb} channel]} {
        error "$path: cannot open: $channel"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path: empty file"
    }

    set offset 0
    set meters {}
    set cells [dict create]
    set cell {}
    set element {}
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}SuH2cu length code kind]} {
            error "$path: truncated at byte $offset"
        }
        if {$offset == 0 && $code ne "00"} {
            error "$path: not a GDSII file"
        }
        if {$length < 4 || $length % 2} {
            error "$path: record of $length bytes at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path: truncated at byte $offset, in a record of $length bytes"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set where "$path: byte $offset"
        set name [expr {[dict exists $names 0x$code] ? [dict get $names 0x$code] : {}}]
        incr offset $length

        switch -- $name {
            UNITS {
                if {[string length $body] != 16} {
                    error "$where: UNITS holds [string length $body] bytes"
                }
                set meters [real8 [string range $body 8 15]]
                if {!($meters > 0)} {
                    error "$where: database unit of $meters m"
                }
            }
            ENDLIB {
                set ended 1
                break
            }
            BGNSTR {
                if {$cell ne {}} {
                    error "$where: structure begins inside structure $cell"
                }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} {
                    error "$where: STRNAME outside a structure's start"
                }
                set cell [string_value $body]
                if {[dict exists $cells $cell]} {
                    error "$where: structure $cell is defined twice"
                }
                dict set cells $cell [dict create shapes {} references {} labels {}]
            }
            ENDSTR {
                if {$cell eq {} || $cell eq "\0" || $element ne {}} {
                    error "$where: ENDSTR out of place"
                }
                set cell {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$cell eq {} || $cell eq "\0" || $element ne {}} {
                    error "$where: $name out of place"
                }
                set element [dict create kind $name width 0 pathtype 0 begin 0 end 0 \
                    reflect 0 magnification 1.0 angle 0.0 columns 1 rows 1]
            }
            XY {
                if {$element eq {} || $kind != 3 || [string length $body] % 8} {
                    error "$where: XY out of place or garbled"
                }
                binary scan $body I* coordinates
                dict set element points $coordinates
            }
            WIDTH - PATHTYPE - BGNEXTN - ENDEXTN - COLROW - STRANS - MAG - ANGLE - SNAME - STRING {
                if {$element eq {}} {
                    error "$where: $name outside an element"
                }
                set element [element_field $where $element $name $body]
            }
            ENDEL {
                if {$element eq {}} {
                    error "$where: ENDEL outside an element"
                }
                if {![dict exists $element points]} {
                    error "$where: [dict get $element kind] without XY"
                }
                dict set cells $cell [add_element $where [dict get $cells $cell] $element]
                set element {}
            }
        }
    }
    if {!$ended} {
        error "$path: truncated, no ENDLIB"
    }
    if {$cell ne {}} {
        error "$path: ENDLIB inside a structure"
    }
    if {$meters eq {}} {
        error "$path: no UNITS"
    }
    return [list $meters $cells]
}

proc ::pitch::element_field {where element name body} {
    set sizes {WIDTH 4 BGNEXTN 4 ENDEXTN 4 PATHTYPE 2 COLROW 4 STRANS 2 MAG 8 ANGLE 8}
    set bytes [string length $body]
    if {[dict exists $sizes $name] ? $bytes != [dict get $sizes $name] : $bytes == 0} {
        error "$where: $name of $bytes bytes"
    }
    switch -- $name {
        WIDTH - BGNEXTN - ENDEXTN {
            binary scan $body I value
            set key [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name]
            # A negative width is absolute, not scaled by a placement
            dict set element $key [expr {$name eq "WIDTH" ? abs($value) : $value}]
        }
        PATHTYPE {
            binary scan $body S value
            dict set element pathtype $value
        }
        COLROW {
            binary scan $body SS columns rows
            if {$columns < 1 || $rows < 1} {
                error "$where: COLROW of $columns by $rows"
            }
            dict set element columns $columns
            dict set element rows $rows
        }
        STRANS {
            binary scan $body Su flags
            if {$flags & 0x0006} {
                error "$where: absolute magnification or angle"
            }
            dict set element reflect [expr {($flags & 0x8000) != 0}]
        }
        MAG {
            dict set element magnification [real8 $body]
        }
        ANGLE {
            dict set element angle [real8 $body]
        }
        SNAME - STRING {
            dict set element [string tolower $name] [string_value $body]
        }
    }
    return $element
}

proc ::pitch::add_element {where cell element} {
    set points [dict get $element points]
    switch -- [dict get $element kind] {
        BOUNDARY - BOX {
            dict set cell shapes [merge [dict get $cell shapes] [points_box $points]]
        }
        PATH {
            dict set cell shapes [merge [dict get $cell shapes] [path_box $where $element]]
        }
        SREF - AREF {
            if {![dict exists $element sname]} {
                error "$where: reference without SNAME"
            }
            set count [expr {[dict get $element kind] eq "AREF" ? 6 : 2}]
            if {[llength $points] != $count} {
                error "$where: [dict get $element kind] with [llength $points] coordinates"
            }
            dict lappend cell references $element
        }
        TEXT {
            # A label is a point on a drawn shape and does not widen the box
            if {[dict exists $element string]} {
                dict lappend cell labels [dict get $element string]
            }
        }
    }
    return $cell
}

proc ::pitch::points_box {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc ::pitch::merge {one two} {
    if {$one eq {}} {
        return $two
    }
    if {$two eq {}} {
        return $one
    }
    lassign $one x0 y0 x1 y1
    lassign $two u0 v0 u1 v1
    list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
}

# Box of a path: each segment widened to either side, and lengthened by half the
# width at bends and at square or round ends. Bends are taken as right angles, which
# is exact for Manhattan paths.
proc ::pitch::path_box {where element} {
    set points [dict get $element points]
    set half [expr {[dict get $element width] / 2.0}]
    switch -- [dict get $element pathtype] {
        0 {
            set begin 0.0
            set end 0.0
        }
        1 - 2 {
            set begin $half
            set end $half
        }
        4 {
            set begin [dict get $element begin]
            set end [dict get $element end]
        }
        default {
            error "$where: path type [dict get $element pathtype]"
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "$where: path of one point"
    }
    set box {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        if {$length == 0} {
            continue
        }
        set dx [expr {($x1 - $x0) / $length}]
        set dy [expr {($y1 - $y0) / $length}]
        set back [expr {$index == 0 ? $begin : $half}]
        set ahead [expr {$index == $count - 2 ? $end : $half}]
        set corners {}
        foreach {x y along} [list $x0 $y0 [expr {-$back}] $x1 $y1 $ahead] {
            foreach side [list $half [expr {-$half}]] {
                lappend corners [expr {$x + $dx * $along - $dy * $side}] [expr {$y + $dy * $along + $dx * $side}]
            }
        }
        set box [merge $box [points_box $corners]]
    }
    return $box
}

# One point through a placement: reflection about x, magnification, rotation, then offset
proc ::pitch::place {x y reflect magnification angle dx dy} {
    if {$reflect} {
        set y [expr {-$y}]
    }
    set x [expr {$x * $magnification}]
    set y [expr {$y * $magnification}]
    set quarter [expr {$angle / 90.0}]
    if {$quarter == round($quarter)} {
        switch -- [expr {round($quarter) % 4}] {
            0 {}
            1 {lassign [list [expr {-$y}] $x] x y}
            2 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
            3 {lassign [list $y [expr {-$x}]] x y}
        }
    } else {
        set radians [expr {$angle * acos(-1) / 180.0}]
        lassign [list [expr {$x * cos($radians) - $y * sin($radians)}] \
            [expr {$x * sin($radians) + $y * cos($radians)}]] x y
    }
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# Bounding box of a cell and everything placed in it, in database units
proc ::pitch::cell_box {cells name {parents {}}} {
    variable boxes
    if {[info exists boxes($name)]} {
        return $boxes($name)
    }
    if {$name in $parents} {
        error "cell $name contains itself"
    }
    set cell [dict get $cells $name]
    set box [dict get $cell shapes]
    foreach reference [dict get $cell references] {
        set child [dict get $reference sname]
        if {![dict exists $cells $child]} {
            error "cell $name places $child, which the file does not define"
        }
        set inner [cell_box $cells $child [linsert $parents end $name]]
        if {$inner eq {}} {
            continue
        }
        lassign $inner x0 y0 x1 y1
        set corners [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1]
        foreach origin [origins $reference] {
            set placed {}
            foreach {x y} $corners {
                lappend placed {*}[place $x $y [dict get $reference reflect] \
                    [dict get $reference magnification] [dict get $reference angle] {*}$origin]
            }
            set box [merge $box [points_box $placed]]
        }
    }
    set boxes($name) $box
    return $box
}

# Origins of a placement. Only the corner instances of an array are needed, because
# every coordinate of an instance is linear in its column and row.
proc ::pitch::origins {reference} {
    set points [dict get $reference points]
    if {[dict get $reference kind] eq "SREF"} {
        return [list $points]
    }
    lassign $points x0 y0 x1 y1 x2 y2
    set columns [dict get $reference columns]
    set rows [dict get $reference rows]
    set result {}
    foreach column [list 0 [expr {$columns - 1}]] {
        foreach row [list 0 [expr {$rows - 1}]] {
            lappend result [list \
                [expr {$x0 + ($x1 - $x0) * $column / double($columns) + ($x2 - $x0) * $row / double($rows)}] \
                [expr {$y0 + ($y1 - $y0) * $column / double($columns) + ($y2 - $y0) * $row / double($rows)}]]
        }
    }
    return $result
}

# Column numbers from the top cell's col<N> labels; they must run from 0 without a gap
proc ::pitch::columns {name labels} {
    set numbers {}
    foreach label $labels {
        if {[regexp {^col([0-9]+)$} $label -> number]} {
            lappend numbers [scan $number %d]
        }
    }
    set numbers [lsort -integer -unique $numbers]
    if {[llength $numbers] == 0} {
        error "cell $name has no col<N> labels"
    }
    for {set number 0} {$number <= [lindex $numbers end]} {incr number} {
        if {$number ni $numbers} {
            error "cell $name has labels up to col[lindex $numbers end] but no col$number"
        }
    }
    return [llength $numbers]
}

# Returns {width height columns} in um
proc ::pitch::measure {path name} {
    variable boxes
    array unset boxes
    lassign [read_library $path] meters cells
    if {![dict exists $cells $name]} {
        error "$path: no cell $name"
    }
    set box [cell_box $cells $name]
    if {$box eq {}} {
        error "cell $name holds no shapes"
    }
    lassign $box x0 y0 x1 y1
    set scale [expr {$meters * 1e6}]
    set count [columns $name [dict get $cells $name labels]]
    list [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}] $count
}

# Column count of subcircuit NAME in a netlist, from its col<N> ports
proc ::pitch::netlist_columns {path name} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" &&
                [string equal -nocase [lindex $fields 1] $name]} {
            return [columns "$name in $path" [lmap port [lrange $fields 2 end] {string tolower $port}]]
        }
    }
    error "$path: no subcircuit $name"
}

proc ::pitch::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: pitch.tcl GDS CELL"
    }
    lassign [measure {*}$argv] width height count

    # The extraction must hold as many columns as the drawing's labels.
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set extracted [netlist_columns $::env(SIGNOFF_NETLIST) [lindex $argv 1]]
        if {$extracted != $count} {
            error "the GDS labels $count columns but the extracted netlist has $extracted"
        }
    }
    puts [format "array_width_um = %.10g" $width]
    puts [format "slice_height_um = %.10g" $height]
    puts "columns = $count"
    puts [format "slice_pitch_um = %.10g" [expr {$width / $count}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pitch::main $::argv} message]} {
        puts stderr "pitch: $message"
        exit 1
    }
}
