# The SKY130 sizes of the build with one tied-off dummy, which the design does not list.
set sizes [source [file join [file dirname [info script]] .. .. build sky130 fdfc_ota sizes.tcl]]
dict set sizes devices MD1 {type pfet l 1e-6 wf 2.5e-6 fingers 2 class dummy row p_tail role tail nets {vdd vdd vdd vdd} w 5e-6}
return $sizes
