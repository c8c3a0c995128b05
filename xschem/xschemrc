set wrasp_root [file normalize [file dirname [info script]]/..]

# kit settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set (the folder that holds ihp-sg13g2)"
  exit 1
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :$wrasp_root/design/comparator

# netlist the top level as a subcircuit with the kit's simulation format, so
# every MOS comes out as XM<n> rather than the lvs_format MM<n>
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0

# keep undo in memory, because runs started in the same second can clash on their undo folders
set undo_type memory
