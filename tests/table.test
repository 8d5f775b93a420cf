package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] lib bowstrip table.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc table {name} {
    return [::bowstrip::table::load [file join $::cases table_$name.tbl]]
}

proc look {name quantity args} {
    return [::bowstrip::table::lookup [table $name] $quantity {*}$args]
}

proc code {script} {
    catch {uplevel 1 $script} message options
    return [dict get $options -errorcode]
}

# Numbers equal to 1e-9 relative: the file holds decimals, the look-up
# returns binary sums and products of them.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-9 * abs($e)} {
            return 0
        }
    }
    return 1
}}}

# Load messages name the file by its path; compare them from the file name on.
customMatch tail {apply {{expected actual} {
    string equal $expected [string map [list $::cases/ {}] $actual]
}}}

# LOADING

test table-1.1 {axes of the small table} {
    ::bowstrip::table::axes [table small]
} {l {1e-06 2e-06} vgs {0.2 0.4 0.6 0.8 1} vds {0.5 1} vsb {0 0.5}}

test table-1.2 {metadata as a dict} {
    ::bowstrip::table::meta [table small]
} {kit sky130 device nfet model sky130_fd_pr__nfet_g5v0d10v5 corner tt temp 27 vdd 3.3 width 2e-06}

test table-1.3 {values at a grid point, per metre of width} -body {
    # L = 2 um, VGS = 0.6 V, VDS = 1 V, VSB = 0.5 V: ID/W = 6 uA/um, cgg/W =
    # 2.6 fF/um, sth/W = 1.6e-24 A^2/Hz/um.
    lmap quantity {id_w cgg sth vth} {
        look small $quantity -l 2e-6 -vgs 0.6 -vds 1 -vsb 0.5
    }
} -match near -result {6.0 2.6e-9 1.6e-18 0.6}

test table-1.4 {axes written in descending order are sorted} {
    ::bowstrip::table::axes [table descending]
} {l {1e-06 2e-06} vgs {0.2 0.4 0.6 0.8 1} vds {0.5 1} vsb {0 0.5}}

test table-1.5 {same values whatever the row order and spacing} {
    set small [table small]
    set descending [table descending]
    set same 1
    foreach quantity {id_w gm_id cgd sfl} {
        foreach request {
            {-l 1e-6 -vds 0.5 -vsb 0 -vgs 0.2}
            {-l 2e-6 -vds 1 -vsb 0.5 -vgs 1}
            {-l 1.3e-6 -vds 0.7 -vsb 0.1 -vgs 0.55}
        } {
            set a [::bowstrip::table::lookup $small $quantity {*}$request]
            set b [::bowstrip::table::lookup $descending $quantity {*}$request]
            set same [expr {$same && $a == $b}]
        }
    }
    set same
} 1

test table-1.6 {only the first meta line counts} {
    ::bowstrip::table::meta [table descending]
} {kit sky130 device nfet corner tt}

test table-1.7 {one value on the L, VDS and VSB axes} {
    ::bowstrip::table::axes [table single]
} {l 1e-06 vgs {0.2 0.4} vds 0.5 vsb 0}

test table-1.8 {L sorted by value, not by text} -body {
    # ID/W at VGS = 0.2 V: 2, 1, 0.5 uA/um; at 0.4 V: 4, 3, 1 uA/um. The
    # look-up takes Lagrange weights in log L over all three lengths, on
    # log ID/W: at 0.75 um they are 0.44117, 0.60313 and -0.04430, which give
    # 2^0.44117 x 0.5^-0.04430 = 1.2975.
    set table [table exponents]
    concat [dict get [::bowstrip::table::axes $table] l] \
        [::bowstrip::table::lookup $table id_w -l 7.5e-7 -vgs 0.2 -vds 0.5 -vsb 0] \
        [::bowstrip::table::lookup $table id_w -l 3.25e-6 -vgs 0.4 -vds 0.5 -vsb 0]
} -match near -result {5e-07 1e-06 1e-05 1.29753489174147 1.7571701474327646}

# VGS LOOK-UP
# Between grid points the weights are linear in VDS and VGS, in log L for
# the length, and Lagrange over the bracketing pair and one value beyond on
# each side where the axis has it (on table_small only the pair). Each
# corner of L, VDS and VSB is read at VGS less the difference of the site's
# VTH from its own, and ID/W, gds/ID and the noise densities are blended in
# log space. The values below follow from the formulas in the header of
# table_small.tbl in that way.

