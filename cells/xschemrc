# Leaf cells only: the levels above them are hand-written SPICE.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set top_is_subckt 1
set spiceprefix 1
