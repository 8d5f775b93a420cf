package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::netlist
package require bowstrip::bench

# The sizes files come from make size, which the test target runs first.
namespace eval netlisttest {
    variable top $::top
    variable scratch [file join $::top build test netlist]
    variable design [::bowstrip::design::load [file join $::top designs fdfc_ota design.tcl]]
    variable cells {bias p_tail p_sources p_cascodes p_cascode_replica ota_pair pair_replica n_cascodes n_cascode_replica ota_sinks cmfb wake fdfc_ota}
    file delete -force $scratch
    file mkdir $scratch
}

proc netlisttest::sizes {kit} {
    variable top
    file join $top build $kit fdfc_ota sizes.tcl
}

proc netlisttest::load {path} {
    apply {{file} {source $file}} $path
}

# A copy of a kit's sizes file with one change, written as the sizer writes it.
proc netlisttest::changed {kit name script} {
    variable scratch
    set sizes [load [sizes $kit]]
    set sizes [apply [list {sizes} $script] $sizes]
    set path [file join $scratch $name.tcl]
    set out [open $path w]
    puts $out [list dict create {*}$sizes]
    close $out
    return $path
}

proc netlisttest::bowstrip {args} {
    variable top
    set status [catch {exec tclsh [file join $top bin bowstrip] netlist {*}$args 2>@1} output]
    list $status [string trim [string map {"child process exited abnormally" ""} $output]]
}

proc netlisttest::texts {kit} {
    variable design
    set kitdict [::bowstrip::kit::load $kit]
    set parts [::bowstrip::netlist::read_sizes [sizes $kit] $kitdict $design]
    ::bowstrip::netlist::texts $kitdict $design $parts
}

# Instance names of every row cell, by device, with their counts.
proc netlisttest::instances {texts} {
    set counts {}
    dict for {cell text} [dict remove $texts fdfc_ota] {
        foreach line [split $text \n] {
            if {[regexp {^x(\w+?)(?:_\d+)?\s} $line -> name]} {
                dict incr counts $name
            }
        }
    }
    return $counts
}

# Instance counts that the sizes file asks for: fingers, the segments of a
# resistor, or one a capacitor.
proc netlisttest::expected {kit} {
    set sizes [load [sizes $kit]]
    set counts {}
    dict for {name device} [dict get $sizes devices] {
        dict set counts [string tolower $name] [dict get $device fingers]
    }
    dict for {name passive} [dict get $sizes passives] {
        dict set counts [string tolower $name] [expr {[dict exists $passive segments] ? [llength [dict get $passive segments]] : 1}]
    }
    return $counts
}

proc netlisttest::sorted {counts} {
    lsort -stride 2 -index 0 $counts
}

# WRITER

foreach kit {sky130 sg13g2} {
    test netlist-1.1.$kit "every device of the sizes file, each finger once, on $kit" {
        netlisttest::sorted [netlisttest::instances [netlisttest::texts $kit]]
    } [netlisttest::sorted [netlisttest::expected $kit]]

    test netlist-1.2.$kit "no m= and no nf above 1 in any cell, on $kit" {
        set found {}
        dict for {cell text} [netlisttest::texts $kit] {
            foreach line [split $text \n] {
                if {[regexp -nocase {\s(m|nf|ng)=(\S+)} $line -> key value] && !($key in {ng nf} && $value == 1)} {
                    lappend found "$cell: $line"
                }
            }
        }
        set found
    } {}
}

test netlist-1.3 {top cell pins in the plan's order and one instance a row} {
    set lines [split [dict get [netlisttest::texts sky130] fdfc_ota] \n]
    list [lindex $lines 1] [lmap line [lrange $lines 2 end-2] {lindex $line end}]
} {{.subckt fdfc_ota vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb} {bias p_tail p_sources p_cascodes p_cascode_replica ota_pair pair_replica n_cascodes n_cascode_replica ota_sinks cmfb wake}}

test netlist-1.4 {drawn rows keep the ports of their layouts} {
    set texts [netlisttest::texts sky130]
    lmap cell {ota_pair ota_sinks} {
        lsort [lrange [lindex [split [dict get $texts $cell] \n] 1] 2 end]
    }
} {{foldn foldp inn inp tail} {cmfb foldn foldp replica vbias vss}}

test netlist-1.5 {a net inside one row is not a port} {
    set texts [netlisttest::texts sky130]
    set ports [lrange [lindex [split [dict get $texts bias] \n] 1] 2 end]
    list [expr {"rcore" in $ports}] [expr {"kickx" in $ports}] [expr {"vbp" in $ports}] [expr {"vbnc" in $ports}]
} {0 0 1 1}

