package require Tcl 8.6
package provide bowstrip::table 0.1
namespace eval ::bowstrip::table {}

# COLUMNS AND QUANTITIES

namespace eval ::bowstrip::table {
    variable header [join {L[m] VGS[V] VDS[V] VSB[V] ID/W[A/um] gm/ID[1/V] gds/ID[1/V]
        gmb/ID[1/V] cgg/W[F/um] cgs/W[F/um] cgd/W[F/um] cdd/W[F/um] VTH[V]
        VDSAT[V] sth/W[A^2/Hz/um] sfl/W[A^2/Hz/um] flag} " "]

    # The file holds the W-normalised columns per um of width. The scale
    # turns them per metre, so that the look-up answers in SI units only.
    variable quantities {
        id_w   {4 1e6}
        gm_id  {5 1.0}
        gds_id {6 1.0}
        gmb_id {7 1.0}
        cgg    {8 1e6}
        cgs    {9 1e6}
        cgd    {10 1e6}
        cdd    {11 1e6}
        vth    {12 1.0}
        vdsat  {13 1.0}
        sth    {14 1e6}
        sfl    {15 1e6}
        vgs    {1 1.0}
    }

    variable labels {l {L m} vgs {VGS V} vds {VDS V} vsb {VSB V}}

    # ID/W, gds/ID and the noise densities move exponentially with VGS and
    # VSB in weak inversion and as a power of L, so they are interpolated in
    # log space, and every column is interpolated in log L.
    variable log_columns {4 6 14 15}
    variable reach 1           ;# swept values beyond the bracketing pair, each side

    # Raise the number whenever the parse changes, so that images written by
    # the old parse are rebuilt rather than read.
    variable image_tag "bowstrip table image 1\n"
}

proc ::bowstrip::table::fail {kind message} {
    return -code error -errorcode [list BOWSTRIP TABLE $kind] $message
}

# LOADING

proc ::bowstrip::table::load {path} {
    set bytes [read_bytes $path]
    set size [string length $bytes]
    set crc [zlib crc32 $bytes]
    set table [read_image $path $size $crc]
    if {[dict size $table]} {
        return $table
    }

    set parsed [parse $path [decode $bytes]]
    set header [dict get $parsed header]
    if {!$header} {
        fail FORMAT "$path: no column header, the file is empty or all comments"
    }
    if {![llength [dict get $parsed rows]]} {
        fail FORMAT "$path: no data rows after the header on line $header"
    }

    set grid [grid $path [dict get $parsed rows] [dict get $parsed lines]]
    set table [dict create name [file tail $path] meta [dict get $parsed meta] \
        axes [dict get $grid axes] points [dict get $grid points]]
    write_image $path $size $crc $table
    return $table
}

proc ::bowstrip::table::read_bytes {path} {
    if {![file isfile $path]} {
        fail FILE "$path: no such table file"
    }
    if {[catch {open $path rb} channel]} {
        fail FILE "$path: cannot open the table: $channel"
    }
    try {
        return [read $channel]
    } on error {message} {
        fail FILE "$path: cannot read the table: $message"
    } finally {
        close $channel
    }
}

# The text is read as bytes for its CRC and decoded as the UTF-8 that the
# sweep writes, whatever the locale, with any line ending.
proc ::bowstrip::table::decode {bytes} {
    return [string map {\r\n \n \r \n} [encoding convertfrom utf-8 $bytes]]
}

proc ::bowstrip::table::parse {path text} {
    set meta {}
    set metaline 0
    set header 0
    set rows {}
    set lines {}
    set number 0

    foreach line [split [string map {\t " "} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[string index $line 0] eq "#"} {
            if {!$metaline && [string match "# meta *" $line]} {
                set meta [meta_line $path $number $line]
                set metaline $number
            }
        } elseif {!$header} {
            check_header $path $number [regsub -all { +} $line " "]
            set header $number
        } else {
            lappend rows [row $path $number $line]
            lappend lines $number
        }
    }
    return [dict create meta $meta header $header rows $rows lines $lines]
}

proc ::bowstrip::table::meta_line {path number line} {
    set meta [string range $line 7 end]
    if {[catch {dict size $meta}]} {
        fail FORMAT "$path line $number: metadata is not a list of keys and values"
    }
    return $meta
}

