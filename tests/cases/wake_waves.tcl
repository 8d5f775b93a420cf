# Writes small waveform files in the layout that benches/wake.spice writes
# with wrdata, for the tests of bowstrip measure-wake (tests/wake.test).
# The waveforms are made by this generator at test time; none is a
# simulation. Period 10 us, en rising at 1 us, three periods after it,
# VCMREF 1.65 V, a sample every 50 ns.
namespace eval wakewaves {
    variable names {time v(en) v(outp) v(outn) v(inp) v(inn) v(vcmref) v(cmfb) i(vdd)
        v(xdut.ready) v(xdut.tcap) v(xdut.vbias) v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc)}
    variable period 1e-5
}

# options: error (common-mode error in V until settle, then zero), settle and
# ready (s), idd (A), diff (V), step (V added to the common mode over the last
# period), offset (V, a constant common-mode offset), drop (names of vectors
# to leave out), stop (s).
proc wakewaves::write {path args} {
    variable names
    variable period
    set o [dict merge [dict create error 0.0 settle 2e-6 ready 1.5e-6 idd 5e-5 diff 1.0 step 0.0 \
        offset 0.0 drop {} stop [expr {1e-6 + 3 * $period}]] $args]
    dict with o {}
    set keep [lmap name $names {expr {$name in $drop ? [continue] : $name}}]
    set out [open $path w]
    puts $out [join $keep "  "]
    set count [expr {int(round($stop / 5e-8))}]
    for {set i 1} {$i <= $count} {incr i} {
        set t [expr {$i * 5e-8}]
        set on [expr {$t > 1e-6 - 1e-12}]
        set en [step $t 1e-6]
        set up [step $t $ready]
        set cm [expr {1.65 + $offset + ($on && $t < $settle ? $error : 0.0) + ($t > $stop - $period ? $step : 0.0)}]
        set row [dict create time $t v(en) [expr {3.3 * $en}] \
            v(outp) [expr {$cm + $diff / 2}] v(outn) [expr {$cm - $diff / 2}] \
            v(inp) 1.1 v(inn) 1.1 v(vcmref) 1.65 v(cmfb) 1.0 \
            i(vdd) [expr {$on ? -$idd : -1e-11}] v(xdut.ready) [expr {3.3 * $up}] \
            v(xdut.tcap) [expr {3.3 * $up}] v(xdut.vbias) 1.0 v(xdut.vbp) 2.2 \
            v(xdut.vbn) 0.9 v(xdut.vbpc) 1.8 v(xdut.vbnc) 1.5]
        puts $out [join [lmap name $keep {format %.9e [dict get $row $name]}] "  "]
    }
    close $out
    return $path
}

# 0 before the moment, 1 after it, and one half on a sample at it, so that
# a level of half the swing is crossed exactly there.
proc wakewaves::step {t at} {
    if {abs($t - $at) < 1e-12} {
        return 0.5
    }
    expr {$t > $at ? 1.0 : 0.0}
}