test table-2.1 {every quantity at a grid point} -body {
    # L = 2 um, VGS = 0.6 V, VDS = 1 V, VSB = 0.5 V, from the formulas in the
    # file header; gm/ID is 15 lowered by 2 x 0.5.
    lmap quantity {id_w gm_id gds_id gmb_id cgg cgs cgd cdd vth vdsat sth sfl vgs} {
        look small $quantity -l 2e-6 -vgs 0.6 -vds 1 -vsb 0.5
    }
} -match near -result {6.0 14 1.1 0.8 2.6e-9 2.1e-9 5e-10 1e-9 0.6 0.35 1.6e-18 1.9e-16 0.6}

test table-2.2 {a quarter of the way from the shorter L} -body {
    # L = 1.25 um takes 0.678 of 1 um and 0.322 of 2 um (log L). VTH is 0.5
    # and 0.55 V there, 0.5161 V at the site, so 1 um is read at 0.5839 V and
    # 2 um at 0.6339 V. ID/W 7 and 6 uA/um at 0.6 V on the grid.
    lmap quantity {id_w cgg gm_id} {
        look small $quantity -l 1.25e-6 -vgs 0.6 -vds 0.5 -vsb 0
    }
} -match near -result {6.643388225726358 2.4219280948873608e-9 12.916719185536667}

test table-2.3 {a quarter of the way from the longer L} -body {
    lmap quantity {id_w cgg gm_id} {
        look small $quantity -l 1.75e-6 -vgs 0.6 -vds 0.5 -vsb 0
    }
} -match near -result {6.169135529277906 2.907354922057604e-9 13.809126033973913}

test table-2.4 {between two VDS} -body {
    # VDS = 0.625 V: VTH 0.5 and 0.45 V at the two VDS, 0.4875 V at the
    # site, so VDS = 0.5 V is read at 0.6125 V and VDS = 1 V at 0.5625 V.
    lmap quantity {gds_id sth gm_id} {
        look small $quantity -l 1e-6 -vgs 0.6 -vds 0.625 -vsb 0
    }
} -match near -result {1.451278522860477 1.2099208186727537e-18 12.6875}

test table-2.5 {between two VSB} -body {
    lmap quantity {vth gmb_id gm_id} {
        look small $quantity -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0.375
    }
} -match near -result {0.575 2.05 11.25}

test table-2.6 {a quarter of the way from either VGS} -body {
    # gm/ID from 16 at 0.4 V to 12 at 0.6 V; ID/W from 5 to 7 uA/um in log
    # space, 5^0.75 x 7^0.25 = 5.4388 and 5^0.25 x 7^0.75 = 6.4353.
    set low [lmap quantity {id_w gmb_id gm_id} {
        look small $quantity -l 1e-6 -vgs 0.45 -vds 0.5 -vsb 0
    }]
    set high [lmap quantity {id_w gmb_id gm_id} {
        look small $quantity -l 1e-6 -vgs 0.55 -vds 0.5 -vsb 0
    }]
    concat $low $high
} -match near -result {5.438786529686383 3.1 15 6.435259006574435 2.9 13}

test table-2.7 {between grid points on all four axes} -body {
    # L = 1.75 um, VDS = 0.875 V, VSB = 0.125 V, VGS = 0.85 V, each of the
    # eight corners read at its own shifted VGS.
    lmap quantity {id_w cdd vdsat gm_id} {
        look small $quantity -l 1.75e-6 -vgs 0.85 -vds 0.875 -vsb 0.125
    }
} -match near -result {9.155730093258526 6.875e-10 0.5028677461028802 12.079330991984781}

test table-2.8 {a value within round-off of a grid point is that point} {
    set near [look small id_w -l 1.0000000001e-6 -vgs 0.6 -vds 0.5 -vsb -1e-12]
    set exact [look small id_w -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0]
    expr {$near == $exact}
} 1

test table-2.9 {vgs with -vgs is the given VGS} {
    look small vgs -l 1.3e-6 -vgs 0.55 -vds 0.7 -vsb 0.1
} 0.55

test table-2.10 {options in any order} {
    expr {[look small cgs -vsb 0.1 -vgs 0.55 -l 1.3e-6 -vds 0.7]
        == [look small cgs -l 1.3e-6 -vds 0.7 -vsb 0.1 -vgs 0.55]}
} 1

# WEIGHTS OFF THE GRID
# Steps as index weight pairs, the weights rounded for comparison.
proc weights {steps} {
    lmap step $steps {list [lindex $step 0] [format %.6f [lindex $step 1]]}
}

