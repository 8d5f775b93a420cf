# Lengths in nm for rows of sg13_hv fingers, planned for the row cell. No SG13G2 row is drawn yet, so the sizer alone reads them. Sourcing this file returns the dict.
set rules [dict create]
dict set rules grid 5                 ;# manufacturing grid
dict set rules lmin 400               ;# sg13_hv_pmos; sg13_hv_nmos needs 450, which its lengths keep
dict set rules wmin 150               ;# wmin of the kit's hv subcircuits
dict set rules sd 460                 ;# 0.16 um contact and 0.15 um to each gate
dict set rules side 500               ;# strip edge to diffusion
dict set rules island_gap 400         ;# activ spacing with Metal1 stripes apart
dict set rules tap 400                ;# tie height
dict set rules tap_gap 300            ;# tie to gate bar
dict set rules bar 400                ;# gate bar, contact and poly around it
dict set rules bar_gap 400            ;# poly end past activ and bar spacing
dict set rules bus 300                ;# Metal2 bus, holds a Via1 with its enclosure
dict set rules bus_space 210          ;# Metal2 spacing
dict set rules bus_inset 60           ;# bus edge inside the activ edge
dict set rules well_around 620        ;# nwell around hv p-diffusion and the n-tie

dict set rules device pfet model sg13_hv_pmos
dict set rules device pfet well nwell
dict set rules device pfet halo 1000
dict set rules device nfet model sg13_hv_nmos
dict set rules device nfet well {}
dict set rules device nfet halo 400
set rules
