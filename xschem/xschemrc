# project symbols first, then xschem's own devices
set XSCHEM_LIBRARY_PATH $env(FUJOR_XSCHEM)
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
