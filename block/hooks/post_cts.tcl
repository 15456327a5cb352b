# ORFS POST_CTS_TCL: dont_touch back on every one of our cells after clock tree synthesis.
source [file join [file dirname [info script]] dont_touch.tcl]
mezadd_dont_touch set
