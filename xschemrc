# icdqlink's xschem set-up: the project's own cells (and its FinFET symbols in cells/finfet)
# come before xschem's stock devices (res, capa, pins and labels).
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
