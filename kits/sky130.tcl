# SKY130 3.3 V devices. Sourcing this file returns the dict; lengths in metres.
set kit [dict create name sky130 grid 5e-9]

# MODELS
dict set kit models {.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {section}}
dict set kit init {{set ngbehavior=hsa}}
dict set kit init_file {}
dict set kit env {}

# CORNERS OF THE SPECIFICATION
dict set kit corners tt        {section tt temp 27 vdd 3.3}
dict set kit corners slow_hot  {section ss temp 125 vdd 3.0}
dict set kit corners fast_cold {section ff temp -40 vdd 3.6}

# DEVICES
# One finger of the layout's width. The sizes are in um because the kit's
# subcircuits scale them; the areas and perimeters are those of one contacted
# region of 0.29 um on each side.
dict set kit devices nfet {
    model sky130_fd_pr__nfet_g5v0d10v5
    polarity 1
    finger_width 2e-6
    lengths {5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    instance {{name} {d} {g} {s} {b} sky130_fd_pr__nfet_g5v0d10v5 L={l_um} W={w_um} ad={area_um2} as={area_um2} pd={perimeter_um} ps={perimeter_um}}
    probe {@m.{name}.msky130_fd_pr__nfet_g5v0d10v5[{var}]}
    noise {onoise.m.{name}.msky130_fd_pr__nfet_g5v0d10v5}
}
dict set kit devices pfet {
    model sky130_fd_pr__pfet_g5v0d10v5
    polarity -1
    finger_width 2.5e-6
    lengths {5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    instance {{name} {d} {g} {s} {b} sky130_fd_pr__pfet_g5v0d10v5 L={l_um} W={w_um} ad={area_um2} as={area_um2} pd={perimeter_um} ps={perimeter_um}}
    probe {@m.{name}.msky130_fd_pr__pfet_g5v0d10v5[{var}]}
    noise {onoise.m.{name}.msky130_fd_pr__pfet_g5v0d10v5}
}
dict set kit diffusion_length 2.9e-7
dict set kit min_finger_width 4.2e-7     ;# kit minimum of the g5v0d10v5 devices
dict set kit row_min_finger_width {3 1.36e-6 4 1.82e-6}  ;# row cell, by bus count

# SWEEP GRID
dict set kit sweep vgs {0 2.4 0.025}
dict set kit sweep vds {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.65 2.0 2.5}
dict set kit sweep vsb {0 0.3 0.6 0.9 1.2}

# OPERATING POINT
# BSIM4 gives the intrinsic capacitances as matrix entries (cgs and cgd
# negative) with the overlaps and the drain junction apart, so each column is
# a signed sum of the device's own values.
dict set kit columns {
    id    {id}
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
set kit
