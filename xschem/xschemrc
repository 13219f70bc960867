# The kit's xschemrc, read in place, with this folder on the symbol path; the top level is
# netlisted as a subcircuit
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
