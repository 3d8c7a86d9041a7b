# Project xschem set-up: stock devices plus our FinFET symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/leaves
set netlist_type spice
set spiceprefix 1
