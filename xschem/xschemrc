# xschem settings of the project

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Keep batch runs off the kit's TCP port, so that parallel netlist jobs do not collide on it.
set bespice_listen_port {}
