package require Tcl 8.6
package require bowstrip::device
package require bowstrip::kit
package provide bowstrip::ota 0.1
namespace eval ::bowstrip::ota {
    variable pi 3.141592653589793
}

# DEVICE OPERATING POINTS
# Every bias is a magnitude, as in the tables: VSG, VSD and VBS for a pfet.

proc ::bowstrip::ota::width {sizing name} {
    set device [dict get $sizing devices $name]
    return [expr {[dict get $device fingers] * [dict get $device wf]}]
}

proc ::bowstrip::ota::table {ctx corner name sizing} {
    return [dict get $ctx tables $corner [dict get $sizing devices $name type]]
}

# The device at a drain current, or at a gate voltage with -vgs.
proc ::bowstrip::ota::op {ctx sizing corner name vds vsb args} {
    set w [width $sizing $name]
    set l [dict get $sizing devices $name l]
    set table [table $ctx $corner $name $sizing]
    lassign $args kind value
    if {$kind eq "-vgs"} {
        set point [::bowstrip::device::at $table -l $l -vds $vds -vsb $vsb -vgs $value]
    } else {
        set point [::bowstrip::device::at $table -l $l -vds $vds -vsb $vsb -id_w [expr {$value / $w}]]
    }
    set id [expr {[dict get $point id_w] * $w}]
    dict set point id $id
    dict set point w $w
    dict set point l $l
    dict set point vds $vds
    dict set point vsb $vsb
    foreach {quantity ratio} {gm gm_id gds gds_id gmb gmb_id} {
        dict set point $quantity [expr {[dict get $point $ratio] * $id}]
    }
    return $point
}

# A diode-connected device: VDS equals VGS.
proc ::bowstrip::ota::diode {ctx sizing corner name current vsb} {
    set vgs 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set point [op $ctx $sizing $corner $name $vgs $vsb -id $current]
        if {abs([dict get $point vgs] - $vgs) < 1e-5} {
            break
        }
        set vgs [dict get $point vgs]
    }
    return $point
}

# A mirror output: the current at a gate voltage and a drain voltage.
proc ::bowstrip::ota::mirror {ctx sizing corner name vgs vds} {
    return [op $ctx $sizing $corner $name $vds 0 -vgs $vgs]
}

# BIAS CORE
# MB1 and MB4 carry one branch, MB2, RB and MB3 the other. For a current i
# in the MB2 branch the loop gives back a current; the solution is where the
# two agree. A scan in quarter decades finds where the excess turns from
# positive (the K-times wider MB2 at low current) to negative (the resistor
# at high current), skipping points whose look-ups leave the sweep, and the
# Illinois form of regula falsi on log(i) finishes it.
proc ::bowstrip::ota::core {ctx sizing corner} {
    set vdd [dict get $ctx corners $corner vdd]
    set r [dict get $sizing resistance $corner]
    set bracket {}
    set previous {}
    for {set k 0} {$k <= 16} {incr k} {
        set current [expr {1e-8 * pow(10.0, $k / 4.0)}]
        if {$current * $r > $vdd} {
            break
        }
        if {[catch {core_excess $ctx $sizing $corner $current $r $vdd} excess options]} {
            if {[lrange [dict get $options -errorcode] 0 2] ne {BOWSTRIP TABLE RANGE}} {
                return -options $options $excess
            }
            continue
        }
        if {$previous ne "" && [lindex $previous 1] > 0 && $excess <= 0} {
            set bracket [list {*}$previous $current $excess]
            break
        }
        set previous [list $current $excess]
    }
    if {$bracket eq ""} {
        error "bias core at $corner: no current between 10 nA and [format %.3g [expr {$vdd / $r}]] A\
            closes the loop with R = [format %.4g $r] ohm"
    }
    lassign $bracket low flow high fhigh
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set side 0
    set c $a
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {($a * $fhigh - $b * $flow) / ($fhigh - $flow)}]
        set fc [core_excess $ctx $sizing $corner [expr {exp($c)}] $r $vdd]
        if {abs($fc) < 1e-5 * exp($c) || $b - $a < 1e-6} {
            break
        }
        if {$fc > 0} {
            set a $c
            set flow $fc
            if {$side == -1} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side -1
        } else {
            set b $c
            set fhigh $fc
            if {$side == 1} {
                set flow [expr {$flow / 2.0}]
            }
            set side 1
        }
    }
    return [core_state $ctx $sizing $corner [expr {exp($c)}] $r $vdd]
}

proc ::bowstrip::ota::well_on_source {ctx name} {
    lassign [dict get $ctx design devices $name nets] drain gate source body
    return [expr {$body eq $source}]
}

proc ::bowstrip::ota::core_excess {ctx sizing corner current r vdd} {
    set state [core_state $ctx $sizing $corner $current $r $vdd]
    return [expr {[dict get $state mb2 id] - $current}]
}

proc ::bowstrip::ota::core_state {ctx sizing corner current r vdd} {
    set mb3 [diode $ctx $sizing $corner MB3 $current 0]
    set vbn [dict get $mb3 vgs]
    set vsg 1.0
    foreach pass {1 2} {
        set mb4 [mirror $ctx $sizing $corner MB4 $vbn [expr {$vdd - $vsg}]]
        set mb1 [diode $ctx $sizing $corner MB1 [dict get $mb4 id] 0]
        set vsg [dict get $mb1 vgs]
    }
    set drop [expr {$current * $r}]
    set vsg2 [expr {$vsg - $drop}]
    set vsb [expr {[well_on_source $ctx MB2] ? 0.0 : $drop}]
    set mb2 [op $ctx $sizing $corner MB2 [expr {$vdd - $drop - $vbn}] $vsb -vgs $vsg2]
    return [dict create current $current drop $drop vsg $vsg vbn $vbn \
        mb1 $mb1 mb2 $mb2 mb3 $mb3 mb4 $mb4]
}

# CASCODE BIAS AND CORE BRANCHES