test netlist-1.6 {the poly resistor's segments in series, each body on the substrate net} {
    set lines [lsearch -all -inline -regexp [split [dict get [netlisttest::texts sky130] bias] \n] {^xrb_}]
    set last [expr {[llength $lines] - 1}]
    list [lrange [lindex $lines 0] 0 3] [lrange [lindex $lines 1] 0 3] \
        [expr {[lrange [lindex $lines end] 1 3] eq [list rb_$last rcore vss]}]
} {{xrb_1 vdd rb_1 vss} {xrb_2 rb_1 rb_2 vss} 1}

test netlist-1.7 {segment lengths add up to the resistor's length} {
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set total 0.0
    foreach line [lsearch -all -inline -regexp [split [dict get [netlisttest::texts sky130] bias] \n] {^xrbn_}] {
        regexp {l=([0-9.e-]+)} $line -> l
        set total [expr {$total + $l}]
    }
    expr {abs($total * 1e-6 - [dict get $sizes passives RBN l]) < 1e-12}
} 1

test netlist-1.8 {segments that do not add up to the length are refused} -body {
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set pieces [lreplace [dict get $sizes passives RB segments] 0 0 1e-5]
    set path [netlisttest::changed sky130 short_segments [list dict set sizes passives RB segments $pieces]\n[list set sizes]]
    lindex [netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch short_segments_out]] 1
} -match glob -result {*the segments of RB add up to * m, not its l * m}

test netlist-1.9 {a garbled segment is refused} -body {
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set pieces [lreplace [dict get $sizes passives RB segments] 0 0 2o-5]
    set path [netlisttest::changed sky130 garbled_segment [list dict set sizes passives RB segments $pieces]\n[list set sizes]]
    lindex [netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch garbled_segment_out]] 1
} -match glob -result {*segment '2o-5' of RB is not a positive length}

test netlist-1.7 {bench parameters carry the Cs and Cc and the predicted supply of the sizes file} {
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    set text [::bowstrip::netlist::bench_params $netlisttest::design $parts \
        [::bowstrip::netlist::predicted [netlisttest::sizes sky130]]]
    regexp { cs=(\S+)} $text -> cs
    regexp { cc=(\S+)} $text -> cc
    regexp {idd_slow_hot=(\S+)} $text -> idd
    list [expr {abs($cs - [dict get $sizes passives Cs1 value]) < 1e-18}] \
        [expr {abs($cc - [dict get $sizes passives Cc1 value]) < 1e-18}] \
        [expr {abs($idd - [dict get $sizes predicted supply slow_hot]) < 1e-10}] [regexp {vicm=1.1 } $text] [regexp {fclk=32768 } $text]
} {1 1 1 1 1}

test netlist-1.8 {a sizes file without a predicted supply, or with a garbled one, is refused} {
    set path [file join $netlisttest::scratch no_predicted.tcl]
    set out [open $path w]
    puts $out {dict create kit sky130 devices {} passives {}}
    close $out
    set garbled [file join $netlisttest::scratch garbled_predicted.tcl]
    set out [open $garbled w]
    puts $out {dict create kit sky130 predicted {supply {tt -5e-5}}}
    close $out
    list [catch {::bowstrip::netlist::predicted $path} one] $one [catch {::bowstrip::netlist::predicted $garbled} two] $two
} [list 1 "sizes file [file join $netlisttest::scratch no_predicted.tcl] has no predicted supply current; run bowstrip size" \
    1 "sizes file [file join $netlisttest::scratch garbled_predicted.tcl]: predicted supply 'tt -5e-5' is not a corner and a positive current"]

# PRINTS

