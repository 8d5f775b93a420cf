# IHP SG13G2 3.3 V devices. Sourcing this file returns the dict; lengths in metres.
set kit [dict create name sg13g2 grid 5e-9]

# MODELS
# PSP and the R3 resistor come through OSDI, which the kit's start-up file
# loads from PDK_ROOT and PDK. The libraries are those of signoff sim, in its order.
dict set kit models {
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {section}
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_{res}
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{cap}
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_{hbt}
    .lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_{dio}
    .include {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
}
dict set kit inline_sections 0
dict set kit passive_swaps {}
dict set kit init {}
dict set kit init_file ihp-sg13g2/libs.tech/ngspice/.spiceinit
dict set kit env {PDK ihp-sg13g2}

# CORNERS OF THE SPECIFICATION
dict set kit corners tt        {process tt section mos_tt temp 27 vdd 3.3 res typ cap typ hbt typ dio tt}
dict set kit corners slow_hot  {process ss section mos_ss temp 125 vdd 3.0 res wcs cap wcs hbt typ dio ss}
dict set kit corners fast_cold {process ff section mos_ff temp -40 vdd 3.6 res bcs cap bcs hbt typ dio ff}

# CROSSINGS
dict set kit crossings {slow_cold fast_hot slow_fast_passives fast_slow_passives}
dict set kit corners slow_cold          {process ss section mos_ss temp -40 vdd 3.0 res wcs cap wcs hbt typ dio ss}
dict set kit corners fast_hot           {process ff section mos_ff temp 125 vdd 3.0 res bcs cap bcs hbt typ dio ff}
dict set kit corners slow_fast_passives {process ss section mos_ss temp 125 vdd 3.0 res bcs cap bcs hbt typ dio ss tables slow_hot}
dict set kit corners fast_slow_passives {process ff section mos_ff temp -40 vdd 3.6 res wcs cap wcs hbt typ dio ff tables fast_cold}

# DEVICES
# The kit's subcircuit works out the junction areas of one finger itself.
# The sizer takes L from lengths; the sweep adds look_up_lengths, which
# split the widest step in log L, where the look-up of ID/W in weak
# inversion was furthest off a fresh .op (doc/tables.rst). PSP is not binned.
dict set kit devices nfet {
    model sg13_hv_nmos
    polarity 1
    finger_width 2e-6
    lengths {4.5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    look_up_lengths {5e-7 6e-7}
    instance {{name} {d} {g} {s} {b} sg13_hv_nmos w={w_um}u l={l_um}u ng=1}
    probe {@n.{name}.nsg13_hv_nmos[{var}]}
    noise {onoise_n.{name}.nsg13_hv_nmos}
}
dict set kit devices pfet {
    model sg13_hv_pmos
    polarity -1
    finger_width 2.5e-6
    lengths {4e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    look_up_lengths {5e-7 6e-7}
    instance {{name} {d} {g} {s} {b} sg13_hv_pmos w={w_um}u l={l_um}u ng=1}
    probe {@n.{name}.nsg13_hv_pmos[{var}]}
    noise {onoise_n.{name}.nsg13_hv_pmos}
}
dict set kit min_finger_width 1.5e-7     ;# wmin of the kit's hv subcircuits

# PASSIVES
# R = sheet * L / W + end and C = area * W * L + perimeter * 2 (W + L), each
# at the corner's own temperature (tclsh benches/passives.tcl sg13g2).
dict set kit resistor model rppd
dict set kit resistor width 5e-7
dict set kit resistor instance {{name} {a} {b} {body} rppd w={w_um}u l={l_um}u}
dict set kit resistor min_length 5e-7
dict set kit resistor max_segment 2.5e-5     ;# straight segments, as on SKY130
dict set kit resistor corners {
    tt        {sheet 253.91 end 140}
    slow_hot  {sheet 285.02 end 126.97}
    fast_cold {sheet 226.32 end 148.91}
    slow_cold {sheet 276.62 end 148.91}
    fast_hot  {sheet 233.2 end 126.97}
    slow_fast_passives {sheet 233.2 end 126.97}
    fast_slow_passives {sheet 276.62 end 148.91}
}
dict set kit capacitor model cap_cmim
dict set kit capacitor instance {{name} {top} {bottom} cap_cmim w={w_um}u l={l_um}u}
dict set kit capacitor min_side 2e-6         ;# Magic's cap_cmim cell; MIM.a alone allows 1.14 um
dict set kit capacitor max_side 7.5e-5       ;# MIM.g, 5625 um2 a device
dict set kit capacitor corners {
    tt        {area 1.5e-3 perimeter 4e-11}
    slow_hot  {area 1.6506e-3 perimeter 4.0015e-11}
    fast_cold {area 1.3497e-3 perimeter 3.9991e-11}
    slow_cold {area 1.6496e-3 perimeter 3.9991e-11}
    fast_hot  {area 1.3505e-3 perimeter 4.0015e-11}
    slow_fast_passives {area 1.3505e-3 perimeter 4.0015e-11}
    fast_slow_passives {area 1.6496e-3 perimeter 3.9991e-11}
}

# SWEEP GRID
dict set kit sweep vgs {0 2.4 0.025}
dict set kit sweep vds {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.65 2.0 2.5 3.0 3.6}
dict set kit sweep vsb {0 0.3 0.6 0.9 1.2 1.5 1.8}

# OPERATING POINT
# PSP gives the intrinsic capacitances as positive values and the overlaps,
# the gate-bulk overlap and the drain junction apart.
dict set kit columns {
    id    {ids}
    gm    {gm}
    gds   {gds}
    gmb   {gmb}
    vth   {vth}
    vdsat {vdss}
    cgg   {cgg cgsol cgdol lp_cgbov}
    cgs   {cgs cgsol}
    cgd   {cgd cgdol}
    cdd   {cdd cgdol cjd}
}

# NOISE GENERATORS
# PSP lists two flicker generators a device under one name; both are summed.
dict set kit noise separator _
dict set kit noise thermal {idid igig ididedge rgate rbulk rwell rdrain rsource rjund rjuns ibd ibs igd igs}
dict set kit noise flicker {flicker}

# PREDICTION CHECK
# Bias points of the table stage, as magnitudes: one in moderate inversion
# at the density of the pair or the sinks, one near the sources and
# cascodes, one in strong inversion with body effect. Each lies between
# swept values on all four axes.
dict set kit check_points {
    nfet {
        {l 1.7e-6 vgs 0.5625 vds 0.45 vsb 0.15}
        {l 1.1e-6 vgs 0.7375 vds 1.37 vsb 0.45}
        {l 4.7e-7 vgs 1.1125 vds 2.23 vsb 1.05}
    }
    pfet {
        {l 4.5e-7 vgs 0.5625 vds 1.43 vsb 0.1}
        {l 1.7e-6 vgs 0.8625 vds 0.55 vsb 0.15}
        {l 2.5e-6 vgs 1.2375 vds 2.23 vsb 0.75}
    }
}

# STRIP
# Width of the layout strip and the row cell's finger pitch beyond L, from
# which the sizer fits its rows.
dict set kit strip 5e-5
dict set kit row {sd 4.6e-7 side 5e-7}   ;# sd: 0.16 um contact and 0.15 um to each gate, planned for the row cell
set kit