# The feeds' currents move with their drain voltages, so the passes keep the
# resistor drops inside the sweep while they converge, and the last pass
# takes the nodes as they are.
proc ::bowstrip::ota::cascode_bias {ctx sizing corner core} {
    set vdd [dict get $ctx corners $corner vdd]
    set vsg [dict get $core vsg]
    set vbn [dict get $core vbn]
    set rn [dict get $sizing shift_n $corner]
    set rp [dict get $sizing shift_p $corner]
    set vbnc 1.2
    set vsgc 1.2
    foreach pass {1 2 3 4 5 final} {
        set guard [expr {$pass eq "final" ? "expr" : "::bowstrip::ota::inside_body"}]
        set before [list $vbnc $vsgc]
        set mb5 [mirror $ctx $sizing $corner MB5 $vsg [expr {$vdd - $vbnc}]]
        set dropn [$guard {[dict get $mb5 id] * $rn}]
        set mb6 [diode $ctx $sizing $corner MB6 [dict get $mb5 id] $dropn]
        set vbnc [expr {$dropn + [dict get $mb6 vgs]}]
        set mb7 [mirror $ctx $sizing $corner MB7 $vbn [expr {$vdd - $vsgc}]]
        set dropp [$guard {[dict get $mb7 id] * $rp}]
        set mb8 [diode $ctx $sizing $corner MB8 [dict get $mb7 id] $dropp]
        set vsgc [expr {$dropp + [dict get $mb8 vgs]}]
        if {$pass eq "final"} {
            break
        }
        # settled with neither drop held by the guard: a final pass would repeat this one
        if {[settled $before [list $vbnc $vsgc]] && $dropn == [expr {[dict get $mb5 id] * $rn}]
                && $dropp == [expr {[dict get $mb7 id] * $rp}]} {
            break
        }
    }
    return [dict create vbnc $vbnc vbpc [expr {$vdd - $vsgc}] mb5 $mb5 mb6 $mb6 mb7 $mb7 mb8 $mb8]
}

# Output common mode at VCMREF, as the servo of the small-signal benches
# holds it. Node voltages are from vss; device biases are magnitudes.
proc ::bowstrip::ota::branches {ctx sizing corner core cascode} {
    set design [dict get $ctx design]
    set vdd [dict get $ctx corners $corner vdd]
    set vcm [expr {[dict get $design vcmref] * $vdd}]
    set vicm [dict get $design vicm]
    set vsg [dict get $core vsg]
    set vbnc [dict get $cascode vbnc]
    set vbpc [dict get $cascode vbpc]

    # node estimates, kept inside the sweep while they converge
    set source [expr {$vdd - 0.4}]
    set fold 0.4
    set tail [expr {$vicm + 1.0}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set before [list $source $fold $tail]
        set m14 [mirror $ctx $sizing $corner M14 $vsg [inside {$vdd - $source}]]
        set out [dict get $m14 id]
        set m16 [op $ctx $sizing $corner M16 [inside {$source - $vcm}] [expr {$vdd - $source}] -id $out]
        set source [expr {min($vdd - 0.1, $vbpc + [dict get $m16 vgs])}]
        set m18 [op $ctx $sizing $corner M18 [inside {$vcm - $fold}] $fold -id $out]
        set fold [expr {max(0.1, $vbnc - [dict get $m18 vgs])}]
        set m11 [mirror $ctx $sizing $corner M11 $vsg [inside {$vdd - $tail}]]
        set half [expr {[dict get $m11 id] / 2.0}]
        set m12 [op $ctx $sizing $corner M12 [inside {$tail - $fold}] 0 -id $half]
        set tail [expr {min($vdd - 0.1, $vicm + [dict get $m12 vgs])}]
        if {[settled $before [list $source $fold $tail]]} {
            break
        }
    }

    # the converged nodes, with no guard
    set m14 [mirror $ctx $sizing $corner M14 $vsg [expr {$vdd - $source}]]
    set out [dict get $m14 id]
    set m16 [op $ctx $sizing $corner M16 [expr {$source - $vcm}] [expr {$vdd - $source}] -id $out]
    set m18 [op $ctx $sizing $corner M18 [expr {$vcm - $fold}] $fold -id $out]
    set m11 [mirror $ctx $sizing $corner M11 $vsg [expr {$vdd - $tail}]]
    set m12 [op $ctx $sizing $corner M12 [expr {$tail - $fold}] 0 -id [expr {[dict get $m11 id] / 2.0}]]
    set m20 [op $ctx $sizing $corner M20 $fold 0 -id [expr {[dict get $m11 id] / 2.0 + $out}]]
    return [dict create vcm $vcm tail $tail fold $fold source $source cmfb [dict get $m20 vgs] \
        M11 $m11 M12 $m12 M14 $m14 M16 $m16 M18 $m18 M20 $m20]
}

# Node voltages that moved by less than 0.1 mV in a pass.
proc ::bowstrip::ota::settled {before after} {
    foreach a $before b $after {
        if {abs($a - $b) > 1e-4} {
            return 0
        }
    }
    return 1
}

proc ::bowstrip::ota::inside_body {expression} {
    set vsb [uplevel 1 [list expr $expression]]
    return [expr {min(1.2, max(0.0, $vsb))}]
}

proc ::bowstrip::ota::inside {expression} {
    set vds [uplevel 1 [list expr $expression]]
    return [expr {min(2.5, max(0.1, $vds))}]
}

# The replica sets vbias. Its tail copy sees the tail's drain voltage less
# (VICM - vbias), through MR12 at the pair's current density.
proc ::bowstrip::ota::replica {ctx sizing corner core cascode branches} {
    set vdd [dict get $ctx corners $corner vdd]
    set vsg [dict get $core vsg]
    set vbnc [dict get $cascode vbnc]
    set vbpc [dict get $cascode vbpc]
    set vbias [dict get $branches cmfb]
    set rtail [dict get $branches tail]
    set rsource [dict get $branches source]
    set rfold [dict get $branches fold]
    # guarded passes until the nodes settle, then one pass as they are
    set final 0
    for {set pass 1} {!$final} {incr pass} {
        set final [expr {$pass == 5 || ($pass > 1 && [settled $before [list $vbias $rtail $rsource $rfold]])}]
        set guard [expr {$final ? "expr" : "::bowstrip::ota::inside"}]
        set before [list $vbias $rtail $rsource $rfold]
        set mr11 [mirror $ctx $sizing $corner MR11 $vsg [$guard {$vdd - $rtail}]]
        set mr12 [diode $ctx $sizing $corner MR12 [dict get $mr11 id] 0]
        set rtail [expr {min($vdd - 0.1, $vbias + [dict get $mr12 vgs])}]
        set mr14 [mirror $ctx $sizing $corner MR14 $vsg [$guard {$vdd - $rsource}]]
        set mr16 [op $ctx $sizing $corner MR16 [$guard {$rsource - $vbias}] \
            [expr {$vdd - $rsource}] -id [dict get $mr14 id]]
        set rsource [expr {min($vdd - 0.1, $vbpc + [dict get $mr16 vgs])}]
        set current [expr {[dict get $mr11 id] + [dict get $mr14 id]}]
        set mr18 [op $ctx $sizing $corner MR18 [$guard {$vbias - $rfold}] $rfold -id $current]
        set rfold [expr {max(0.1, $vbnc - [dict get $mr18 vgs])}]
        set mr20 [op $ctx $sizing $corner MR20 $rfold 0 -id $current]
        set vbias [dict get $mr20 vgs]
    }
    return [dict create vbias $vbias rtail $rtail rsource $rsource rfold $rfold current $current \
        MR11 $mr11 MR12 $mr12 MR14 $mr14 MR16 $mr16 MR18 $mr18 MR20 $mr20]
}

