# Put the receive data, its clock and the ports that go straight to the byte's own pins on the south edge, next
# to the byte's edge, and the ports of the training engine on the north edge, toward the logic between the rows
set outer {}
set inner {}
foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    } elseif {[regexp {^(rx_data|rx_clk|pi_gray|word)(\[|$)} $name]} {
        lappend outer $name
    } else {
        lappend inner $name
    }
}
set_io_pin_constraint -pin_names $outer -region bottom:*
set_io_pin_constraint -pin_names $inner -region top:*
