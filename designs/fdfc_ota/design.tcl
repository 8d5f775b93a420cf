# Fully differential folded-cascode OTA of the hyperthermia sensor thesis with its bias cell. Sourcing this file returns the dict; SI units.
set design [dict create name fdfc_ota]

# LOAD, CLOCK AND COMMON MODE
dict set design load 2e-12             ;# each output, every testbench
dict set design clock 32768            ;# ph1 and ph2
dict set design frequency 1e5          ;# noise is read here
dict set design vicm 1.1
dict set design vcmref 0.5             ;# share of VDD

# PINS AND LABELLED NETS
# In the plan's order; cmfb is a test pin, left open in use. The labelled
# nets are reached by the benches after extraction too: the replica output,
# the timer's output and capacitor node, and the four bias lines.
dict set design pins {vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb}
dict set design labelled {vbias ready tcap vbp vbn vbpc vbnc}
dict set design substrate vss          ;# body of the poly resistors

# ROWS OF THE STRIP, TOP TO BOTTOM
# Each row is a cell of its own. The tail, the replica source and the two
# replica cascodes have rows apart from the sources and cascodes, because
# six source and drain buses do not fit over one finger of either kit. The
# replica pair, as wide as one half of the input pair, has a row of its own.
dict set design rows {bias p_tail p_sources p_cascodes p_cascode_replica ota_pair pair_replica
    n_cascodes n_cascode_replica ota_sinks cmfb wake}

# COMPOSED ROWS
# The bias, CMFB and wake-up rows are leaf cells in two bands, left to
# right: transistors below, capacitors and resistors above. A name with N
# and P devices (MC1N, MC1P) is their transmission gate or inverter, and a
# braced pair of capacitors is a matched pair. The CMFB row mirrors its two
# sides about the axis, with the clock inverters at the centre.
dict set design composed {
    bias {bottom {MG1 MS1 MS3 MB1 MB2 MB5 MB8 MB3 MB4 MB7 MB6 MS4 MS5 MS2 MG2} top {RB RBN RBP}}
    cmfb {bottom {MC3 MC1 MC2N MC4N MI1 MI2 MC8N MC6N MC5 MC7} top {Cc1 {Cs1 Cs2} Cc2}}
    wake {bottom {MT1 MT2 MW1 MW2 MW3 MW4N MW5N MW4P MW5P MP3N MP1 MP2 MP4N} top {CT}}
}

# MARGINS AT THE WORST CORNER
# Each row keeps this much beyond its limit. The noise row is a stretch
# row and is sized for in a second sizing, beside the binding rows alone.
dict set design margins {
    dc_gain         {db 3}
    unity_gain_freq {ratio 0.1}
    phase_margin    {deg 5}
    swing           {vpp 0.2}
    supply_current  {ratio 0.1}
    noise           {ratio 0.1}
}

# STRIP
# The binding rows are sized in the kit's strip. The noise sizing may widen
# it up to this factor, because only longer and wider sinks and pair bring
# their flicker down.
dict set design strip_growth 2.0

# WAKE-UP AND COMMON-MODE BUDGETS
# Every bias line settles within bias_settle of the en edge, and before the
# release at its corner. Switch injection and the replica error together
# stay within cm_error less cm_reserve. The start-up injector gives at least
# kick on the en edge at its weakest corner, and turns off before the loop
# carries kick_off of its final current. The timer capacitor is sized so
# that the latest corner releases at release_target; every corner must
# release within release. The target is 1.3 us because the timer runs
# fastest at the crossings with fast passives: at 1.2 us SG13G2 released
# there while vbias was still 4 mV short, and the common mode then stood
# 12 mV off until the refresh took it back, 45 us after the edge.
dict set design budgets {
    bias_settle    1e-6
    cm_error       5e-3
    cm_reserve     1e-3
    kick           2e-6
    kick_off       0.4
    release_target 1.3e-6
    release        1.5e-6
}