test table-2.11 {a parabola at the first interval of VSB} {
    # Lagrange over 0, 0.3 and 0.6 V at 0.2 V: 0.04/0.18, 0.08/0.09, -0.02/0.18.
    weights [::bowstrip::table::curved {0 0.3 0.6 0.9} 0.2 0 0]
} {{0 0.222222} {1 0.888889} {2 -0.111111}}

test table-2.12 {a cubic inside the axis} {
    weights [::bowstrip::table::curved {0 0.3 0.6 0.9} 0.4 1 0]
} {{0 -0.061728} {1 0.740741} {2 0.370370} {3 -0.049383}}

test table-2.13 {no value beyond a bin edge at the end of the interval} {
    # 0.5 to 0.6 um ends on the edge at 0.6 um: ln 1.1 / ln 1.2 of the way.
    weights [::bowstrip::table::curved {5e-7 6e-7 7.5e-7 8e-7 1e-6} 5.5e-7 0 1 {5e-7 6e-7 8e-7 1e-6}]
} {{0 0.477241} {1 0.522759}}

test table-2.14 {an edge at a swept value belongs to the bin above it} {
    # 0.6 to 0.75 um leaves out 0.5 um below the edge at 0.6 um and keeps
    # the edge at 0.8 um itself.
    weights [::bowstrip::table::curved {5e-7 6e-7 7.5e-7 8e-7 1e-6} 7e-7 1 1 {5e-7 6e-7 8e-7 1e-6}]
} {{1 0.143513} {2 1.429307} {3 -0.572820}}

test table-2.15 {continuous either side of a swept L} -body {
    set table [table exponents]
    set below [::bowstrip::table::lookup $table id_w -l [expr {1e-6 * (1 - 1e-7)}] -vgs 0.3 -vds 0.5 -vsb 0]
    set on [::bowstrip::table::lookup $table id_w -l 1e-6 -vgs 0.3 -vds 0.5 -vsb 0]
    set above [::bowstrip::table::lookup $table id_w -l [expr {1e-6 * (1 + 1e-7)}] -vgs 0.3 -vds 0.5 -vsb 0]
    list [expr {abs($below / $on - 1) < 1e-6}] [expr {abs($above / $on - 1) < 1e-6}]
} -result {1 1}

test table-2.16 {a corner shifted past the end of the sweep is held there} -body {
    # L = 1.25 um at VGS = 1 V: 2 um is read at 1.0339 V, held at 1 V, where
    # ID/W is 10 uA/um; 1 um at 0.9839 V, 0.9195 of the way from 9 to 11
    # uA/um. The log blend of the three rows gives 10.5514.
    look small id_w -l 1.25e-6 -vgs 1 -vds 0.5 -vsb 0
} -match near -result [apply {{} {
    # s of the way to 2 um in log L; 1 um is read 0.05 s V below 1 V
    set s [expr {log(1.25) / log(2.0)}]
    expr {exp((1 - $s) * (0.25 * $s * log(9.0) + (1 - 0.25 * $s) * log(11.0)) + $s * log(10.0))}
}}]

# GM/ID LOOK-UP

test table-3.1 {largest gm/ID at the lowest VGS} -body {
    # L = 1 um, VDS = 0.5 V: 20 16 12 8 4. 19 is a quarter from 20 to 16,
    # 15 a quarter from 16 to 12; ID/W is 3^0.75 x 5^0.25 and 5^0.75 x 7^0.25.
    concat {*}[lmap target {19 15} {
        list [look small vgs -l 1e-6 -vds 0.5 -vsb 0 -gmid $target] \
            [look small id_w -l 1e-6 -vds 0.5 -vsb 0 -gmid $target]
    }]
} -match near -result {0.25 3.408658099402502 0.45 5.438786529686383}

test table-3.2 {largest gm/ID inside: the rising side is not searched} -body {
    # L = 2 um, VDS = 0.5 V: 18 22 14 15 6. 20 is on the way up at 0.3 V and
    # a quarter from 22 to 14 at 0.45 V; 18 is the grid point at 0.2 V and
    # halfway from 22 to 14. gds/ID is 0.9^0.75 x 1.1^0.25.
    list [look small vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid 20] \
        [look small gds_id -l 2e-6 -vds 0.5 -vsb 0 -gmid 20] \
        [look small vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid 18]
} -match near -result {0.45 0.9463026436589713 0.5}