proc ::bowstrip::table::check_header {path number line} {
    variable header
    set names [split $line " "]
    if {$line eq $header} {
        return
    }
    set missing [lmap name $header {if {$name in $names} continue; set name}]
    set extra [lmap name $names {if {$name in $header} continue; set name}]
    set where "$path line $number"

    # renamed column
    if {[llength $missing] == 1 && [llength $extra] == 1} {
        set column [expr {[lsearch -exact $names [lindex $extra 0]] + 1}]
        fail FORMAT "$where: header column $column is [lindex $extra 0],\
            expected [lindex $missing 0]"
    }
    if {[llength $missing]} {
        fail FORMAT "$where: header lacks column [join $missing {, }]"
    }
    if {[llength $extra]} {
        fail FORMAT "$where: header has unknown column [join $extra {, }]"
    }
    fail FORMAT "$where: header columns are repeated or out of order,\
        expected: $header"
}

# A row is checked whole by one sum, which fails on anything that is not a
# number and comes out infinite for inf or an overflow. Only a row that fails
# it is looked at field by field, to name the field.
proc ::bowstrip::table::row {path number line} {
    set fields [split $line " "]
    if {[llength $fields] != 17 || "" in $fields} {
        set fields [regexp -all -inline {\S+} $line]
    }
    if {[llength $fields] != 17} {
        fail FORMAT "$path line $number: [llength $fields] fields, expected 17"
    }
    if {[catch {expr {abs([::tcl::mathop::+ {*}$fields]) < Inf}} finite] || !$finite} {
        check_fields $path $number $fields
    }
    set flag [lindex $fields 16]
    if {$flag != 0 && $flag != 1} {
        fail FORMAT "$path line $number: flag $flag is neither 0 nor 1"
    }
    return $fields
}

proc ::bowstrip::table::check_fields {path number fields} {
    variable header
    foreach field $fields name [split $header " "] {
        if {![finite $field]} {
            fail FORMAT "$path line $number: $name '$field' is not a finite number"
        }
    }
}

# Tcl takes nan and inf for doubles. Both hold an n, which no finite number
# does; a number too large for a double reads as Inf.
proc ::bowstrip::table::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]
        && abs($value) < Inf}]
}

# IMAGE

proc ::bowstrip::table::image_path {path} {
    return $path.cache
}

# The image keeps the rows in grid order as lines of text. Splitting them is
# several times faster in Tcl 8.6 than building lists from binary doubles,
# and a row only becomes a list when it is first used.
proc ::bowstrip::table::write_image {path size crc table} {
    variable image_tag
    set points [dict get $table points]
    set rows [join $points \n]

    # Reading splits the rows as bytes, which is right for ASCII text only.
    if {![string is ascii $rows]} {
        return
    }
    set description [encoding convertto utf-8 [list meta [dict get $table meta] \
        axes [dict get $table axes]]]
    set rows [encoding convertto utf-8 $rows]
    set header [binary format WIIWI $size $crc [string length $description] \
        [string length $rows] [zlib crc32 $rows [zlib crc32 $description]]]

    # A table whose image cannot be written still loads from its text, so a
    # failed write is dropped. The rename keeps a reader from a partial image.
    set part $path.[pid].cache
    try {
        set channel [open $part wb]
        puts -nonewline $channel $image_tag
        puts -nonewline $channel $header
        puts -nonewline $channel $description
        puts -nonewline $channel $rows
        close $channel
        file rename -force $part [image_path $path]
    } on error {} {
        catch {close $channel}
        catch {file delete $part}
    }
}

# Returns the table held in the image, or an empty dict when the image is
# missing, damaged or made from another text.
proc ::bowstrip::table::read_image {path size crc} {
    variable image_tag
    set image_file [image_path $path]
    if {![file isfile $image_file] || [catch {open $image_file rb} channel]} {
        return {}
    }
    try {
        # header
        set tag_length [string length $image_tag]
        set header [read $channel [expr {$tag_length + 28}]]
        if {[string range $header 0 $tag_length-1] ne $image_tag
            || [binary scan $header @${tag_length}WuIuIuWuIu \
                text_size text_crc description_length rows_length body_crc] != 5
            || $text_size != $size || $text_crc != $crc
            || [file size $image_file]
                != $tag_length + 28 + $description_length + $rows_length} {
            return {}
        }

        # body
        set description [read $channel $description_length]
        set rows [read $channel]
        if {[string length $description] != $description_length
            || [string length $rows] != $rows_length
            || [zlib crc32 $rows [zlib crc32 $description]] != $body_crc} {
            return {}
        }
    } on error {} {
        return {}
    } finally {
        close $channel
    }

    # description and rows
    if {[catch {
        set description [encoding convertfrom utf-8 $description]
        set meta [dict get $description meta]
        set axes [dict get $description axes]
        set total 1
        foreach axis {l vgs vds vsb} {
            set total [expr {$total * [llength [dict get $axes $axis]]}]
        }
    }]} {
        return {}
    }
    set points [split $rows \n]
    if {[llength $points] != $total} {
        return {}
    }
    return [dict create name [file tail $path] meta $meta axes $axes points $points]
}

