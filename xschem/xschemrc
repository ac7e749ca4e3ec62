# KIT SET-UP
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Batch runs need no socket for the waveform viewer.
set bespice_listen_port {}

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
