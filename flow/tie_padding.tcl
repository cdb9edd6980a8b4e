# conb_1 next to some cells breaks the kit's npc.2 rule, so we keep one free site on either
# side of each tie cell whenever the placement is legalised
set ties [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *]
if {[llength $ties] > 0} {
  set_placement_padding -left 1 -right 1 -instances $ties
}