# WHOLE CIRCUIT AT ONE CORNER

proc ::bowstrip::ota::analyse {ctx sizing corner} {
    set core [core $ctx $sizing $corner]
    set cascode [cascode_bias $ctx $sizing $corner $core]
    set branches [branches $ctx $sizing $corner $core $cascode]
    set replica [replica $ctx $sizing $corner $core $cascode $branches]

    # operating points by device name
    set points [dict create MB1 [dict get $core mb1] MB2 [dict get $core mb2] \
        MB3 [dict get $core mb3] MB4 [dict get $core mb4]]
    foreach name {MB5 MB6 MB7 MB8} {
        dict set points $name [dict get $cascode [string tolower $name]]
    }
    foreach name {M11 M12 M14 M16 M18 M20} twin {M11 M13 M15 M17 M19 M21} {
        dict set points $name [dict get $branches $name]
        dict set points $twin [dict get $branches $name]
    }
    foreach name {MR11 MR12 MR14 MR16 MR18 MR20} {
        dict set points $name [dict get $replica $name]
    }

    # the comparator's copy of MB2, off the kickx node near VDD
    set vdd [dict get $ctx corners $corner vdd]
    dict set points MS4 [op $ctx $sizing $corner MS4 [expr {$vdd - 0.1}] 0.0 -vgs [dict get $core vbn]]
    set nodes [dict create vdd [dict get $ctx corners $corner vdd] \
        vbp [expr {[dict get $ctx corners $corner vdd] - [dict get $core vsg]}] \
        vbn [dict get $core vbn] vbnc [dict get $cascode vbnc] vbpc [dict get $cascode vbpc]]
    foreach key {vcm tail fold source cmfb} {
        dict set nodes $key [dict get $branches $key]
    }
    foreach key {vbias rtail rsource rfold} {
        dict set nodes $key [dict get $replica $key]
    }
    set result [dict create corner $corner points $points nodes $nodes \
        core_current [dict get $core current] replica_current [dict get $replica current]]
    lassign [startup_branch $ctx $sizing $corner $result] walk off
    dict set result startup [dict create walk $walk off $off integral [branch_integral $walk]]
    dict set result figures [figures $ctx $sizing $corner $result]
    dict set result figures [dict merge [dict get $result figures] \
        [swing $ctx $sizing $corner $core $cascode $branches [dict get $result figures knee]]]
    dict set result figures [dict merge [dict get $result figures] [wake $ctx $sizing $corner $result]]
    return $result
}

# The small-signal figures alone, for the sizer's trial steps at one
# corner: the core, the cascode bias and the branches, without the replica
# and the wake-up, and the swing only when asked. Its supply leaves out the
# replica and the start-up copy.
proc ::bowstrip::ota::analyse_light {ctx sizing corner {with_swing 1}} {
    set core [core $ctx $sizing $corner]
    set cascode [cascode_bias $ctx $sizing $corner $core]
    set branches [branches $ctx $sizing $corner $core $cascode]
    set points [dict create MB4 [dict get $core mb4] MB5 [dict get $cascode mb5] MB7 [dict get $cascode mb7]]
    foreach name {M11 M12 M14 M16 M18 M20} twin {M11 M13 M15 M17 M19 M21} {
        dict set points $name [dict get $branches $name]
        dict set points $twin [dict get $branches $name]
    }
    set nodes [dict create vcm [dict get $branches vcm] fold [dict get $branches fold] \
        source [dict get $branches source]]
    set figures [small_signal [dict get $ctx design] $points $nodes [dict get $sizing cc] [dict get $sizing cs]]
    dict set figures supply [branch_supply $points [dict get $core current]]
    if {$with_swing} {
        set figures [dict merge $figures [swing $ctx $sizing $corner $core $cascode $branches [dict get $figures knee]]]
    }
    return [dict create corner $corner points $points nodes $nodes figures $figures]
}

# The supply of the core and the main branches alone, as analyse_light has it.
proc ::bowstrip::ota::branch_supply {points core} {
    set sum $core
    foreach name {M11 M14 M15 MB4 MB5 MB7} {
        set sum [expr {$sum + [dict get $points $name id]}]
    }
    return $sum
}

# FIGURES

proc ::bowstrip::ota::cap {point quantity} {
    return [expr {[dict get $point $quantity] * [dict get $point w]}]
}

proc ::bowstrip::ota::noise_current {point} {
    return [expr {([dict get $point sth] + [dict get $point sfl]) * [dict get $point w]}]
}

proc ::bowstrip::ota::parallel {args} {
    set sum 0.0
    foreach r $args {
        set sum [expr {$sum + 1.0 / $r}]
    }
    return [expr {1.0 / $sum}]
}

proc ::bowstrip::ota::figures {ctx sizing corner result} {
    set nodes [dict get $result nodes]
    set figures [small_signal [dict get $ctx design] [dict get $result points] $nodes \
        [dict get $sizing cc] [dict get $sizing cs]]
    set replica_error [expr {[dict get $nodes cmfb] - [dict get $nodes vbias]}]
    set injection [injection $ctx $sizing $corner $nodes]
    return [dict merge $figures [dict create supply [supply $result] replica_error $replica_error \
        injection $injection cm_error [expr {abs($replica_error) + $injection}] \
        tail [dict get $result points M11 id] out [dict get $result points M14 id] \
        core [dict get $result core_current] settle [settling $ctx $sizing $corner $result]]]
}

