# ORFS PRE_CTS_TCL: CTS must connect the domino cells' CLK pins to the clock tree, which it
# refuses on a dont_touch instance (ODB-0370); lift dont_touch on the domino cells only for
# CTS (they stay dont_use, so CTS and its repair cannot swap them). post_cts.tcl sets it again.
source [file join [file dirname [info script]] dont_touch.tcl]
mezadd_dont_touch unset {^domino27_}
