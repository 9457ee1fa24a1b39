# Place the eight DQ blocks in two rows of four, each with its pins toward the logic between the rows
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [ord::dbu_to_microns 1]
set macros [find_macros]
set size [[[lindex $macros 0] getBBox] getDX]
set gap [expr {round(2.16 / $dbu)}]
set x0 [expr {[$core xMin] + $gap}]

foreach macro $macros {
    set name [$macro getName]
    if {![regexp {dq\\?\[([0-7])\\?\]} $name -> dq]} {
        error "macro $name is not a DQ block"
    }
    set x [expr {$x0 + ($dq % 4) * ($size + $gap)}]
    if {$dq < 4} {
        set y [expr {[$core yMin] + $gap}]
        set orientation R0
    } else {
        set y [expr {[$core yMax] - $gap - $size}]
        set orientation MX
    }
    place_macro -macro_name $name -location [list [expr {$x * $dbu}] [expr {$y * $dbu}]] -orientation $orientation
}