# GRID

# Axis values are compared on 12 significant digits, so that round-off twins
# such as 0.30000000000000004 and 0.3 fall on one grid line. The index maps
# each spelling found in the file to its place on the sorted axis.
proc ::bowstrip::table::grid {path rows lines} {
    # sorted axes
    set axes {}
    set index {}
    foreach axis {l vgs vds vsb} column {0 1 2 3} {
        set spellings [lmap row [lsort -unique -index $column $rows] {lindex $row $column}]
        set canonical [lmap spelling $spellings {format %.12g $spelling}]
        set values [lsort -real -unique $canonical]
        dict set axes $axis $values
        foreach spelling $spellings value $canonical {
            dict set index $axis $spelling [lsearch -exact -real $values $value]
        }
    }
    if {[llength [dict get $axes vgs]] < 2} {
        fail FORMAT "$path: one VGS value only ([dict get $axes vgs] V), at least 2 are needed"
    }

    # rows in grid order
    set positions [positions $axes $index $rows]
    check_points $path $axes $positions $lines
    set points [lmap i [lsort -integer -indices $positions] {lindex $rows $i}]
    return [dict create axes $axes points $points]
}

proc ::bowstrip::table::positions {axes index rows} {
    set nvsb [llength [dict get $axes vsb]]
    set nvds [llength [dict get $axes vds]]
    set nvgs [llength [dict get $axes vgs]]
    dict with index {}
    return [lmap row $rows {
        lassign $row kl kvgs kvds kvsb
        expr {(([dict get $l $kl] * $nvsb + [dict get $vsb $kvsb]) * $nvds
            + [dict get $vds $kvds]) * $nvgs + [dict get $vgs $kvgs]}
    }]
}

proc ::bowstrip::table::check_points {path axes positions lines} {
    # repeated points
    set seen [dict create]
    foreach position $positions number $lines {
        if {[dict exists $seen $position]} {
            fail FORMAT "$path line $number: repeats the point of line\
                [dict get $seen $position] ([describe [point $axes $position]])"
        }
        dict set seen $position $number
    }

    # missing points
    set total 1
    dict for {axis values} $axes {
        set total [expr {$total * [llength $values]}]
    }
    set found [dict size $seen]
    if {$found < $total} {
        for {set position 0} {[dict exists $seen $position]} {incr position} {}
        fail FORMAT "$path: incomplete grid, [expr {$total - $found}] of $total\
            points missing, for example [describe [point $axes $position]]"
    }
}

proc ::bowstrip::table::point {axes position} {
    set point {}
    foreach axis {vgs vds vsb l} {
        set values [dict get $axes $axis]
        dict set point $axis [lindex $values [expr {$position % [llength $values]}]]
        set position [expr {$position / [llength $values]}]
    }
    return $point
}

proc ::bowstrip::table::describe {point} {
    variable labels
    set parts {}
    foreach axis {l vgs vds vsb} {
        lassign [dict get $labels $axis] label unit
        lappend parts "$label = [dict get $point $axis] $unit"
    }
    return [join $parts ", "]
}

# ACCESS

proc ::bowstrip::table::bins {table} {
    set meta [dict get $table meta]
    expr {[dict exists $meta bins] ? [dict get $meta bins] : {}}
}

proc ::bowstrip::table::axes {table} {
    return [dict get $table axes]
}

proc ::bowstrip::table::meta {table} {
    return [dict get $table meta]
}

# LOOK-UP
# A request falls between grid rows in L, VDS and VSB, the corners of its
# site, each with a weight. Every corner is read at the requested VGS less
# the difference between the site's threshold and its own, so that each is
# read at the overdrive of the request: ID/W moves nearly exponentially with
# VSB and L in weak inversion, while at one overdrive it hardly does.

