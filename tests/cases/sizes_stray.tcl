# The SKY130 sizes of the build with one biased device, which the design does not list.
set sizes [source [file join [file dirname [info script]] .. .. build sky130 fdfc_ota sizes.tcl]]
dict set sizes devices MX1 {type nfet l 1e-6 wf 2e-6 fingers 2 class saturation row bias role core_mirror nets {vbp vbn vss vss} w 4e-6}
return $sizes
