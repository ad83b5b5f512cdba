# GERCAP xschem setup

# take the kit's setup, then the project's cells
# The kit's file reads PDK, which may name another kit in a shared shell.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../cells]