test table-3.3 {first crossing past the largest gm/ID} -body {
    # 14.5 and 15 are crossed from 22 to 14 before 15 at 0.8 V.
    lmap target {14.5 15} {
        look small vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid $target
    }
} -match near -result {0.5875 0.575}

test table-3.4 {halfway between two VDS the curves are read at their own VTH} -body {
    # L = 1 um, VDS = 0.75 V: 20 16 12 8 4 at VDS = 0.5 V is read 25 mV up
    # and 18 22 14 10 5 at 1 V 25 mV down, held at 0.2 V, which gives 18.75
    # at 0.2 V and 18.5 at 0.4 V; linear weights alone gave a tie of 19.
    look small vgs -l 1e-6 -vds 0.75 -vsb 0 -gmid 19
} -returnCodes error -result {table_small.tbl: vgs at gm/ID = 19 1/V: gm/ID is outside the range 4.8125 to 18.75 1/V at L = 1e-6 m, VDS = 0.75 V, VSB = 0 V}

test table-3.8 {tie for the largest gm/ID takes the lower VGS} {
    # table_flat has one VTH everywhere, so nothing is shifted. L = 1 um,
    # VDS = 0.75 V: halfway between 20 16 12 8 4 and 18 22 14 10 5 is
    # 19 19 13 9 4.5.
    look flat vgs -l 1e-6 -vds 0.75 -vsb 0 -gmid 19
} 0.2

test table-3.5 {curve interpolated on L, VDS and VSB} -body {
    # L = 1.25 um, VDS = 0.75 V, VSB = 0.25 V: 18.454 18.562 13.713 10.147
    # 5.318 with the corners shifted; 17.75 lies between 18.562 and 13.713.
    list [look small vgs -l 1.25e-6 -vds 0.75 -vsb 0.25 -gmid 17.75] \
        [look small gds_id -l 1.25e-6 -vds 0.75 -vsb 0.25 -gmid 17.75]
} -match near -result {0.4438460407042364 1.1823965998149697}

test table-3.6 {largest and last gm/ID are in range} -body {
    lmap {l target} {1e-6 20 1e-6 4 2e-6 22 2e-6 6} {
        look small vgs -l $l -vds 0.5 -vsb 0 -gmid $target
    }
} -match near -result {0.2 1 0.4 1}

test table-3.7 {gm_id with -gmid is the target} -body {
    look small gm_id -l 1.25e-6 -vds 0.75 -vsb 0.25 -gmid 17.75
} -match near -result 17.75

# RANGE AND FLAG ERRORS

test table-4.1 {L below the swept range} -body {
    look small id_w -l 9.9e-7 -vgs 0.6 -vds 0.5 -vsb 0
} -returnCodes error -result {table_small.tbl: id_w at L = 9.9e-7 m: L is outside the swept range 1e-06 to 2e-06 m}

test table-4.2 {L above the swept range} -body {
    look small cgg -l 2.01e-6 -vgs 0.6 -vds 0.5 -vsb 0
} -returnCodes error -result {table_small.tbl: cgg at L = 2.01e-6 m: L is outside the swept range 1e-06 to 2e-06 m}

test table-4.3 {VDS below the swept range} -body {
    look small gds_id -l 1e-6 -vgs 0.6 -vds 0.49 -vsb 0
} -returnCodes error -result {table_small.tbl: gds_id at VDS = 0.49 V: VDS is outside the swept range 0.5 to 1 V}

test table-4.4 {VDS above the swept range} -body {
    look small gds_id -l 1e-6 -vgs 0.6 -vds 1.01 -vsb 0
} -returnCodes error -result {table_small.tbl: gds_id at VDS = 1.01 V: VDS is outside the swept range 0.5 to 1 V}

test table-4.5 {VSB below the swept range} -body {
    look small vth -l 1e-6 -vgs 0.6 -vds 0.5 -vsb -0.01
} -returnCodes error -result {table_small.tbl: vth at VSB = -0.01 V: VSB is outside the swept range 0 to 0.5 V}

test table-4.6 {VSB above the swept range} -body {
    look small vth -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0.51
} -returnCodes error -result {table_small.tbl: vth at VSB = 0.51 V: VSB is outside the swept range 0 to 0.5 V}

test table-4.7 {VGS below the swept range} -body {
    look small id_w -l 1e-6 -vgs 0.19 -vds 0.5 -vsb 0
} -returnCodes error -result {table_small.tbl: id_w at VGS = 0.19 V: VGS is outside the swept range 0.2 to 1 V}