proc ::bowstrip::table::lookup {table quantity args} {
    variable quantities
    if {![dict exists $quantities $quantity]} {
        fail USAGE "unknown quantity '$quantity', must be one of\
            [join [dict keys $quantities] {, }]"
    }
    set request [options $args]
    set what "[dict get $table name]: $quantity"
    set axes [dict get $table axes]
    set corners [corners $what $axes $request [bins $table]]
    if {[dict exists $request vgs]} {
        set vgs [expr {double([dict get $request vgs])}]
        locate $what vgs [dict get $axes vgs] $vgs
    } else {
        set vgs [solve $what $table $corners $request]
    }
    set reads [reads $table $corners $vgs]
    check_flags $what $table $reads
    if {$quantity eq "vgs"} {
        return $vgs
    }
    lassign [dict get $quantities $quantity] column scale
    return [expr {[value [dict get $table points] $reads $column] * $scale}]
}

proc ::bowstrip::table::options {arguments} {
    if {[llength $arguments] % 2} {
        fail USAGE "option [lindex $arguments end] has no value"
    }
    set request {}
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {$option ni {-l -vds -vsb -vgs -gmid}} {
            fail USAGE "unknown option '$option', must be -l, -vds, -vsb, -vgs or -gmid"
        } elseif {[dict exists $request $key]} {
            fail USAGE "option $option is given twice"
        } elseif {![finite $value]} {
            fail USAGE "option $option: '$value' is not a finite number"
        }
        dict set request $key $value
    }

    # required options
    foreach key {l vds vsb} {
        if {![dict exists $request $key]} {
            fail USAGE "option -$key is missing"
        }
    }
    if {[dict exists $request vgs] == [dict exists $request gmid]} {
        fail USAGE "give exactly one of -vgs and -gmid"
    }
    return $request
}

# The tolerance scales with the largest magnitude on the axis, so that a
# zero bias such as VSB = 0 still absorbs round-off from the caller.
proc ::bowstrip::table::locate {what axis values value} {
    set low [lindex $values 0]
    set high [lindex $values end]
    set tolerance [expr {1e-9 * max(abs($low), abs($high))}]

    # swept value
    set i 0
    foreach point $values {
        if {abs($value - $point) <= $tolerance} {
            return [list [list $i 1.0]]
        }
        incr i
    }
    if {$value < $low || $value > $high} {
        outside $what $axis $values $value
    }

    # bracketing pair
    set i 0
    while {[lindex $values $i+1] < $value} {
        incr i
    }
    set share [expr {($value - [lindex $values $i]) / ([lindex $values $i+1] - [lindex $values $i])}]
    return [list [list $i [expr {1.0 - $share}]] [list [expr {$i + 1}] $share]]
}

proc ::bowstrip::table::outside {what axis values value} {
    variable labels
    lassign [dict get $labels $axis] label unit
    set prefix "$what at $label = $value $unit: $label"
    if {[llength $values] == 1} {
        fail RANGE "$prefix takes only the swept value $values $unit"
    }
    fail RANGE "$prefix is outside the swept range [lindex $values 0] to\
        [lindex $values end] $unit"
}

# bins: the L bin edges of the model, from the table's metadata.
proc ::bowstrip::table::corners {what axes request {bins {}}} {
    foreach axis {l vds vsb} {
        set steps($axis) [locate $what $axis [dict get $axes $axis] [dict get $request $axis]]
    }
    foreach axis {l vsb} edges [list $bins {}] {
        if {[llength $steps($axis)] == 2} {
            set steps($axis) [curved [dict get $axes $axis] [dict get $request $axis] \
                [lindex $steps($axis) 0 0] [expr {$axis eq "l"}] $edges]
        }
    }

    # grid position and weight of each corner
    set nvsb [llength [dict get $axes vsb]]
    set nvds [llength [dict get $axes vds]]
    set nvgs [llength [dict get $axes vgs]]
    set corners {}
    foreach l $steps(l) {
        foreach vsb $steps(vsb) {
            foreach vds $steps(vds) {
                lassign $l il wl
                lassign $vsb isb wsb
                lassign $vds ids wds
                lappend corners [list [expr {(($il * $nvsb + $isb) * $nvds + $ids) * $nvgs}] \
                    [expr {$wl * $wsb * $wds}]]
            }
        }
    }
    return $corners
}

