# xschem setup for the frontend top level

# Block symbols only; the blocks themselves are SPICE files under circuit/
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# Netlist
set netlist_type spice
set top_is_subckt 1
