# The design description with the sinks M20 and M21 left out.
set design [apply {{file} {source $file}} [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] designs fdfc_ota design.tcl]]
dict unset design devices M20
dict unset design devices M21
set design