# The thesis relations (An Integrated Circuit Biosensor for Hyperthermia
# Cancer Treatment, Sections 4.3.1 to 4.3.3) on the core's operating points.
proc ::bowstrip::ota::small_signal {design points nodes cc cs} {
    variable pi
    foreach name {M12 M14 M16 M18 M20} {
        set $name [dict get $points $name]
    }

    # gm12 and the output node with Cs across Cc, as in ph2
    set gm12 [dict get $M12 gm]
    set cl [expr {[dict get $design load] + $cc + $cs + [cap $M16 cdd] + [cap $M18 cdd]}]
    set gbw [expr {$gm12 / (2 * $pi * $cl)}]

    # folding node and its pole
    set cfold [expr {[cap $M12 cdd] + [cap $M20 cdd] + [cap $M18 cgs] + [cap $M18 cdd] - [cap $M18 cgd]}]
    set gfold [expr {[dict get $M18 gm] + [dict get $M18 gmb]}]
    set pole [expr {$gfold / (2 * $pi * $cfold)}]
    set pm [expr {90.0 - atan($gbw / $pole) * 180.0 / $pi}]

    # output resistance (Figure 4-4) and the clocked load of Cs
    set rup [cascode_resistance $M16 [dict get $M14 gds]]
    set rdown [cascode_resistance $M18 [expr {[dict get $M20 gds] + [dict get $M12 gds]}]]
    set rclock [expr {1.0 / ([dict get $design clock] * $cs)}]
    set gain [expr {$gm12 * [parallel $rup $rdown $rclock]}]

    # output range where the cascodes reach VDSAT, the first guess of the swing
    set vcm [dict get $nodes vcm]
    set high [expr {[dict get $nodes source] - [dict get $M16 vdsat]}]
    set low [expr {[dict get $nodes fold] + [dict get $M18 vdsat]}]
    set knee [expr {4.0 * min($high - $vcm, $vcm - $low)}]

    # input-referred noise of both halves
    set density [expr {2.0 * ([noise_current $M12] + [noise_current $M20] + [noise_current $M14]) / ($gm12 * $gm12)}]
    return [dict create gm12 $gm12 cl $cl gbw $gbw cfold $cfold fold_pole $pole pm $pm \
        rup $rup rdown $rdown rclock $rclock gain $gain gain_db [expr {20 * log10($gain)}] \
        knee_high $high knee_low $low knee $knee noise [expr {sqrt($density)}]]
}

# Rout of a cascode on a source resistance (thesis Figure 4-2b).
proc ::bowstrip::ota::cascode_resistance {point below} {
    set ro [expr {1.0 / [dict get $point gds]}]
    set rs [expr {1.0 / $below}]
    return [expr {$ro + $rs * (1.0 + ([dict get $point gm] + [dict get $point gmb]) * $ro)}]
}

# SWING AT THE 60 DB EDGE
# With the loop forcing a differential output vd, outp sits at vcm + vd/2
# and outn at vcm - vd/2. The source stacks keep their gates on vbp and
# vbpc, so the current of the squeezed one falls once it leaves saturation.
# Each sink stack carries what its source stack gives, less the clocked
# load's current, with its fold node set by the cascode, and the common-mode
# loop moves cmfb until the two sinks carry both branches and the tail. The
# gain at vd comes from the tables' gm, gmb and gds at those biases, with
# the common-mode loop closed. A device that would sit below the tables'
# lowest VDS counts as past the edge.

namespace eval ::bowstrip::ota {
    variable swing_db 60.0          ;# gain at the edge of the swing
    variable swing_floor 0.1        ;# lowest VDS of the tables
    variable swing_tolerance 5e-3   ;# width of the last bracket of the edge, V
}

proc ::bowstrip::ota::swing {ctx sizing corner core cascode branches knee} {
    variable swing_floor
    set state [swing_state $ctx $sizing $corner $core $cascode $branches]
    set vdd [dict get $state vdd]
    set vcm [dict get $state vcm]
    set top [expr {2.0 * min($vdd - 2.0 * $swing_floor - $vcm, $vcm - 2.0 * $swing_floor)}]

    # candidates of a search often share the main branches
    variable swing_memo
    set key [list [dict get $ctx kit name] $corner $state $knee]
    foreach name {M12 M14 M16 M18 M20} {
        set table [table $ctx $corner $name $sizing]
        lappend key [dict get $sizing devices $name] [dict get $table name] [dict get $table meta]
    }
    if {[info exists swing_memo] && [dict exists $swing_memo $key]} {
        return [dict get $swing_memo $key]
    }
    set result [swing_edge $ctx $sizing $corner $state $knee $top]
    if {![info exists swing_memo] || [dict size $swing_memo] > 20000} {
        set swing_memo {}
    }
    dict set swing_memo $key $result
    return $result
}

# The nodes and currents at zero differential output that the forced
# output starts from.
proc ::bowstrip::ota::swing_state {ctx sizing corner core cascode branches} {
    dict create vdd [dict get $ctx corners $corner vdd] vcm [dict get $branches vcm] vsg [dict get $core vsg] \
        vbpc [dict get $cascode vbpc] vbnc [dict get $cascode vbnc] cmfb [dict get $branches cmfb] \
        tail [dict get $branches tail] source [dict get $branches source] fold [dict get $branches fold] \
        itail [dict get $branches M11 id] rclock [expr {1.0 / ([dict get $ctx design clock] * [dict get $sizing cs])}]
}

