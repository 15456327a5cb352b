# ORFS POST_PDN_TCL: dont_touch on our cells, set after the power grid on purpose: set at
# floorplan, pdngen skips dont_touch instances (ODB-0383) and their rails stay unconnected.
source [file join [file dirname [info script]] dont_touch.tcl]
mezadd_dont_touch set
source [file join [file dirname [info script]] place.tcl]
mezadd_place_stacks
