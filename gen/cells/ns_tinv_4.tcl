# the stack of ns_tinv_2 in four fingers
source [file join [file dirname [info script]] ns_tinv_2.tcl]
