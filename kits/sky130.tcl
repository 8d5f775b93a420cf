# SKY130 3.3 V devices. Sourcing this file returns the dict; lengths in metres.
set kit [dict create name sky130 grid 5e-9]

# MODELS
# The section is written out card by card as signoff sim does. The kit has no
# section with ss or ff transistors and high or low passives, so the passive
# files are swapped in where res is not typ.
dict set kit models {.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {section}}
dict set kit inline_sections 1
dict set kit passive_swaps {res_nom res_{res} cap_nom cap_{cap} res_typical__cap_typical res_{res}__cap_{cap}}
dict set kit init {{set ngbehavior=hsa}}
dict set kit init_file {}
dict set kit env {}

# CORNERS OF THE SPECIFICATION
dict set kit corners tt        {process tt section tt temp 27 vdd 3.3 res typ cap typ}
dict set kit corners slow_hot  {process ss section ss temp 125 vdd 3.0 res high cap high}
dict set kit corners fast_cold {process ff section ff temp -40 vdd 3.6 res low cap low}

# CROSSINGS
# Corners that the specification's ranges allow beside its own three. The
# two passive crossings use the transistor tables of the corner named.
dict set kit crossings {slow_cold fast_hot slow_fast_passives fast_slow_passives}
dict set kit corners slow_cold          {process ss section ss temp -40 vdd 3.0 res high cap high}
dict set kit corners fast_hot           {process ff section ff temp 125 vdd 3.0 res low cap low}
dict set kit corners slow_fast_passives {process ss section ss temp 125 vdd 3.0 res low cap low tables slow_hot}
dict set kit corners fast_slow_passives {process ff section ff temp -40 vdd 3.6 res high cap high tables fast_cold}