test table-4.8 {VGS above the swept range} -body {
    look small id_w -l 1e-6 -vgs 1.01 -vds 0.5 -vsb 0
} -returnCodes error -result {table_small.tbl: id_w at VGS = 1.01 V: VGS is outside the swept range 0.2 to 1 V}

test table-4.9 {gm/ID above the largest} -body {
    look small vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid 22.5
} -returnCodes error -result {table_small.tbl: vgs at gm/ID = 22.5 1/V: gm/ID is outside the range 6 to 22 1/V at L = 2e-6 m, VDS = 0.5 V, VSB = 0 V}

test table-4.10 {gm/ID below the one at the highest VGS} -body {
    look small vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid 5.9
} -returnCodes error -result {table_small.tbl: vgs at gm/ID = 5.9 1/V: gm/ID is outside the range 6 to 22 1/V at L = 2e-6 m, VDS = 0.5 V, VSB = 0 V}

test table-4.11 {lowest edge of every axis} -body {
    look small id_w -l 1e-6 -vgs 0.2 -vds 0.5 -vsb 0
} -match near -result 3.0

test table-4.12 {highest edge of every axis} -body {
    look small id_w -l 2e-6 -vgs 1 -vds 1 -vsb 0.5
} -match near -result 10.0

test table-4.13 {axis of one value takes that value only} -body {
    list [look single gm_id -l 1e-6 -vgs 0.4 -vds 0.5 -vsb 0] \
        [catch {look single gm_id -l 1.1e-6 -vgs 0.4 -vds 0.5 -vsb 0} message] $message
} -result {16.0 1 {table_single.tbl: gm_id at L = 1.1e-6 m: L takes only the swept value 1e-06 m}}

test table-4.14 {range error code} {
    code {look small id_w -l 1e-6 -vgs 1.01 -vds 0.5 -vsb 0}
} {BOWSTRIP TABLE RANGE}

test table-4.15 {flagged point at the requested grid point} -body {
    look flag cgg -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0
} -returnCodes error -result {table_flag.tbl: cgg uses the point L = 1e-06 m, VGS = 0.6 V, VDS = 0.5 V, VSB = 0 V, flagged for a negative noise density}

test table-4.16 {flagged point as a corner in VGS, L, VDS and VSB} -body {
    lmap request {
        {-l 1e-6 -vgs 0.7 -vds 0.5 -vsb 0}
        {-l 1.5e-6 -vgs 0.6 -vds 0.5 -vsb 0}
        {-l 1e-6 -vgs 0.6 -vds 0.75 -vsb 0.25}
    } {
        code {look flag sth {*}$request}
    }
} -result {{BOWSTRIP TABLE FLAG} {BOWSTRIP TABLE FLAG} {BOWSTRIP TABLE FLAG}}

test table-4.17 {look-ups next to the flagged point} -body {
    # ID/W at VGS = 0.5 V, VDS = 1 V: 6 and 8 uA/um either side, sqrt(48).
    list [look flag id_w -l 1e-6 -vgs 0.8 -vds 0.5 -vsb 0] \
        [look flag id_w -l 1e-6 -vgs 0.5 -vds 1 -vsb 0] \
        [look flag id_w -l 2e-6 -vgs 0.6 -vds 0.5 -vsb 0]
} -match near -result {9.0 6.928203230275505 6.0}

test table-4.18 {flagged point bracketing the gm/ID} -body {
    # L = 1 um, VDS = 0.5 V: 12 at the flagged 0.6 V, 10 between 12 and 8.
    look flag vgs -l 1e-6 -vds 0.5 -vsb 0 -gmid 10
} -returnCodes error -result {table_flag.tbl: vgs uses the point L = 1e-06 m, VGS = 0.6 V, VDS = 0.5 V, VSB = 0 V, flagged for a negative noise density}

test table-4.19 {gm/ID search walks past a flagged point} -body {
    # 6 lies between 8 and 4, past the flagged 12; 16 is the grid point before.
    list [look flag vgs -l 1e-6 -vds 0.5 -vsb 0 -gmid 6] \
        [look flag vgs -l 1e-6 -vds 0.5 -vsb 0 -gmid 16]
} -match near -result {0.9 0.4}

# FILE ERRORS

test table-5.1 {missing file} -body {
    table absent
} -returnCodes error -match tail -result {table_absent.tbl: no such table file}

test table-5.2 {empty file} -body {
    table empty
} -returnCodes error -match tail -result {table_empty.tbl: no column header, the file is empty or all comments}

