# -----------------------------------------------------------------------------
# xschemrc                project set-up over the sky130A kit
# -----------------------------------------------------------------------------
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