test netlist-2.1 {prints of a pair device: finger 1 times the count, nodes by where the net runs} {
    set kit [::bowstrip::kit::load sky130]
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    set lines [split [::bowstrip::netlist::op_prints $kit $netlisttest::design $parts xdut] \n]
    set at [lsearch -glob $lines {echo "M12_id = *}]
    set fingers [dict get $parts M12 fingers]
    set id [lindex $lines [expr {$at - 5}]]
    list [expr {[string first "@m.xdut.xota_pair.xm12_1.msky130_fd_pr__pfet_g5v0d10v5\[isub\])*$fingers" $id] > 0}] \
        [lindex $lines [expr {$at - 3}]] [lindex $lines [expr {$at - 1}]]
} {1 {let op_vgs = -1*(v(inp)-v(xdut.tail))} {let op_vsb = -1*(v(xdut.tail)-v(xdut.tail))}}

test netlist-2.2 {prints of a net inside a row reach into its cell} {
    set kit [::bowstrip::kit::load sky130]
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    set lines [split [::bowstrip::netlist::op_prints $kit $netlisttest::design $parts xdut] \n]
    set at [lsearch -glob $lines {echo "MB2_id = *}]
    lindex $lines [expr {$at - 3}]
} {let op_vgs = -1*(v(xdut.vbp)-v(xdut.xbias.rcore))}

test netlist-2.3 {devices of class saturation, start-up, timer and dummy are printed, switches not} {
    set kit [::bowstrip::kit::load sky130]
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    set text [::bowstrip::netlist::op_prints $kit $netlisttest::design $parts xdut]
    set printed [lsort [lmap {all name} [regexp -all -inline {echo "(\w+)_id =} $text] {set name}]]
    set compared [lsort [lmap {name device} [dict get $netlisttest::design devices] {
        expr {[dict get $device class] in {saturation dummy startup timer} ? $name : [continue]}
    }]]
    list [expr {$printed eq $compared}] [expr {"MS1" in $printed}] [expr {"MG1" in $printed}] [expr {"MC1N" in $printed}]
} {1 1 1 0}

# ERRORS

test netlist-3.1 {garbled value} {
    set path [netlisttest::changed sky130 garbled {dict set sizes devices M12 l 5e-7x; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch garbled_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch garbled.tcl]: l of M12 is '5e-7x', not a positive number"]

test netlist-3.2 {missing device} {
    set path [netlisttest::changed sky130 missing {dict unset sizes devices M20; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch missing_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch missing.tcl] has no device M20, which the design lists"]

test netlist-3.3 {unknown kit} {
    lindex [netlisttest::bowstrip --kit nokit --build [file join $netlisttest::scratch nokit_out]] 0
} 1

test netlist-3.4 {unknown kit names it} {
    string match "*nokit*" [lindex [netlisttest::bowstrip --kit nokit --build [file join $netlisttest::scratch nokit_out]] 1]
} 1

test netlist-3.5 {a device the design does not list} {
    set path [netlisttest::changed sky130 extra {dict set sizes devices M99 [dict get $sizes devices M12]; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch extra_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch extra.tcl] has a device M99, which the design does not list"]

test netlist-3.6 {a finger count that is not whole} {
    set path [netlisttest::changed sky130 half {dict set sizes devices M11 fingers 2.5; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch half_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch half.tcl]: fingers of M11 is '2.5', not a whole number of at least 1"]

test netlist-3.7 {nets that differ from the design} {
    set path [netlisttest::changed sky130 nets {dict set sizes devices M12 nets {foldn inp tail tail}; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch nets_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch nets.tcl]: device M12 has nets 'foldn inp tail tail', the design 'foldp inp tail tail'"]

test netlist-3.8 {sizes file of the other kit} {
    netlisttest::bowstrip --kit sky130 --sizes [netlisttest::sizes sg13g2] --build [file join $netlisttest::scratch other_out]
} [list 1 "bowstrip netlist: sizes file [netlisttest::sizes sg13g2] is for kit sg13g2, not sky130"]

test netlist-3.9 {sizes file that does not load} {
    set path [file join $netlisttest::scratch unloadable.tcl]
    set out [open $path w]
    puts $out "dict create kit sky130 devices \{"
    close $out
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch unloadable_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch unloadable.tcl] cannot be read"]

test netlist-3.10 {no sizes file} {
    netlisttest::bowstrip --kit sky130 --sizes [file join $netlisttest::scratch absent.tcl] --build [file join $netlisttest::scratch absent_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch absent.tcl] does not exist; run bowstrip size first"]

test netlist-3.11 {a failed netlist writes no file} {
    set out [file join $netlisttest::scratch partial_out]
    set path [netlisttest::changed sky130 partial {dict set sizes passives Cs2 value -1; set sizes}]
    lassign [netlisttest::bowstrip --kit sky130 --sizes $path --build $out] status
    list $status [glob -nocomplain -directory $out -types f */*/*]
} {1 {}}

test netlist-3.12 {a passive of another model than the kit's} {
    set path [netlisttest::changed sky130 model {dict set sizes passives RB model nomodel; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch model_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch model.tcl]: RB is a nomodel, the kit's resistor is sky130_fd_pr__res_xhigh_po_1p41"]

test netlist-3.13 {devices that are not a dict} {
    set path [netlisttest::changed sky130 odd {dict set sizes devices {M11}; set sizes}]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch odd_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch odd.tcl]: its devices are not a dict"]

test netlist-3.14 {a design whose device sits in a row that the rows do not list} -body {
    set design $netlisttest::design
    dict set design devices M12 row nowhere
    ::bowstrip::design::check $design case
} -returnCodes error -result {design description case: device M12 is in the row 'nowhere', which the rows do not list}

test netlist-3.15 {dummies of a device: the last fingers, tied to its body, and left out of its prints} {
    set kit [::bowstrip::kit::load sky130]
    set sizes [netlisttest::load [netlisttest::sizes sky130]]
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    set fingers [dict get $parts M11 fingers]
    dict set parts M11 dummies 3
    set lines [::bowstrip::netlist::fingers $kit M11 [dict get $parts M11] [dict get $parts M11 nets]]
    set active [llength [lsearch -all -regexp $lines {^xm11_\d+ tail vbp vdd vdd }]]
    set tied [lsearch -all -inline -regexp $lines {^xm11_d\d+ }]
    set prints [::bowstrip::netlist::op_prints $kit $netlisttest::design $parts xdut]
    regexp {let op_id = abs\(@m\.xdut\.xp_tail\.xm11_1\.[^\n]*\)\*(\d+)\n} $prints -> counted
    list [expr {$active == $fingers - 3}] [llength $tied] [lindex [lindex $tied 0] 1 4] [lsort -unique [lrange [lindex $tied 0] 1 4]] \
        [expr {$counted == $fingers - 3}]
} {1 3 {} vdd 1}

test netlist-3.16 {dummies one short of the fingers are taken; as many as the fingers, or garbled, refused} {
    set fingers [dict get [netlisttest::load [netlisttest::sizes sky130]] devices M11 fingers]
    set results {}
    foreach {name value} [list last [expr {$fingers - 1}] all $fingers negative -1 garbled 2x] {
        set path [netlisttest::changed sky130 dummies_$name [list dict set sizes devices M11 dummies $value]\n[list set sizes]]
        lappend results [netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch dummies_${name}_out]]
    }
    lmap result $results {lindex $result 0}
} {0 1 1 1}

test netlist-3.17 {refused dummies are named with the rule} {
    set fingers [dict get [netlisttest::load [netlisttest::sizes sky130]] devices M11 fingers]
    set path [netlisttest::changed sky130 dummies_msg [list dict set sizes devices M11 dummies $fingers]\n[list set sizes]]
    netlisttest::bowstrip --kit sky130 --sizes $path --build [file join $netlisttest::scratch dummies_msg_out]
} [list 1 "bowstrip netlist: sizes file [file join $netlisttest::scratch dummies_msg.tcl]: dummies of M11 is '[dict get [netlisttest::load [netlisttest::sizes sky130]] devices M11 fingers]', not a whole number from 0 to one less than its fingers"]

# CLI AND NGSPICE

test netlist-4.1 {the command writes every cell, the bench parameters and the prints} {
    set out [file join $netlisttest::scratch cli_out]
    lassign [netlisttest::bowstrip --kit sky130 --sizes [netlisttest::sizes sky130] --build $out] status
    list $status [lsort [lmap path [glob -directory [file join $out sky130 fdfc_ota] *] {file tail $path}]]
} {0 {bench_params.spice bias.spice cmfb.spice fdfc_ota.spice n_cascode_replica.spice n_cascodes.spice op_prints.ctl ota_pair.spice ota_sinks.spice p_cascode_replica.spice p_cascodes.spice p_sources.spice p_tail.spice pair_replica.spice wake.spice}}

# ngspice expands the netlist with the kit's models; each instance path of a
# row is counted once, whatever elements the kit's subcircuit holds.
foreach kit {sky130 sg13g2} {
    test netlist-4.2.$kit "ngspice reads the netlist of $kit and finds the devices of the sizes file" {
        set kitdict [::bowstrip::kit::load $kit]
        set folder [file join $netlisttest::top build $kit fdfc_ota]
        set lines [list "* expanded netlist of fdfc_ota" [::bowstrip::kit::model_lines $kitdict tt]]
        foreach cell $netlisttest::cells {
            lappend lines ".include [file join $folder $cell.spice]"
        }
        lappend lines "xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota" \
            ".control" "listing e" "quit" ".endc" ".end"
        set run [file join $netlisttest::scratch parse_$kit]
        file delete -force $run
        file mkdir $run
        set out [open [file join $run run.sp] w]
        puts $out [join $lines \n]
        close $out
        ::bowstrip::kit::ngspice $run run.sp [::bowstrip::kit::prepare_run $kitdict $run]
        set in [open [file join $run run.log]]
        set text [read $in]
        close $in
        set paths [lsort -unique [lmap {line path} [regexp -all -inline -line {^\s*\d+ : [a-z]\.(xdut\.x\w+\.x\w+)\.} $text] {set path}]]
        set counts {}
        foreach path $paths {
            regexp {^xdut\.x\w+\.x(\w+?)(?:_\d+)?$} $path -> name
            dict incr counts $name
        }
        netlisttest::sorted $counts
    } [netlisttest::sorted [netlisttest::expected $kit]]
}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