test table-5.3 {header and no rows} -body {
    table no_rows
} -returnCodes error -match tail -result {table_no_rows.tbl: no data rows after the header on line 2}

test table-5.4 {missing column} -body {
    table missing_column
} -returnCodes error -match tail -result {table_missing_column.tbl line 3: header lacks column cgd/W[F/um]}

test table-5.5 {renamed column} -body {
    table renamed_column
} -returnCodes error -match tail -result {table_renamed_column.tbl line 3: header column 5 is ID[A], expected ID/W[A/um]}

test table-5.6 {extra column} -body {
    table extra_column
} -returnCodes error -match tail -result {table_extra_column.tbl line 3: header has unknown column gm[S]}

test table-5.7 {garbled field} -body {
    table garbled
} -returnCodes error -match tail -result {table_garbled.tbl line 5: VGS[V] '0.2O' is not a finite number}

test table-5.8 {row cut short} -body {
    table short_row
} -returnCodes error -match tail -result {table_short_row.tbl line 6: 16 fields, expected 17}

test table-5.9 {nan field} -body {
    table nan
} -returnCodes error -match tail -result {table_nan.tbl line 4: sth/W[A^2/Hz/um] 'nan' is not a finite number}

test table-5.10 {infinite field} -body {
    table inf
} -returnCodes error -match tail -result {table_inf.tbl line 4: sfl/W[A^2/Hz/um] '-inf' is not a finite number}

test table-5.11 {flag of 2} -body {
    table flag_two
} -returnCodes error -match tail -result {table_flag_two.tbl line 4: flag 2 is neither 0 nor 1}

test table-5.12 {duplicated point} -body {
    table duplicate
} -returnCodes error -match tail -result {table_duplicate.tbl line 6: repeats the point of line 3 (L = 1e-06 m, VGS = 0.2 V, VDS = 0.5 V, VSB = 0 V)}

test table-5.13 {incomplete grid} -body {
    table incomplete
} -returnCodes error -match tail -result {table_incomplete.tbl: incomplete grid, 1 of 4 points missing, for example L = 2e-06 m, VGS = 0.2 V, VDS = 0.5 V, VSB = 0 V}

test table-5.14 {one VGS value} -body {
    table one_vgs
} -returnCodes error -match tail -result {table_one_vgs.tbl: one VGS value only (0.2 V), at least 2 are needed}

test table-5.15 {error codes of file errors} {
    list [code {table absent}] [code {table garbled}] [code {table incomplete}]
} {{BOWSTRIP TABLE FILE} {BOWSTRIP TABLE FORMAT} {BOWSTRIP TABLE FORMAT}}

# BAD CALLS

test table-6.1 {unknown quantity} -body {
    look small gm -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0
} -returnCodes error -result {unknown quantity 'gm', must be one of id_w, gm_id, gds_id, gmb_id, cgg, cgs, cgd, cdd, vth, vdsat, sth, sfl, vgs}

test table-6.2 {unknown option} -body {
    look small id_w -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0 -w 2e-6
} -returnCodes error -result {unknown option '-w', must be -l, -vds, -vsb, -vgs or -gmid}

test table-6.3 {both -vgs and -gmid} -body {
    look small id_w -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0 -gmid 12
} -returnCodes error -result {give exactly one of -vgs and -gmid}

test table-6.4 {neither -vgs nor -gmid} -body {
    look small id_w -l 1e-6 -vds 0.5 -vsb 0
} -returnCodes error -result {give exactly one of -vgs and -gmid}

test table-6.5 {missing -l} -body {
    look small id_w -vgs 0.6 -vds 0.5 -vsb 0
} -returnCodes error -result {option -l is missing}

test table-6.6 {value that is not a number} -body {
    look small id_w -l 1e-6 -vgs 0.6 -vds 0.5V -vsb 0
} -returnCodes error -result {option -vds: '0.5V' is not a finite number}

test table-6.7 {value that is not finite} -body {
    look small id_w -l 1e-6 -vgs nan -vds 0.5 -vsb 0
} -returnCodes error -result {option -vgs: 'nan' is not a finite number}

test table-6.8 {option without a value} -body {
    look small id_w -l 1e-6 -vgs 0.6 -vds 0.5 -vsb
} -returnCodes error -result {option -vsb has no value}

test table-6.9 {option given twice} -body {
    look small id_w -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0 -l 2e-6
} -returnCodes error -result {option -l is given twice}

test table-6.10 {usage error code} {
    code {look small gm -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0}
} {BOWSTRIP TABLE USAGE}