# BRANCHES
# out_share is each output branch as a share of the tail, core_k the width
# of MB2 over MB1 and cs_share Cs/(Cs+Cc), the refresh of one period. The
# replica carries the current of one sink divided by one of the whole
# numbers of replica, which the sizer tries in turn.
dict set design branches {
    out_share    0.3
    core_k       4
    cs_share     0.333
    replica      {2 3 4}
}

# ROLES
# gmid is the target at tt from which widths are first drawn, l the range
# of lengths the sizer may take, current the branch each device carries.
# The tail's gm/ID and L hold for every mirror on vbp (sources, core, feeds
# and replica copies), and set how finely the output branches divide the
# tail; the sizer tries each value. The NMOS mirrors on vbn follow
# core_sink_diode in the same way.
# The cascode bias diodes sit at the density of their cascodes on a resistor
# that drops the headroom above VDSAT of the sinks or sources below them.
# Switches are one finger of the kit's narrowest width at the shortest
# length; the precharge switches are width times that. With one narrow
# finger the outputs stood 25 mV from VCMREF at release when the clocks
# start late (SKY130 at slow_hot, benches/wake_late.spice, a run of the tree
# before commit 202d9f4), and with four 2.7 mV (signoff sim at 202d9f4).
# The ph2 switches join Cs to outputs that stand either side of VCMREF; each
# PMOS is as wide as gives it, at VCMREF + balance, the conductance of its
# NMOS at VCMREF - balance, at the corner named.
dict set design roles {
    tail             {gmid {8 11 14} l {1e-6 4e-6} current tail}
    pair             {gmid 16 l {4e-7 1e-6}   current tail/2}
    source           {current out}
    pcascode         {gmid 14 l {4e-7 2e-6}   current out}
    ncascode         {gmid 14 l {4e-7 2e-6}   current out}
    sink             {gmid 7  l {1e-6 4e-6}   current tail/2+out}
    core_diode       {current core}
    core_wide        {current core}
    core_resistor    {current core}
    core_sink_diode  {gmid 8  l {1e-6 4e-6}   current core}
    core_mirror      {current core}
    ncascode_feed    {current nbias}
    ncascode_diode   {current nbias}
    ncascode_shift   {headroom 0.1 current nbias}
    pcascode_feed    {current pbias}
    pcascode_diode   {current pbias}
    pcascode_shift   {headroom 0.1 current pbias}
    replica_tail     {current replica_tail}
    replica_pair     {current replica_tail}
    replica_source   {current replica_out}
    replica_pcascode {current replica_out}
    replica_ncascode {current replica}
    replica_sink     {current replica}
    kick             {l {4e-7 4e-6}   current 0}
    kick_enable      {current 0}
    kick_sense       {ratio 1.5 current core}
    kick_copy        {current core}
    kick_reset       {current 0}
    power_gate       {current 0}
    cmfb_switch      {current 0}
    output_switch    {balance 0.5 corner slow_hot current 0}
    clock_inverter   {current 0}
    timer_source     {current 0}
    timer_reset      {current 0}
    timer_inverter   {current 0}
    logic            {current 0}
    precharge_switch {width 4 current 0}
    cc               {}
    cs               {}
    timer_cap        {}
}

