# IHP SG13G2 3.3 V devices. Sourcing this file returns the dict; lengths in metres.
set kit [dict create name sg13g2 grid 5e-9]

# MODELS
# PSP comes through OSDI, which the kit's start-up file loads from PDK_ROOT and PDK.
dict set kit models {.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {section}}
dict set kit init {}
dict set kit init_file ihp-sg13g2/libs.tech/ngspice/.spiceinit
dict set kit env {PDK ihp-sg13g2}

# CORNERS OF THE SPECIFICATION
dict set kit corners tt        {section mos_tt temp 27 vdd 3.3}
dict set kit corners slow_hot  {section mos_ss temp 125 vdd 3.0}
dict set kit corners fast_cold {section mos_ff temp -40 vdd 3.6}

# DEVICES
# The kit's subcircuit works out the junction areas of one finger itself.
dict set kit devices nfet {
    model sg13_hv_nmos
    polarity 1
    finger_width 2e-6
    lengths {4.5e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    instance {{name} {d} {g} {s} {b} sg13_hv_nmos w={w_um}u l={l_um}u ng=1}
    probe {@n.{name}.nsg13_hv_nmos[{var}]}
    noise {onoise_n.{name}.nsg13_hv_nmos}
}
dict set kit devices pfet {
    model sg13_hv_pmos
    polarity -1
    finger_width 2.5e-6
    lengths {4e-7 7.5e-7 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    instance {{name} {d} {g} {s} {b} sg13_hv_pmos w={w_um}u l={l_um}u ng=1}
    probe {@n.{name}.nsg13_hv_pmos[{var}]}
    noise {onoise_n.{name}.nsg13_hv_pmos}
}
dict set kit min_finger_width 1.5e-7     ;# wmin of the kit's hv subcircuits

# SWEEP GRID
dict set kit sweep vgs {0 2.4 0.025}
dict set kit sweep vds {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.65 2.0 2.5}
dict set kit sweep vsb {0 0.3 0.6 0.9 1.2}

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
set kit