# TABLE IMAGE

namespace eval imagetest {
    variable scratch [file join [file dirname [file dirname $::cases]] build test table]
    variable row {2e-06 0.6 1 0.5 6e-06}

    # a copy of a case table without an image
    proc copy {name} {
        variable scratch
        file mkdir $scratch
        set path [file join $scratch table_$name.tbl]
        file delete $path [::bowstrip::table::image_path $path]
        file copy [file join $::cases table_$name.tbl] $path
        return $path
    }

    proc bytes {path} {
        set channel [open $path rb]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    }

    proc write {path bytes} {
        set channel [open $path wb]
        puts -nonewline $channel $bytes
        close $channel
    }

    proc edit {path from to} {
        set bytes [bytes $path]
        set at [string first $from $bytes]
        if {$at < 0} {
            error "$path: '$from' not found"
        }
        write $path [string replace $bytes $at [expr {$at + [string length $from] - 1}] $to]
    }

    # 1 when the image beside the table matches its text
    proc cached {path} {
        set bytes [bytes $path]
        set table [::bowstrip::table::read_image $path [string length $bytes] [zlib crc32 $bytes]]
        expr {[dict size $table] > 0}
    }

    # 6 A/m in the text of table_small
    proc id_w {table} {
        ::bowstrip::table::lookup $table id_w -l 2e-6 -vgs 0.6 -vds 1 -vsb 0.5
    }

    # Loads table_small once to write its image, damages the image with the
    # script, and loads it again.
    proc damaged {script} {
        set path [copy small]
        ::bowstrip::table::load $path
        set image [::bowstrip::table::image_path $path]
        apply [list image $script ::imagetest] $image
        list [cached $path] [id_w [::bowstrip::table::load $path]] [cached $path]
    }
}

customMatch scratch {apply {{expected actual} {
    string equal $expected [string map [list $::imagetest::scratch/ {}] $actual]
}}}

test table-7.1 {first load writes an image of the same table} {
    set path [imagetest::copy small]
    set text [::bowstrip::table::load $path]
    set bytes [imagetest::bytes $path]
    set image [::bowstrip::table::read_image $path [string length $bytes] [zlib crc32 $bytes]]
    list [file isfile [::bowstrip::table::image_path $path]] [string equal $text $image]
} {1 1}

test table-7.2 {look-ups through the image} -body {
    set path [imagetest::copy small]
    ::bowstrip::table::load $path
    set table [::bowstrip::table::load $path]
    list [imagetest::cached $path] [imagetest::id_w $table] \
        [::bowstrip::table::lookup $table vgs -l 2e-6 -vds 0.5 -vsb 0 -gmid 20] \
        [llength [dict get $table points]]
} -match near -result {1 6.0 0.45 40}

test table-7.3 {flagged point refused through the image} {
    set path [imagetest::copy flag]
    ::bowstrip::table::load $path
    set table [::bowstrip::table::load $path]
    list [imagetest::cached $path] \
        [code {::bowstrip::table::lookup $table cgg -l 1e-6 -vgs 0.6 -vds 0.5 -vsb 0}]
} {1 {BOWSTRIP TABLE FLAG}}

test table-7.4 {metadata outside ASCII kept by the image} {
    set path [imagetest::copy small]
    imagetest::edit $path "width 2e-06" [encoding convertto utf-8 "width 2e-06 unit \u00b5m"]
    ::bowstrip::table::load $path
    set table [::bowstrip::table::load $path]
    list [imagetest::cached $path] [expr {[dict get [::bowstrip::table::meta $table] unit] eq "\u00b5m"}]
} {1 1}

# The reader must not follow the locale: a child interpreter with a system
# encoding of iso8859-1 stands for a machine with LANG unset.
test table-7.8 {UTF-8 metadata read the same from text and image under iso8859-1} {
    set path [imagetest::copy small]
    imagetest::edit $path "width 2e-06" [encoding convertto utf-8 "width 2e-06 unit \u00b5m"]
    set child [interp create]
    $child eval [list encoding system iso8859-1]
    $child eval [list source [file join [file dirname $::cases] .. lib bowstrip table.tcl]]
    set units [$child eval [list apply {{path} {
        set text [dict get [::bowstrip::table::meta [::bowstrip::table::load $path]] unit]
        set image [dict get [::bowstrip::table::meta [::bowstrip::table::load $path]] unit]
        list [encoding system] $text $image
    }} $path]]
    interp delete $child
    list [lindex $units 0] [expr {[lindex $units 1] eq "\u00b5m"}] [expr {[lindex $units 2] eq "\u00b5m"}] \
        [imagetest::cached $path]
} {iso8859-1 1 1 1}

