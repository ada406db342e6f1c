# rhomatch: the kit's settings, with the top level netlisted as a .subckt for LVS
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
