# The SKY130 sizes of the build with M12 at half its fingers, so that its predicted ID/W is twice the circuit's.
set sizes [source [file join [file dirname [info script]] .. .. build sky130 fdfc_ota sizes.tcl]]
set fingers [expr {[dict get $sizes devices M12 fingers] / 2}]
dict set sizes devices M12 fingers $fingers
dict set sizes devices M12 w [expr {$fingers * [dict get $sizes devices M12 wf]}]
return $sizes