proc ::bowstrip::ota::swing_edge {ctx sizing corner state knee top} {
    variable swing_db
    variable swing_tolerance
    set vcm [dict get $state vcm]

    set zero [swing_gain $ctx $sizing $corner $state 0.0]
    if {$zero eq "" || [dict get $zero db] < $swing_db} {
        return [dict create swing 0.0 swing_edge 0.0 swing_gain0 [expr {$zero eq "" ? 0.0 : [dict get $zero db]}] \
            swing_side n swing_high $vcm swing_low $vcm]
    }

    # a bracket about half the knee, where the edges of both kits lie,
    # then regula falsi in dB
    set inside [list 0.0 $zero]
    set outside {}
    set try [expr {min(max(0.5 * $knee, 0.05), $top)}]
    set point [swing_gain $ctx $sizing $corner $state $try]
    set step 0.05
    if {$point ne "" && [dict get $point db] >= $swing_db} {
        set inside [list $try $point]
        while {$outside eq ""} {
            if {$try >= $top} {
                return [swing_result $state $try $point $zero]
            }
            set try [expr {min($try + $step, $top)}]
            set point [swing_gain $ctx $sizing $corner $state $try]
            if {$point ne "" && [dict get $point db] >= $swing_db} {
                set inside [list $try $point]
            } else {
                set outside [list $try $point]
            }
            set step [expr {2.0 * $step}]
        }
    } else {
        set outside [list $try $point]
        while {[lindex $inside 0] == 0.0 && $try - $step > 0.0} {
            set try [expr {$try - $step}]
            set point [swing_gain $ctx $sizing $corner $state $try]
            if {$point ne "" && [dict get $point db] >= $swing_db} {
                set inside [list $try $point]
            } else {
                set outside [list $try $point]
            }
            set step [expr {2.0 * $step}]
        }
    }
    # An outside point without a gain is halved toward; otherwise the
    # secant in dB, with the kept end's weight halved when it is kept twice
    # in a row (Illinois).
    lassign $inside a pa
    lassign $outside b pb
    set fa [expr {[dict get $pa db] - $swing_db}]
    set fb [expr {$pb eq "" ? "" : [dict get $pb db] - $swing_db}]
    set kept ""
    for {set count 0} {$count < 30} {incr count} {
        if {$b - $a < $swing_tolerance || [dict get $pa db] - $swing_db < 0.02} {
            break
        }
        if {$fb eq ""} {
            set c [expr {0.5 * ($a + $b)}]
        } else {
            set c [expr {$a + $fa * ($b - $a) / ($fa - $fb)}]
        }
        set point [swing_gain $ctx $sizing $corner $state $c]
        if {$point ne "" && [dict get $point db] >= $swing_db} {
            lassign [list $c $point [expr {[dict get $point db] - $swing_db}]] a pa fa
            if {$kept eq "b" && $fb ne ""} {
                set fb [expr {$fb / 2.0}]
            }
            set kept b
        } else {
            lassign [list $c $point [expr {$point eq "" ? "" : [dict get $point db] - $swing_db}]] b pb fb
            if {$kept eq "a" && $fb ne ""} {
                set fa [expr {$fa / 2.0}]
            }
            set kept a
        }
    }

    # the edge interpolated in dB where both ends have a gain
    set edge $a
    if {$pb ne ""} {
        set fa [expr {[dict get $pa db] - $swing_db}]
        set fb [expr {[dict get $pb db] - $swing_db}]
        set edge [expr {$a + $fa * ($b - $a) / ($fa - $fb)}]
    }
    return [swing_result $state $edge $pa $zero]
}

proc ::bowstrip::ota::swing_result {state edge point zero} {
    set vcm [dict get $state vcm]
    dict create swing [expr {2.0 * $edge}] swing_edge $edge swing_gain0 [dict get $zero db] \
        swing_side [dict get $point side] swing_high [expr {$vcm + 0.5 * $edge}] swing_low [expr {$vcm - 0.5 * $edge}]
}

# The differential gain at a forced differential output vd, or an empty
# answer where a device would leave the tables or the pair would have to
# steer more than its tail.
proc ::bowstrip::ota::swing_gain {ctx sizing corner state vd} {
    variable swing_floor
    set vcm [dict get $state vcm]
    set high [expr {$vcm + 0.5 * $vd}]
    set low [expr {$vcm - 0.5 * $vd}]
    set rclock [dict get $state rclock]
    if {[catch {
        set up_high [source_stack $ctx $sizing $corner $state $high]
        set up_low [source_eased $ctx $sizing $corner $state $low]
        set down_high [sink_eased $ctx $sizing $corner $state $high \
            [expr {[dict get $up_high current] - ($high - $vcm) / $rclock}]]
        set down_low [sink_cascode $ctx $sizing $corner $state $low \
            [expr {[dict get $up_low current] + ($vcm - $low) / $rclock}]]
        set sinks [sink_pair $ctx $sizing $corner $state $down_high $down_low]
    } message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] in {{BOWSTRIP TABLE} {BOWSTRIP SWING}}} {
            return {}
        }
        return -options $options $message
    }

    # each side: its pair half, sink, cascode and source stack
    set sides {}
    foreach name {high low} up [list $up_high $up_low] down [list $down_high $down_low] \
            sink [list [dict get $sinks high] [dict get $sinks low]] pair [list [dict get $sinks pair_high] [dict get $sinks pair_low]] {
        set cascode [dict get $down point]
        set below [expr {[dict get $sink gds] + [dict get $pair gds]}]
        set through [expr {[dict get $cascode gm] + [dict get $cascode gmb] + [dict get $cascode gds]}]
        set rup [cascode_resistance [dict get $up cascode] [dict get $up mirror gds]]
        set rdown [cascode_resistance $cascode $below]
        dict set sides $name [dict create share [expr {$through / ($through + $below)}] \
            r [parallel $rup $rdown $rclock] rup $rup rdown $rdown gm [dict get $pair gm] gc [dict get $sink gm]]
    }

    set gain [differential_gain $sides]

    set side [squeezed_side $sides]
    return [dict create db [expr {20.0 * log10($gain)}] gain $gain side $side sides $sides]
}

# The side whose squeezed stack conducts more: the source stack on the high
# output (p) or the sink stack on the low one (n).
proc ::bowstrip::ota::squeezed_side {sides} {
    expr {[dict get $sides high rup] < [dict get $sides low rdown] ? "p" : "n"}
}

# The gain from the differential input to outp - outn. Each side (high
# and low) has its pair half's gm, its sink's gm gc, the share of the fold
# node's current that its cascode passes, and its output resistance r. The
# common-mode loop holds outp + outn still, so cmfb takes the part of the
# pair's current that would move both outputs together.
proc ::bowstrip::ota::differential_gain {sides} {
    set signal {high 0.5 low -0.5}
    set num 0.0
    set den 0.0
    foreach name {high low} {
        set a [dict get $sides $name share]
        set r [dict get $sides $name r]
        set num [expr {$num + $a * [dict get $signal $name] * [dict get $sides $name gm] * $r}]
        set den [expr {$den + $a * [dict get $sides $name gc] * $r}]
    }
    set control [expr {$num / $den}]
    set out {}
    foreach name {high low} {
        set a [dict get $sides $name share]
        dict set out $name [expr {$a * ([dict get $signal $name] * [dict get $sides $name gm] \
            - [dict get $sides $name gc] * $control) * [dict get $sides $name r]}]
    }
    expr {abs([dict get $out high] - [dict get $out low])}
}

