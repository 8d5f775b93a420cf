* folding current sinks M20 and M21 and the replica sink that sets vbias
.subckt ota_sinks vss cmfb vbias foldp foldn replica
XM20 foldp cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16
XM21 foldn cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16
XMR20 replica vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4
.ends ota_sinks
