# Lengths in nm for rows of g5v0d10v5 fingers. Sourcing this file returns the dict.
set rules [dict create]
dict set rules grid 5                 ;# manufacturing grid
dict set rules lmin 500               ;# poly.13, MV gate length
dict set rules wmin 420               ;# minimum finger width
dict set rules sd 290                 ;# contact and 60 nm to each gate (licon.11 asks 55)
dict set rules contact 170            ;# licon.1
dict set rules contact_end 60         ;# diffusion past a contact
dict set rules gate_ext 130           ;# poly.8
dict set rules side 500               ;# strip edge to diffusion, holds the 330 nm well overlap
dict set rules tap 410                ;# tap height, contact and 120 nm each side
dict set rules tap_gap 300            ;# tap to gate bar
dict set rules tap_contact_inset 120  ;# licon.5c, tap past contact
dict set rules bar 330                ;# gate bar, contact and 80 nm of poly each side
dict set rules bar_gap 350            ;# 130 nm poly end and 210 nm poly.2 to the other bar
dict set rules bar_contact_inset 80   ;# licon.8a
dict set rules li_ext 80              ;# li.5
dict set rules m1_around_mcon 60       ;# ct.4, metal1 past mcon in one direction
dict set rules stripe 320             ;# metal1 over a source or drain, holds via1
dict set rules via 260                ;# via1 with its 30 nm enclosures
dict set rules bus 320                ;# metal2 bus height
dict set rules bus_space 140          ;# met2.2
dict set rules bus_inset 60           ;# bus edge inside the diffusion edge
dict set rules well_around 330        ;# diff/tap.17 and diff/tap.19
dict set rules island_gap 400         ;# diff/tap.23 asks 300; metal1 stripes keep 370

dict set rules device pfet model sky130_fd_pr__pfet_g5v0d10v5
dict set rules device pfet diff mvpdiff
dict set rules device pfet diff_contact mvpdc
dict set rules device pfet tap mvnsd
dict set rules device pfet tap_contact mvnsc
dict set rules device pfet well nwell
dict set rules device pfet halo 1000  ;# half of nwell.8, 2 um between HV wells

dict set rules device nfet model sky130_fd_pr__nfet_g5v0d10v5
dict set rules device nfet diff mvndiff
dict set rules device nfet diff_contact mvndc
dict set rules device nfet tap mvpsd
dict set rules device nfet tap_contact mvpsc
dict set rules device nfet well {}
dict set rules device nfet halo 400   ;# keeps the P-tap 130 nm from a well above or below
set rules