# DEVICES
# One finger of the layout's width. The sizer takes L from lengths; the
# sweep adds look_up_lengths and the edges of the model's L bins, and the
# look-up does not reach across an edge, because the curves bend there.
# The lengths added split the steps in log L where the look-up of ID/W and
# gds/ID in weak inversion was furthest off a fresh .op (doc/tables.rst). The sizes are in um because the kit's
# subcircuits scale them; the areas and perimeters are those of one contacted
# region of 0.29 um on each side.
dict set kit devices nfet {
    model sky130_fd_pr__nfet_g5v0d10v5
    polarity 1
    finger_width 2e-6
    lengths {5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    look_up_lengths {5.5e-7 9e-7 1.25e-6}
    bins {5e-7 6e-7 8e-7 1e-6 2e-6 4e-6 8e-6}
    instance {{name} {d} {g} {s} {b} sky130_fd_pr__nfet_g5v0d10v5 L={l_um} W={w_um} ad={area_um2} as={area_um2} pd={perimeter_um} ps={perimeter_um}}
    probe {@m.{name}.msky130_fd_pr__nfet_g5v0d10v5[{var}]}
    noise {onoise.m.{name}.msky130_fd_pr__nfet_g5v0d10v5}
}
dict set kit devices pfet {
    model sky130_fd_pr__pfet_g5v0d10v5
    polarity -1
    finger_width 2.5e-6
    lengths {5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    look_up_lengths {5.5e-7 9e-7 1.25e-6}
    bins {5e-7 6e-7 8e-7 1e-6 2e-6 4e-6 8e-6}
    instance {{name} {d} {g} {s} {b} sky130_fd_pr__pfet_g5v0d10v5 L={l_um} W={w_um} ad={area_um2} as={area_um2} pd={perimeter_um} ps={perimeter_um}}
    probe {@m.{name}.msky130_fd_pr__pfet_g5v0d10v5[{var}]}
    noise {onoise.m.{name}.msky130_fd_pr__pfet_g5v0d10v5}
}
dict set kit diffusion_length 2.9e-7
dict set kit min_finger_width 4.2e-7     ;# kit minimum of the g5v0d10v5 devices
dict set kit row_min_finger_width {3 1.36e-6 4 1.82e-6}  ;# row cell, by bus count

# PASSIVES
# R = sheet * L / W + end and C = area * W * L + perimeter * 2 (W + L), each
# at the corner's own temperature (tclsh benches/passives.tcl sky130). The
# xhigh_po body is a behavioural resistor, and ngspice drops the temperature
# coefficients of its model, so only the heads move with temperature.
dict set kit resistor model sky130_fd_pr__res_xhigh_po_1p41
dict set kit resistor width 1.41e-6          ;# fixed by the model
dict set kit resistor instance {{name} {a} {b} {body} sky130_fd_pr__res_xhigh_po_1p41 l={l_um}}
dict set kit resistor min_length 5e-7        ;# Magic's xhigh_po cells
dict set kit resistor max_segment 2.5e-5     ;# straight segments that the bias row holds three abreast in the strip
dict set kit resistor corners {
    tt        {sheet 2082.7 end 48.089}
    slow_hot  {sheet 2395.1 end 25.526}
    fast_cold {sheet 1770.3 end 41.171}
    slow_cold {sheet 2395.1 end 47.905}
    fast_hot  {sheet 1770.3 end 23.765}
    slow_fast_passives {sheet 1770.3 end 23.765}
    fast_slow_passives {sheet 2395.1 end 47.905}
}
dict set kit capacitor model sky130_fd_pr__cap_mim_m3_1
dict set kit capacitor instance {{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w_um} l={l_um}}
dict set kit capacitor min_side 2e-6         ;# Magic's cap_mim cell; capm.1 alone allows 1 um
dict set kit capacitor corners {
    tt        {area 1.9996e-3 perimeter 1.527e-10}
    slow_hot  {area 2.2289e-3 perimeter 2.8121e-10}
    fast_cold {area 1.78e-3 perimeter 4.9273e-11}
    slow_cold {area 2.2289e-3 perimeter 2.8121e-10}
    fast_hot  {area 1.78e-3 perimeter 4.9273e-11}
    slow_fast_passives {area 1.78e-3 perimeter 4.9273e-11}
    fast_slow_passives {area 2.2289e-3 perimeter 2.8121e-10}
}

# SWEEP GRID
dict set kit sweep vgs {0 2.4 0.025}
dict set kit sweep vds {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.65 2.0 2.5 3.0 3.6}
dict set kit sweep vsb {0 0.3 0.6 0.9 1.2 1.5 1.8}

# OPERATING POINT
# BSIM4 gives the intrinsic capacitances as matrix entries (cgs and cgd
# negative) with the overlaps and the drain junction apart, so each column is
# a signed sum of the device's own values. ID is the drain terminal current:
# the pfet_g5v0d10v5 model adds an impact-ionisation current from drain to
# body that reaches the channel current itself at VSD = 2.3 V and 0.25 uA.
dict set kit columns {
    id    {id isub}
    gm    {gm}
    gds   {gds}
    gmb   {gmbs}
    vth   {vth}
    vdsat {vdsat}
    cgg   {cgg cgso cgdo cgbo}
    cgs   {-cgs cgso}
    cgd   {-cgd cgdo}
    cdd   {cdd cgdo capbd}
}

# NOISE GENERATORS
# Shot noise of gate and junction currents counts with the white part.
dict set kit noise separator .
dict set kit noise thermal {id rd rs rg igs igd igb rbdb rbpb rbpd rbps rbsb}
dict set kit noise flicker {1overf}

# PREDICTION CHECK
# Bias points of the table stage, as magnitudes: one in moderate inversion
# at the density of the pair or the sinks, one near the sources and
# cascodes, one in strong inversion with body effect. Each lies between
# swept values on all four axes. The pfet's points stay below VSD = 2 V:
# between 2 and 3 um the bin's impact-ionisation current moves ID/W so
# steeply with L that the look-up misses there (test tables-5.sky130.impact).
dict set kit check_points {
    nfet {
        {l 1.7e-6 vgs 0.7125 vds 0.45 vsb 0.15}
        {l 1.1e-6 vgs 0.9375 vds 1.37 vsb 0.45}
        {l 5.2e-7 vgs 1.4125 vds 2.23 vsb 1.05}
    }
    pfet {
        {l 5.2e-7 vgs 0.8625 vds 1.43 vsb 0.1}
        {l 1.1e-6 vgs 1.1125 vds 0.55 vsb 0.15}
        {l 2.5e-6 vgs 1.3875 vds 1.37 vsb 0.75}
    }
}

# STRIP
# Width of the layout strip and the row cell's finger pitch beyond L, from
# which the sizer fits its rows.
dict set kit strip 5e-5
dict set kit row {sd 2.9e-7 side 5e-7}   ;# sd: contact and 60 nm to each gate, as the row cell draws it
set kit
