# signlatchport: the block as a macro in a small floorplan (OpenROAD, sky130 tech LEF from the kit).
# Written by signlatchport/checks/openroad.py; run: openroad -exit -no_init macro.tcl
read_lef {{ tech_lef }}
read_lef {{ lef }}
read_verilog {{ verilog }}
link_design {{ top }}
initialize_floorplan -die_area { {{ die | join(' ') }} } -core_area { {{ core | join(' ') }} } -site {{ site }}
place_inst -name u_dut -location { {{ loc | join(' ') }} } -orientation R0 -status FIRM
make_tracks
place_pins -hor_layers met3 -ver_layers met2
check_placement -verbose
set_routing_layers -signal met1-met5
pin_access -verbose 1
# every pin shape of the placed macro inside its outline (a moved-away pin is no pin access)
set inst [[ord::get_db_block] findInst u_dut]
set ib [$inst getBBox]
foreach it [$inst getITerms] {
  set b [$it getBBox]
  set name [[$it getMTerm] getName]
  if {[$b xMin] < [$ib xMin] || [$b yMin] < [$ib yMin] || [$b xMax] > [$ib xMax] || [$b yMax] > [$ib yMax]} {
    puts "SLP_PIN_OUTSIDE $name"
  } else {
    puts "SLP_PIN_INSIDE $name"
  }
}
# pin shapes of two different pins must not touch on one layer (master coordinates)
set shapes {}
foreach mt [[$inst getMaster] getMTerms] {
  foreach mp [$mt getMPins] {
    foreach bx [$mp getGeometry] {
      lappend shapes [list [$mt getName] [[$bx getTechLayer] getName] [$bx xMin] [$bx yMin] [$bx xMax] [$bx yMax]]
    }
  }
}
foreach a $shapes {
  foreach b $shapes {
    lassign $a na la ax0 ay0 ax1 ay1
    lassign $b nb lb bx0 by0 bx1 by1
    if {[string compare $na $nb] < 0 && $la eq $lb && $ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} {
      puts "SLP_PIN_SHORT $na $nb $la"
    }
  }
}
puts "SLP_DONE"