# L and VSB between swept values: Lagrange weights over the bracketing pair
# and one more value on each side where the axis has it, in log L for the
# length, because the threshold and with it log ID/W and gds/ID bend over
# both axes. A value beyond a bin edge is left out, because the model's
# curves bend at the edge. The stencil is fixed for each interval, so the
# look-up stays continuous at the swept values. Returns steps of index and
# weight; the weights may be negative and add up to one.
proc ::bowstrip::table::curved {values value low logarithmic {edges {}}} {
    variable reach
    set count [llength $values]
    set coordinates [expr {$logarithmic ? [lmap v $values {expr {log($v)}}] : $values}]
    set x [expr {$logarithmic ? log($value) : $value}]
    set first [expr {max(0, $low - $reach)}]
    set last [expr {min($count - 1, $low + 1 + $reach)}]
    # An edge at a swept value belongs to the bin above it.
    foreach edge $edges {
        if {$edge > [lindex $values $first] * (1 + 1e-9) && $edge <= [lindex $values $low] * (1 + 1e-9)} {
            set first $low
        }
        if {$edge >= [lindex $values $low+1] * (1 - 1e-9) && $edge < [lindex $values $last] * (1 - 1e-9)} {
            set last [expr {$low + 1}]
        }
    }
    set steps {}
    for {set j $first} {$j <= $last} {incr j} {
        set weight 1.0
        for {set k $first} {$k <= $last} {incr k} {
            if {$k != $j} {
                set weight [expr {$weight * ($x - [lindex $coordinates $k]) / ([lindex $coordinates $j] - [lindex $coordinates $k])}]
            }
        }
        lappend steps [list $j $weight]
    }
    return $steps
}

# Weight and grid position of every row read at VGS. A corner's VGS is kept
# inside the sweep, where the shift would take it past an end.
proc ::bowstrip::table::reads {table corners vgs} {
    set points [dict get $table points]
    set swept [dict get $table axes vgs]
    lassign [bracket $swept $vgs] low high share
    set thresholds {}
    set site 0.0
    foreach {base weight} [concat {*}$corners] {
        set threshold [lindex $points $base+$low 12]
        if {$share > 0} {
            set threshold [expr {$threshold + $share * ([lindex $points $base+$high 12] - $threshold)}]
        }
        lappend thresholds $threshold
        set site [expr {$site + $weight * $threshold}]
    }

    set reads {}
    foreach {base weight} [concat {*}$corners] threshold $thresholds {
        lassign [bracket $swept [expr {$vgs - $site + $threshold}]] low high share
        if {$share > 0} {
            lappend reads [expr {$weight * (1.0 - $share)}] [expr {$base + $low}] \
                [expr {$weight * $share}] [expr {$base + $high}]
        } else {
            lappend reads $weight [expr {$base + $low}]
        }
    }
    return $reads
}

# The bracketing indices on the VGS axis and the share of the upper one,
# the value held to the sweep; the share is 0 on a swept value.
proc ::bowstrip::table::bracket {swept value} {
    set last [expr {[llength $swept] - 1}]
    set value [expr {min(max($value, [lindex $swept 0]), [lindex $swept end])}]
    set i [lsearch -bisect -real -increasing $swept $value]
    if {$i >= $last} {
        return [list $last $last 0.0]
    }
    set share [expr {($value - [lindex $swept $i]) / ([lindex $swept $i+1] - [lindex $swept $i])}]
    if {$share < 1e-12} {
        set share 0.0
    }
    return [list $i [expr {$i + 1}] $share]
}

# The column blended over the rows read: in log space for a log column
# where every row with a weight is positive, linearly otherwise.
proc ::bowstrip::table::value {points reads column} {
    variable log_columns
    if {$column in $log_columns} {
        set sum 0.0
        foreach {weight position} $reads {
            if {$weight == 0} {
                continue
            }
            set value [lindex $points $position $column]
            if {$value <= 0} {
                set sum ""
                break
            }
            set sum [expr {$sum + $weight * log($value)}]
        }
        if {$sum ne ""} {
            return [expr {exp($sum)}]
        }
    }
    set sum 0.0
    foreach {weight position} $reads {
        set sum [expr {$sum + $weight * [lindex $points $position $column]}]
    }
    return $sum
}

