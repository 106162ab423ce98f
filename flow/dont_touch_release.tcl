# obtick flow hook (PRE_CTS_TCL): release the dont_touch of flow/dont_touch.tcl for CTS.
set ::obtick_dont_touch_flag 0
source [file join [file dirname [info script]] dont_touch.tcl]