# Source and cascode of one side at an output voltage, their gates on vbp
# and vbpc: the source node where both carry the same current.
proc ::bowstrip::ota::source_stack {ctx sizing corner state out} {
    variable swing_floor
    set vdd [dict get $state vdd]
    set vsg [dict get $state vsg]
    set vbpc [dict get $state vbpc]
    set low [expr {max($out + $swing_floor, $vbpc)}]
    set high [expr {$vdd - $swing_floor}]
    if {$low >= $high} {
        swing_fail "source stack at $out V: no room above the output"
    }
    set excess {{node} {
        upvar 1 ctx ctx sizing sizing corner corner vdd vdd vsg vsg vbpc vbpc out out
        set mirror [mirror $ctx $sizing $corner M14 $vsg [expr {$vdd - $node}]]
        set cascode [op $ctx $sizing $corner M16 [expr {$node - $out}] [expr {$vdd - $node}] -vgs [expr {$node - $vbpc}]]
        list [expr {[dict get $mirror id] - [dict get $cascode id]}] $mirror $cascode
    } ::bowstrip::ota}
    lassign [falsi $excess $low $high [dict get $state source] 0.01 5e-4] node mirror cascode
    return [dict create node $node current [dict get $cascode id] mirror $mirror cascode $cascode]
}

# The stacks that the forced output eases keep their inner node; only the
# cascode's VDS moves. This moves the edge by under 1 mV against a full
# solve on both kits, at half the look-ups.
proc ::bowstrip::ota::source_eased {ctx sizing corner state out} {
    set vdd [dict get $state vdd]
    set node [dict get $state source]
    set mirror [mirror $ctx $sizing $corner M14 [dict get $state vsg] [expr {$vdd - $node}]]
    set cascode [op $ctx $sizing $corner M16 [expr {$node - $out}] [expr {$vdd - $node}] -id [dict get $mirror id]]
    return [dict create node $node current [dict get $mirror id] mirror $mirror cascode $cascode]
}

proc ::bowstrip::ota::sink_eased {ctx sizing corner state out current} {
    set node [dict get $state fold]
    set point [op $ctx $sizing $corner M18 [expr {$out - $node}] $node -id $current]
    return [dict create node $node current $current point $point]
}

# The sink cascode at an output voltage and a current: the fold node where
# its gate voltage is vbnc.
proc ::bowstrip::ota::sink_cascode {ctx sizing corner state out current} {
    variable swing_floor
    if {$current <= 0} {
        swing_fail "sink stack at $out V: no current left"
    }
    set vbnc [dict get $state vbnc]
    set low $swing_floor
    set high [expr {min($out - $swing_floor, $vbnc)}]
    if {$low >= $high} {
        swing_fail "sink stack at $out V: no room below the output"
    }
    set excess {{node} {
        upvar 1 ctx ctx sizing sizing corner corner vbnc vbnc out out current current
        set point [op $ctx $sizing $corner M18 [expr {$out - $node}] $node -id $current]
        list [expr {$vbnc - [dict get $point vgs] - $node}] $point
    } ::bowstrip::ota}
    lassign [falsi $excess $low $high [dict get $state fold] 0.01 5e-4] node point
    return [dict create node $node current $current point $point]
}

# The sinks on one gate voltage carry both sink stacks and the tail; the
# pair's halves take what is left on each side.
proc ::bowstrip::ota::sink_pair {ctx sizing corner state high low} {
    set wanted [expr {[dict get $high current] + [dict get $low current] + [dict get $state itail]}]
    set cmfb [dict get $state cmfb]
    set excess {{gate} {
        upvar 1 ctx ctx sizing sizing corner corner high high low low wanted wanted
        set one [op $ctx $sizing $corner M20 [dict get $high node] 0 -vgs $gate]
        set two [op $ctx $sizing $corner M21 [dict get $low node] 0 -vgs $gate]
        list [expr {$wanted - [dict get $one id] - [dict get $two id]}] $one $two
    } ::bowstrip::ota}
    lassign [falsi $excess [expr {max($cmfb - 0.4, 0.05)}] [expr {$cmfb + 0.6}] $cmfb 0.01 5e-4] gate one two
    set tail [dict get $state tail]
    set halves {}
    foreach name {high low} sink [list $one $two] {
        set current [expr {[dict get $sink id] - [dict get [set $name] current]}]
        if {$current <= 0.01 * [dict get $state itail]} {
            swing_fail "pair steered past its tail"
        }
        set fold [dict get [set $name] node]
        dict set halves $name [op $ctx $sizing $corner M12 [expr {$tail - $fold}] 0 -id $current]
    }
    dict create cmfb $gate high $one low $two pair_high [dict get $halves high] pair_low [dict get $halves low]
}

proc ::bowstrip::ota::swing_fail {message} {
    return -code error -errorcode {BOWSTRIP SWING} $message
}

