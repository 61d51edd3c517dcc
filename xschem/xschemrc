# signlatchport xschem setup: the SKY130 kit xschemrc, plus this folder on the symbol path.
# Netlist in batch:  xschem -n -s -q -x --rcfile xschem/xschemrc -o <dir> xschem/tb_strongarm.sch
# slp_dut_dir: folder holding strongarm.spice and bootstrap_sh.spice (the transistor netlists
# from `python -m signlatchport gen`, or the Verilog-A wrappers); preset it with --tcl to override.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "signlatchport xschemrc: PDK_ROOT is not set (it must hold sky130A)"
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
if {![info exists slp_dut_dir]} {
  set slp_dut_dir [file normalize [file dirname [info script]]/../build/gen]
}
# Bench conditions (defaults = spec/signlatchport.toml when written; the Python flow
# signlatchport.handover.tools.netlist_xschem passes the current spec values with --tcl).
foreach {v d} {slp_vdd 1.2 slp_vcm 0.8 slp_cload 5e-15 slp_per 4e-09 slp_edge 2.5e-11 slp_per_sh 2e-08} {
  if {![info exists $v]} {set $v $d}
}
