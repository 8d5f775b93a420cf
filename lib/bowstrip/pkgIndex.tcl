foreach module {kit raw sweep table device spec design ota size netlist bench check report wake swing cli} {package ifneeded bowstrip::$module 0.1 [list source [file join $dir $module.tcl]]}
