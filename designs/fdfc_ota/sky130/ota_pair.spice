* input pair of the folded-cascode OTA, M12 and M13 with the nwell on the tail
.subckt ota_pair tail inp inn foldp foldn
XM12 foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40
XM13 foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40
.ends ota_pair
