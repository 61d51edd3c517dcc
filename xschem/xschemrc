# signlatchport xschem setup: the SKY130 kit xschemrc, plus this folder on the symbol path.
# Netlist in batch:  xschem -n -s -q -x --rcfile xschem/xschemrc -o <dir> xschem/tb_strongarm.sch
# The block symbols are the committed views (views/<cell>/<cell>.sym, transistor subcircuit
# embedded; <cell>_va.sym: the Verilog-A model), so a bench netlists without .include paths.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "signlatchport xschemrc: PDK_ROOT is not set (it must hold sky130A)"
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
foreach slp_view [glob -nocomplain -type d [file normalize [file dirname [info script]]/../views]/*] {
  append XSCHEM_LIBRARY_PATH :$slp_view
}
# Bench conditions (defaults = spec/signlatchport.toml when written; the Python flow
# signlatchport.handover.tools.netlist_xschem passes the current spec values with --tcl).
foreach {v d} {slp_vdd 1.2 slp_vcm 0.8 slp_cload 5e-15 slp_per 4e-09 slp_edge 2.5e-11 slp_per_sh 2e-08} {
  if {![info exists $v]} {set $v $d}
}