proc ::bowstrip::table::check_flags {what table reads} {
    set points [dict get $table points]
    foreach {weight position} $reads {
        if {[lindex $points $position 16] != 0} {
            set point [point [dict get $table axes] $position]
            fail FLAG "$what uses the point [describe $point],\
                flagged for a negative noise density"
        }
    }
}

# ROOTS
# VGS where a column reaches a target between two VGS values, the column
# monotonic in between. The shifted corners make the curve piecewise linear
# there, in log space for the columns blended so, and regula falsi in its
# Illinois form ends on a piece exactly.
# known: the differences from the target at low and high where the caller
# has them, in log space for a column blended so.
proc ::bowstrip::table::root {table corners column target low high {known {}}} {
    variable log_columns
    set points [dict get $table points]
    set logarithmic [expr {$column in $log_columns && $target > 0}]
    set goal [expr {$logarithmic ? log($target) : $target}]
    if {[llength $known] == 2} {
        lassign $known flow fhigh
    } else {
        set flow [expr {[measure $points [reads $table $corners $low] $column $logarithmic] - $goal}]
        set fhigh [expr {[measure $points [reads $table $corners $high] $column $logarithmic] - $goal}]
    }
    if {$flow == 0} {
        return $low
    } elseif {$fhigh == 0 || $flow * $fhigh > 0} {
        return $high
    }
    set side 0
    set x $low
    for {set pass 0} {$pass < 60} {incr pass} {
        set x [expr {($low * $fhigh - $high * $flow) / ($fhigh - $flow)}]
        set fx [expr {[measure $points [reads $table $corners $x] $column $logarithmic] - $goal}]
        if {abs($fx) <= 1e-9 * max(1.0, abs($goal)) || $high - $low < 1e-13} {
            break
        }
        if {$fx * $flow > 0} {
            set low $x
            set flow $fx
            if {$side == -1} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side -1
        } else {
            set high $x
            set fhigh $fx
            if {$side == 1} {
                set flow [expr {$flow / 2.0}]
            }
            set side 1
        }
    }
    return $x
}

# A value at or below zero, which only a linear blend with negative weights
# can give, ranks below every positive one.
proc ::bowstrip::table::measure {points reads column logarithmic} {
    set value [value $points $reads $column]
    if {!$logarithmic} {
        return $value
    }
    expr {$value > 0 ? log($value) : -1e300}
}

# GM/ID SEARCH

proc ::bowstrip::table::solve {what table corners request} {
    set points [dict get $table points]
    set swept [dict get $table axes vgs]
    set count [llength $swept]

    # gm/ID at each swept VGS
    set curve [lmap vgs $swept {value $points [reads $table $corners $vgs] 5}]

    # largest gm/ID, the first of a tie
    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $curve $i] > [lindex $curve $peak]} {
            set peak $i
        }
    }
    set target [dict get $request gmid]
    set steps [descend $curve $peak $target]
    if {![llength $steps]} {
        dict with request {}
        fail RANGE "$what at gm/ID = $target 1/V: gm/ID is outside the range\
            [format %.6g [lindex $curve end]] to [format %.6g [lindex $curve $peak]] 1/V\
            at L = $l m, VDS = $vds V, VSB = $vsb V"
    }
    if {[llength $steps] == 1} {
        return [lindex $swept [lindex $steps 0 0]]
    }
    set i [lindex $steps 0 0]
    return [root $table $corners 5 $target [lindex $swept $i] [lindex $swept $i+1]]
}

# Only VGS above the peak is searched: below it gm/ID rises through weak
# inversion and would give a second VGS for the same gm/ID.
proc ::bowstrip::table::descend {curve peak target} {
    set top [lindex $curve $peak]
    set tolerance [expr {1e-9 * max(abs($top), abs([lindex $curve end]), abs($target))}]
    if {$target > $top + $tolerance || $target < [lindex $curve end] - $tolerance} {
        return {}
    }
    set last [expr {[llength $curve] - 1}]
    for {set i $peak} {$i <= $last} {incr i} {
        set here [lindex $curve $i]
        if {abs($target - $here) <= $tolerance} {
            return [list [list $i 1.0]]
        }
        set next [lindex $curve $i+1]
        if {$i < $last && $here > $target && $target > $next} {
            set share [expr {($here - $target) / ($here - $next)}]
            return [list [list $i [expr {1.0 - $share}]] [list [expr {$i + 1}] $share]]
        }
    }
    return {}
}