test table-7.5 {value changed in the text at the same size} -body {
    set path [imagetest::copy small]
    ::bowstrip::table::load $path
    set size [file size $path]
    imagetest::edit $path $imagetest::row {2e-06 0.6 1 0.5 8e-06}
    list [expr {[file size $path] - $size}] [imagetest::cached $path] \
        [imagetest::id_w [::bowstrip::table::load $path]] [imagetest::cached $path]
} -match near -result {0 0 8.0 1}

test table-7.6 {text one byte longer or shorter than the image holds} -body {
    set path [imagetest::copy small]
    set text [imagetest::bytes $path]
    set found {}
    foreach changed [list $text\n [string range $text 0 end-1]] {
        imagetest::write $path $text
        ::bowstrip::table::load $path
        imagetest::write $path $changed
        lappend found [imagetest::cached $path] [imagetest::id_w [::bowstrip::table::load $path]] \
            [imagetest::cached $path]
    }
    set found
} -match near -result {0 6.0 1 0 6.0 1}

test table-7.7 {garbled text beside the image of the good text} -body {
    set path [imagetest::copy small]
    ::bowstrip::table::load $path
    imagetest::edit $path $imagetest::row {2e-06 0.6 1 0.5 6e-0O}
    ::bowstrip::table::load $path
} -returnCodes error -match scratch -result {table_small.tbl line 55: ID/W[A/um] '6e-0O' is not a finite number}

test table-7.8 {text removed, image left} -body {
    set path [imagetest::copy small]
    ::bowstrip::table::load $path
    file delete $path
    list [file isfile [::bowstrip::table::image_path $path]] [code {::bowstrip::table::load $path}] \
        [catch {::bowstrip::table::load $path} message] $message
} -match scratch -result {1 {BOWSTRIP TABLE FILE} 1 {table_small.tbl: no such table file}}

test table-7.9 {image one byte short} -body {
    imagetest::damaged {
        write $image [string range [bytes $image] 0 end-1]
    }
} -match near -result {0 6.0 1}

test table-7.10 {image one byte long} -body {
    imagetest::damaged {
        write $image [bytes $image]\n
    }
} -match near -result {0 6.0 1}

test table-7.11 {image cut inside its header} -body {
    imagetest::damaged {
        write $image [string range [bytes $image] 0 29]
    }
} -match near -result {0 6.0 1}

test table-7.12 {empty image} -body {
    imagetest::damaged {
        write $image {}
    }
} -match near -result {0 6.0 1}

test table-7.13 {value changed in the image} -body {
    imagetest::damaged {
        edit $image $::imagetest::row {2e-06 0.6 1 0.5 9e-06}
    }
} -match near -result {0 6.0 1}

test table-7.14 {image of another version} -body {
    imagetest::damaged {
        set tag $::bowstrip::table::image_tag
        regexp {(\d+)\n$} $tag -> version
        edit $image $tag [regsub {\d+\n$} $tag "[expr {$version + 1}]\n"]
    }
} -match near -result {0 6.0 1}

test table-7.15 {image claiming a huge row block} -body {
    imagetest::damaged {
        set at [expr {[string length $::bowstrip::table::image_tag] + 16}]
        set bytes [bytes $image]
        write $image [string replace $bytes $at $at+7 [binary format W 0x7fffffffffff]]
    }
} -match near -result {0 6.0 1}

test table-7.16 {image with one row fewer than the grid} -body {
    set path [imagetest::copy small]
    set table [::bowstrip::table::load $path]
    set bytes [imagetest::bytes $path]
    ::bowstrip::table::write_image $path [string length $bytes] [zlib crc32 $bytes] \
        [dict replace $table points [lrange [dict get $table points] 0 end-1]]
    list [imagetest::cached $path] [imagetest::id_w [::bowstrip::table::load $path]] \
        [imagetest::cached $path]
} -match near -result {0 6.0 1}

test table-7.17 {image that cannot be written} -body {
    set path [imagetest::copy small]
    file mkdir $path.[pid].cache
    set value [imagetest::id_w [::bowstrip::table::load $path]]
    file delete -force $path.[pid].cache
    list $value [file exists [::bowstrip::table::image_path $path]]
} -match near -result {6.0 0}

if {![info exists ::bowstrip_all]} { cleanupTests }
