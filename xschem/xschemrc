# Diomat xschem setup

# load the kit's setup, then add the cells of this folder to the library path
set diomat_cells [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$diomat_cells