# DEVICES
# Thesis names for the core (An Integrated Circuit Biosensor for Hyperthermia
# Cancer Treatment, Figure 4-1). Nets are drain, gate, source and body, or
# the two plates. The class says how the prediction check treats a device.
# MB2 sits in a well of its own on its source, so that RB carries its whole
# drain current, body current included, and it sees no body effect.
# The start-up injector MS1 pulls vbp to ground through MS2 while kickx is
# low. Below its final current the loop's wide branch (MB2) carries more
# than its diode (MB1), up to core_k times as much near zero, and the two
# are equal at the final current. MS4 copies MB2's current from vbn and MS3
# copies ratio times MB1's current from vbp, so kickx stays low, and the
# injector on, until MB2 carries less than ratio times MB1's current. MS5
# holds kickx low while en is low, because both copies are then off.
dict set design devices {
    M11  {type pfet role tail     class saturation row p_tail     nets {tail vbp vdd vdd}}
    M12  {type pfet role pair     class saturation row ota_pair   nets {foldp inp tail tail}}
    M13  {type pfet role pair     class saturation row ota_pair   nets {foldn inn tail tail}}
    M14  {type pfet role source   class saturation row p_sources  nets {srcn vbp vdd vdd}}
    M15  {type pfet role source   class saturation row p_sources  nets {srcp vbp vdd vdd}}
    M16  {type pfet role pcascode class saturation row p_cascodes nets {outn vbpc srcn vdd}}
    M17  {type pfet role pcascode class saturation row p_cascodes nets {outp vbpc srcp vdd}}
    M18  {type nfet role ncascode class saturation row n_cascodes nets {outn vbnc foldp vss}}
    M19  {type nfet role ncascode class saturation row n_cascodes nets {outp vbnc foldn vss}}
    M20  {type nfet role sink     class saturation row ota_sinks  nets {foldp cmfb vss vss}}
    M21  {type nfet role sink     class saturation row ota_sinks  nets {foldn cmfb vss vss}}

    MB1  {type pfet role core_diode      class saturation row bias nets {vbp vbp vdd vdd}}
    MB2  {type pfet role core_wide       class saturation row bias nets {vbn vbp rcore rcore}}
    RB   {type resistor role core_resistor class resistor row bias nets {vdd rcore}}
    MB3  {type nfet role core_sink_diode class saturation row bias nets {vbn vbn vss vss}}
    MB4  {type nfet role core_mirror     class saturation row bias nets {vbp vbn vss vss}}
    MB5  {type pfet role ncascode_feed   class saturation row bias nets {vbnc vbp vdd vdd}}
    MB6  {type nfet role ncascode_diode  class saturation row bias nets {vbnc vbnc nshift vss}}
    RBN  {type resistor role ncascode_shift class resistor row bias nets {nshift vss}}
    MB7  {type nfet role pcascode_feed   class saturation row bias nets {vbpc vbn vss vss}}
    MB8  {type pfet role pcascode_diode  class saturation row bias nets {vbpc vbpc pshift vdd}}
    RBP  {type resistor role pcascode_shift class resistor row bias nets {vdd pshift}}

    MR11 {type pfet role replica_tail     class saturation row p_tail     nets {rtail vbp vdd vdd}}
    MR12 {type pfet role replica_pair     class saturation row pair_replica nets {vbias vbias rtail rtail}}
    MR14 {type pfet role replica_source   class saturation row p_sources  nets {rsource vbp vdd vdd}}
    MR16 {type pfet role replica_pcascode class saturation row p_cascode_replica nets {vbias vbpc rsource vdd}}
    MR18 {type nfet role replica_ncascode class saturation row n_cascode_replica nets {vbias vbnc replica vss}}
    MR20 {type nfet role replica_sink     class saturation row ota_sinks  nets {replica vbias vss vss}}

    MS1  {type pfet role kick           class startup    row bias nets {kicks kickx vbp vdd}}
    MS2  {type nfet role kick_enable    class startup    row bias nets {kicks en vss vss}}
    MS3  {type pfet role kick_sense     class sense      row bias nets {kickx vbp vdd vdd}}
    MS4  {type nfet role kick_copy      class saturation row bias nets {kickx vbn vss vss}}
    MS5  {type nfet role kick_reset     class startup    row bias nets {kickx enb vss vss}}
    MG1  {type pfet role power_gate     class startup row bias nets {vbp en vdd vdd}}
    MG2  {type nfet role power_gate     class startup row bias nets {vbnc enb vss vss}}

    Cc1  {type capacitor role cc class capacitor row cmfb nets {outp cmfb}}
    Cc2  {type capacitor role cc class capacitor row cmfb nets {outn cmfb}}
    Cs1  {type capacitor role cs class capacitor row cmfb nets {cstp csbp}}
    Cs2  {type capacitor role cs class capacitor row cmfb nets {cstn csbn}}
    MC1N {type nfet role cmfb_switch class switch row cmfb nets {cstp ph1 vcmref vss}}
    MC1P {type pfet role cmfb_switch class switch row cmfb nets {cstp ph1b vcmref vdd}}
    MC2N {type nfet role cmfb_switch class switch row cmfb nets {csbp ph1 vbias vss}}
    MC3N {type nfet role output_switch class switch row cmfb nets {cstp ph2e outp vss}}
    MC3P {type pfet role output_switch class switch row cmfb nets {cstp ph2n outp vdd}}
    MC4N {type nfet role cmfb_switch class switch row cmfb nets {csbp ph2e cmfb vss}}
    MC5N {type nfet role cmfb_switch class switch row cmfb nets {cstn ph1 vcmref vss}}
    MC5P {type pfet role cmfb_switch class switch row cmfb nets {cstn ph1b vcmref vdd}}
    MC6N {type nfet role cmfb_switch class switch row cmfb nets {csbn ph1 vbias vss}}
    MC7N {type nfet role output_switch class switch row cmfb nets {cstn ph2e outn vss}}
    MC7P {type pfet role output_switch class switch row cmfb nets {cstn ph2n outn vdd}}
    MC8N {type nfet role cmfb_switch class switch row cmfb nets {csbn ph2e cmfb vss}}
    MI1N {type nfet role clock_inverter class switch row cmfb nets {ph1b ph1 vss vss}}
    MI1P {type pfet role clock_inverter class switch row cmfb nets {ph1b ph1 vdd vdd}}
    MI2N {type nfet role clock_inverter class switch row cmfb nets {ph2e ph2n vss vss}}
    MI2P {type pfet role clock_inverter class switch row cmfb nets {ph2e ph2n vdd vdd}}

    MT1  {type pfet role timer_source   class timer  row wake nets {tcap vbp vdd vdd}}
    MT2  {type nfet role timer_reset    class timer  row wake nets {tcap enb vss vss}}
    CT   {type capacitor role timer_cap class capacitor row wake nets {tcap vss}}
    MW1N {type nfet role timer_inverter class switch row wake nets {readyb tcap vss vss}}
    MW1P {type pfet role timer_inverter class switch row wake nets {readyb tcap vdd vdd}}
    MW2N {type nfet role logic class switch row wake nets {ready readyb vss vss}}
    MW2P {type pfet role logic class switch row wake nets {ready readyb vdd vdd}}
    MW3N {type nfet role logic class switch row wake nets {enb en vss vss}}
    MW3P {type pfet role logic class switch row wake nets {enb en vdd vdd}}
    MW4N {type nfet role logic class switch row wake nets {ph2n ph2 vss vss}}
    MW5N {type nfet role logic class switch row wake nets {ph2n readyb vss vss}}
    MW4P {type pfet role logic class switch row wake nets {nor ph2 vdd vdd}}
    MW5P {type pfet role logic class switch row wake nets {ph2n readyb nor vdd}}
    MP1N {type nfet role precharge_switch class switch row wake nets {outp readyb vcmref vss}}
    MP1P {type pfet role precharge_switch class switch row wake nets {outp ready vcmref vdd}}
    MP2N {type nfet role precharge_switch class switch row wake nets {outn readyb vcmref vss}}
    MP2P {type pfet role precharge_switch class switch row wake nets {outn ready vcmref vdd}}
    MP3N {type nfet role precharge_switch class switch row wake nets {cmfb readyb vbias vss}}
    MP4N {type nfet role precharge_switch class switch row wake nets {inp readyb inn vss}}
}
set design
