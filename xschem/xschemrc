# The project's xschem start-up: the kit's own settings, then the project's
# folders, so that benches find xschem/tc_*.sym as xschem/tc_*.sym.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]