# Illinois regula falsi on a falling function, given as a lambda that
# returns its value first, within low and high. The bracket starts at guess
# +- step and widens until the sign changes; the whole answer at the root is
# returned with the root.
proc ::bowstrip::ota::falsi {function low high guess step tolerance} {
    set a [expr {max($low, $guess - $step)}]
    set b [expr {min($high, $guess + $step)}]
    set answer_a [uplevel 1 [list apply $function $a]]
    set answer_b [uplevel 1 [list apply $function $b]]
    set fa [lindex $answer_a 0]
    set fb [lindex $answer_b 0]
    while {$fa <= 0 || $fb >= 0} {
        set step [expr {2.0 * $step}]
        if {$fa <= 0} {
            if {$a <= $low} {
                swing_fail "no root above [format %.3f $low]"
            }
            lassign [list $a $fa $answer_a] b fb answer_b
            set a [expr {max($low, $a - $step)}]
            set answer_a [uplevel 1 [list apply $function $a]]
            set fa [lindex $answer_a 0]
        } else {
            if {$b >= $high} {
                swing_fail "no root below [format %.3f $high]"
            }
            lassign [list $b $fb $answer_b] a fa answer_a
            set b [expr {min($high, $b + $step)}]
            set answer_b [uplevel 1 [list apply $function $b]]
            set fb [lindex $answer_b 0]
        }
    }
    set side 0
    for {set count 0} {$count < 40} {incr count} {
        set x [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
        set answer [uplevel 1 [list apply $function $x]]
        set fx [lindex $answer 0]
        if {$fx > 0} {
            set a $x
            set fa $fx
            if {$side == -1} {
                set fb [expr {$fb / 2.0}]
            }
            set side -1
        } else {
            set b $x
            set fb $fx
            if {$side == 1} {
                set fa [expr {$fa / 2.0}]
            }
            set side 1
        }
        if {$b - $a < $tolerance || $fx == 0} {
            break
        }
    }
    return [list $x {*}[lrange $answer 1 end]]
}

proc ::bowstrip::ota::supply {result} {
    set points [dict get $result points]
    set sum 0.0
    foreach name {M11 M14 M15 MB4 MB5 MB7 MR11 MR14 MS4} {
        set sum [expr {$sum + [dict get $points $name id]}]
    }
    return [expr {$sum + [dict get $result core_current]}]
}

# Half the channel charge of the NMOS switch onto Cs. The gate capacitance
# is read at the highest swept VGS, in strong inversion, because the switch's
# own VGS may lie above the sweep, and at VDS = 0.5 V, still in triode there,
# because SKY130 flags the fast_cold points at VDS of 0.3 V and below.
proc ::bowstrip::ota::injection {ctx sizing corner nodes} {
    set vdd [dict get $ctx corners $corner vdd]
    set vbias [dict get $nodes vbias]
    set switch [dict get $sizing switch]
    set table [dict get $ctx tables $corner nfet]
    set top [lindex [dict get [::bowstrip::table::axes $table] vgs] end]
    set vds 0.5
    set point [::bowstrip::device::at $table -l [dict get $switch l] -vds $vds -vsb $vbias -vgs $top]
    set charge [expr {0.5 * [dict get $point cgg] * [dict get $switch w] * ($vdd - $vbias - [dict get $point vth])}]
    return [expr {max(0.0, $charge) / [dict get $sizing cs]}]
}

# The gates and drains on each bias line, and on vbias the two Cc and Cs.
proc ::bowstrip::ota::line_capacitance {sizing points line} {
    set gates {
        vbp  {M11 M14 M15 MB1 MB2 MB5 MR11 MR14}
        vbn  {MB3 MB4 MB7 MS4}
        vbnc {M18 M19 MR18 MB6}
        vbpc {M16 M17 MR16 MB8}
        vbias {MR20 MR12 M20 M21}
    }
    set drains {vbp {MB1 MB4} vbn {MB3 MB2} vbnc {MB5 MB6} vbpc {MB7 MB8} vbias {MR12 MR16 MR18}}
    set c 0.0
    foreach name [dict get $gates $line] {
        set c [expr {$c + [cap [dict get $points $name] cgg]}]
    }
    foreach name [dict get $drains $line] {
        set c [expr {$c + [cap [dict get $points $name] cdd]}]
    }
    if {$line eq "vbias"} {
        set c [expr {$c + 2.0 * ([dict get $sizing cc] + [dict get $sizing cs])}]
    }
    if {$line eq "vbp"} {
        # the comparator's copy of MB1, at MB1's bias
        set c [expr {$c + [cap [dict get $points MB1] cgg] * [width $sizing MS3] / [width $sizing MB1]}]
    }
    return $c
}

# The time for vbp to fall from VDD to half the loop's current, along the
# start-up branch.
proc ::bowstrip::ota::vbp_fall {sizing result} {
    expr {[line_capacitance $sizing [dict get $result points] vbp] * [dict get $result startup integral]}
}

# Each bias line slews from its rail on the current that feeds it, then
# settles on its diode: t = C V / I + 3 C / gm, after the line that feeds it.
# vbp falls to half the loop's current along the start-up branch instead.
proc ::bowstrip::ota::settling {ctx sizing corner result} {
    set points [dict get $result points]
    set nodes [dict get $result nodes]
    set design [dict get $ctx design]
    set vdd [dict get $nodes vdd]
    set feeds [dict create \
        vbp  [list [dict get $points MB4 id] MB1 [expr {$vdd - [dict get $nodes vbp]}] {}] \
        vbn  [list [dict get $points MB2 id] MB3 [dict get $nodes vbn] vbp] \
        vbnc [list [dict get $points MB5 id] MB6 [dict get $nodes vbnc] vbp] \
        vbpc [list [dict get $points MB7 id] MB8 [expr {$vdd - [dict get $nodes vbpc]}] vbn] \
        vbias [list [dict get $result replica_current] MR20 [dict get $nodes vbias] {vbnc vbpc}]]
    set times {}
    foreach line {vbp vbn vbnc vbpc vbias} {
        set c [line_capacitance $sizing $points $line]
        lassign [dict get $feeds $line] current diode swing after
        set start 0.0
        foreach before $after {
            set start [expr {max($start, [dict get $times $before])}]
        }
        set slew [expr {$c * $swing / $current}]
        if {$line eq "vbp"} {
            set slew [vbp_fall $sizing $result]
        }
        set gm [dict get $points $diode gm]
        dict set times $line [expr {$start + $slew + 3.0 * $c / $gm}]
    }
    return $times
}

# WAKE-UP
# The start-up injector MS1 runs from vbp to ground while the comparator
# holds kickx low: MS4 copies MB2's current from vbn, MS3 ratio times MB1's
# from vbp. Below the final current MB2 carries more than MB1 (core_k times
# as much near zero), so the injector acts until the loop nears its final
# current. The low-current branch is walked in MB2's VSG from zero, with
# vbn following MB2's current, and the time that vbp takes to fall to half
# the final current is the integral of C dV over what pulls it down there:
# MB4's copy of MB2 and the injector, less MB1.

# The injector on the en edge: vbp at VDD, kickx at ground.
proc ::bowstrip::ota::kick_edge {table l w vdd} {
    set axes [::bowstrip::table::axes $table]
    set top [lindex [dict get $axes vgs] end]
    set vds [expr {min([lindex [dict get $axes vds] end], $vdd - 0.1)}]
    expr {[dict get [::bowstrip::device::at $table -l $l -vds $vds -vsb 0 -vgs [expr {min($top, $vdd)}]] id_w] * $w}
}

proc ::bowstrip::ota::branch_steps {} {
    return 40
}

# Returns the walk as a list of {vbp share net injector}, up to the first
# step past half the final current where the injector is off, and the share
# of the final current at which it turns off.
proc ::bowstrip::ota::startup_branch {ctx sizing corner result} {
    set vdd [dict get $ctx corners $corner vdd]
    set r [dict get $sizing resistance $corner]
    set points [dict get $result points]
    set final [dict get $points MB1 id]
    set top [lindex [dict get [::bowstrip::table::axes [table $ctx $corner MB1 $sizing]] vgs] end]
    set floor [lindex [dict get [::bowstrip::table::axes [table $ctx $corner MB1 $sizing]] vds] 0]
    # MB4 against MB2 as at the final current, drain voltages included
    set mirror [expr {[dict get $points MB4 id] / [dict get $points MB2 id]}]
    set copy_n [expr {[width $sizing MS4] / [width $sizing MB3]}]
    set copy_p [expr {[width $sizing MS3] / [width $sizing MB1]}]
    set mb2 [dict get $points MB2]
    set vds2 [dict get $mb2 vds]
    set body [expr {[well_on_source $ctx MB2] ? 0.0 : 1.0}]
    set steps [branch_steps]
    set walk {}
    set off 1.0
    set turned 0
    set before {}
    for {set k 0} {$k <= $steps} {incr k} {
        # steps closer together towards the final current
        set x [expr {$k / double($steps)}]
        set vsg2 [expr {[dict get $mb2 vgs] * $x * (2.0 - $x)}]
        set i2 [dict get [op $ctx $sizing $corner MB2 $vds2 0.0 -vgs $vsg2] id]
        if {$body} {
            set i2 [dict get [op $ctx $sizing $corner MB2 $vds2 [expr {min(1.8, $i2 * $r)}] -vgs $vsg2] id]
        }
        set vsg1 [expr {$vsg2 + $i2 * $r}]
        set i1 [dict get [op $ctx $sizing $corner MB1 [expr {max($floor, $vsg1)}] 0.0 -vgs [expr {min($top, $vsg1)}]] id]
        set vbp [expr {$vdd - $vsg1}]
        set share [expr {$i1 / $final}]
        set excess [expr {$copy_n * $i2 - $copy_p * $i1}]
        set injector 0.0
        if {$excess > 0 && !$turned} {
            set injector [dict get [op $ctx $sizing $corner MS1 [expr {max($floor, $vbp - 0.1)}] \
                [expr {$vdd - $vbp}] -vgs [expr {min($top, $vbp)}]] id]
        } elseif {!$turned} {
            # linear in the comparator's excess between the two steps
            set turned 1
            set off 0.0
            if {$before ne ""} {
                lassign $before share_before excess_before
                set off [expr {$share_before + ($share - $share_before) * $excess_before / ($excess_before - $excess)}]
            }
        }
        lappend walk [list $vbp $share [expr {$mirror * $i2 + $injector - $i1}] $injector]
        set before [list $share $excess]

        # past half the current, once the injector is off, nothing more is read
        if {$turned && $share > 0.5} {
            break
        }
    }
    return [list $walk $off]
}

# The integral of dV over the pull-down current, in s/F, from VDD to where
# the loop carries half its final current, the last step taken in part. A
# branch where nothing pulls vbp down stalls, and gives Inf.
proc ::bowstrip::ota::branch_integral {walk} {
    set sum 0.0
    set before {}
    foreach step $walk {
        lassign $step vbp share net
        if {$before ne ""} {
            lassign $before vbp_before share_before net_before
            if {$share > 0.5} {
                set part [expr {(0.5 - $share_before) / ($share - $share_before)}]
                set vbp [expr {$vbp_before + $part * ($vbp - $vbp_before)}]
                set net [expr {$net_before + $part * ($net - $net_before)}]
            }
            if {$net <= 0} {
                return Inf
            }
            set sum [expr {$sum + ($vbp_before - $vbp) * 0.5 * (1.0 / $net_before + 1.0 / $net)}]
            if {$share >= 0.5} {
                return $sum
            }
        } elseif {$net <= 0} {
            return Inf
        }
        set before [list $vbp $share $net]
    }
    return $sum
}

# Input level at which the timer's first inverter switches: its NMOS and
# PMOS carry the same current with the input at VIN and the output at VIN.
proc ::bowstrip::ota::threshold {ctx sizing corner} {
    set vdd [dict get $ctx corners $corner vdd]
    set top [lindex [dict get [::bowstrip::table::axes [table $ctx $corner MW1N $sizing]] vgs] end]
    set low [expr {max(0.2, $vdd - $top)}]
    set high [expr {min($vdd - 0.2, $top)}]
    for {set step 0} {$step < 40} {incr step} {
        set vin [expr {($low + $high) / 2.0}]
        set n [dict get [op $ctx $sizing $corner MW1N $vin 0 -vgs $vin] id]
        set p [dict get [op $ctx $sizing $corner MW1P [expr {$vdd - $vin}] 0 -vgs [expr {$vdd - $vin}]] id]
        if {$n > $p} {
            set high $vin
        } else {
            set low $vin
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The timer: MT1, a copy of the bias current, charges CT from ground to the
# inverter's threshold. It starts once vbp has fallen to half the loop's
# current, not once vbp has settled: in the wake bench the timer node rises
# within 25 to 170 ns of the en edge on both kits, while vbp settles over
# some hundred ns. The release time counts from the en edge.
proc ::bowstrip::ota::timer {ctx sizing corner result} {
    set vdd [dict get $ctx corners $corner vdd]
    set vm [threshold $ctx $sizing $corner]
    set vsg [expr {$vdd - [dict get $result nodes vbp]}]
    set current [dict get [op $ctx $sizing $corner MT1 [expr {$vdd - $vm / 2.0}] 0 -vgs $vsg] id]
    set start [vbp_fall $sizing $result]
    set figures [dict create threshold $vm timer_current $current timer_start $start]
    set timer [dict get $sizing timer]
    if {$timer ne ""} {
        set c [::bowstrip::kit::capacitance [dict get $ctx kit] $corner [dict get $timer w] [dict get $timer l]]
        dict set figures timer_c $c
        dict set figures release [expr {$start + $c * $vm / $current}]
    }
    return $figures
}

proc ::bowstrip::ota::wake {ctx sizing corner result} {
    set figures [timer $ctx $sizing $corner $result]
    set vdd [dict get $ctx corners $corner vdd]
    dict set figures kick_start [kick_edge [table $ctx $corner MS1 $sizing] [dict get $sizing devices MS1 l] \
        [width $sizing MS1] $vdd]
    dict set figures kick_off [dict get $result startup off]
    return $figures
}
