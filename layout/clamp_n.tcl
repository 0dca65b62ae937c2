# ------------------------------------------------------------------------------
# clamp_n.tcl   NMOS rail clamp unit array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# unit device, as the kit's generator draws it about its centre
set finger_w       10
set finger_l       0.45
set fingers        20
set finger_pitch   0.83
set outer_strip_x  8.3
set strip_top      4.97
set gate_bar_y     5.14

# unit array, centred on the gate feed
set columns        4
set rows           5
set column_pitch   18.9
set row_pitch      12.2

# tap row centre below each unit row, strap split and metal edges
set tap_offset     5.95
set strap_split    0.4
set drain_top      5.05
set source_bottom  6.55
set array_edge     37.0
set bus_gap        2.0
set bus_width      8.0

set strap_metals   {m3 m4 m5}

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc column_x {column} {
    global columns column_pitch
    return [expr {($column - ($columns - 1) / 2.0) * $column_pitch}]
}

proc row_y {row} {
    global rows row_pitch
    return [expr {($row - ($rows - 1) / 2.0) * $row_pitch}]
}

# Metal3 to Metal5 and the TopMetal1 above them, with full via arrays between.
# The TopMetal1 stripe is inset by 0.42 um to enclose TopVia1, and by 0.1 um
# more on the side given, to keep 1.64 um from the next stripe.
proc paint_stack {x1 y1 x2 y2 wide_side} {
    global strap_metals
    foreach metal $strap_metals {
        paint_box $metal $x1 $y1 $x2 $y2
    }
    paint_box via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]

    set bottom [expr {$y1 + ($wide_side eq "bottom" ? 0.52 : 0.42)}]
    set top    [expr {$y2 - ($wide_side eq "top" ? 0.52 : 0.42)}]
    paint_box m6 $x1 $bottom $x2 $top
    paint_box via5 [expr {$x1 + 0.32}] [expr {$bottom + 0.32}] [expr {$x2 - 0.32}] [expr {$top - 0.32}]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Magic would load the cell of an earlier run and place every unit twice.
file delete -force clamp_n.mag
load clamp_n -silent
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w $finger_w l $finger_l nf $fingers guard 0 full_metal 1 conn_gates 1 \
    viagate 0 viadrn 100 viasrc 100 viagl 0 viagr 0 viagb 0 viagt 0 doports 0]
load clamp_n -silent

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        getcell $unit child 0 0 parent [column_x $column] [row_y $row]
    }
}

# ------------------------------------------------------------------------------
# Substrate tap rows
# ------------------------------------------------------------------------------

# One row below every unit row and one above the top row. The taps are thin
# oxide and sit 0.33 um clear of the units' ThickGateOx (TGO.b).
for {set tap 0} {$tap <= $rows} {incr tap} {
    set y [expr {[row_y $tap] - $tap_offset}]
    paint_box psd [expr {-$array_edge}] [expr {$y - 0.35}] $array_edge [expr {$y + 0.35}]
    paint_box psc [expr {-$array_edge + 0.2}] [expr {$y - 0.1}] [expr {$array_edge - 0.2}] [expr {$y + 0.1}]
    paint_box m1 [expr {-$array_edge}] [expr {$y - 0.4}] $array_edge [expr {$y + 0.4}]

    # up to the source strap, split around the gate spine
    foreach {x1 x2} [list [expr {-$array_edge}] -0.8 0.8 $array_edge] {
        paint_box m2 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
        paint_box via1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
        paint_box via2 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Gate strap
# ------------------------------------------------------------------------------

# Each unit's top gate bar is widened on Metal1 to take a row of Via1 into a
# Metal2 strap along its row. The spine joins the row straps in the middle
# column gap and GATE is fed at its centre, so the array is symmetric about
# the feed.
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        paint_box m1 [expr {$x - $outer_strip_x}] [expr {$y + $gate_bar_y}] [expr {$x + $outer_strip_x}] [expr {$y + 5.6}]
        paint_box via1 [expr {$x - $outer_strip_x + 0.1}] [expr {$y + 5.3}] [expr {$x + $outer_strip_x - 0.1}] [expr {$y + 5.5}]
    }
    paint_box m2 [expr {-$array_edge + 0.25}] [expr {$y + 5.22}] [expr {$array_edge - 0.25}] [expr {$y + 5.6}]
}

set spine_bottom [expr {[row_y 0] + 5.22}]
set spine_top    [expr {[row_y [expr {$rows - 1}]] + 5.6}]
paint_box m2 -0.4 $spine_bottom 0.4 $spine_top

# ------------------------------------------------------------------------------
# Drain and source straps
# ------------------------------------------------------------------------------

# Every unit row has a source strap over the lower half of its units and the
# tap row below, and a drain strap over the upper half. Via2 lands on each
# source or drain strip where its own strap crosses it, so the current leaves
# the strips vertically and runs along the straps to the buses.
#
# Widths are held to 1 um per 30 mA, with TopMetal1 counted at 4.9 times its
# width (88 over 18 mOhm per square). A strip carries at most 6.7 mA (two
# of the 400 fingers at 1.33 A) on 0.5 um of Metal1 and Metal2. A row strap
# carries its row's 266 mA on 32 um (drain) or 44 um (source). A bus carries
# up to 1.33 A on 63 um.
set vss_inner [expr {-$array_edge - $bus_gap}]
set vdd_inner [expr {$array_edge + $bus_gap}]

for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    paint_stack $vss_inner [expr {$y - $source_bottom}] $array_edge [expr {$y - $strap_split}] bottom
    paint_stack [expr {-$array_edge}] [expr {$y + $strap_split}] $vdd_inner [expr {$y + $drain_top}] top

    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set strip_x [expr {$x + ($strip - $fingers / 2) * $finger_pitch}]
            if {$strip % 2} {
                set y1 [expr {$y - $strip_top + 0.07}]
                set y2 [expr {$y - $strap_split - 0.07}]
            } else {
                set y1 [expr {$y + $strap_split + 0.07}]
                set y2 [expr {$y + $strip_top - 0.07}]
            }
            paint_box via2 [expr {$strip_x - 0.1}] $y1 [expr {$strip_x + 0.1}] $y2
        }
    }
}

# The tap row above the top unit row reaches the source bus on Metal3 alone.
set y [expr {[row_y $rows] - $tap_offset}]
paint_box m3 $vss_inner [expr {$y - 0.6}] $array_edge [expr {$y + 0.6}]

# ------------------------------------------------------------------------------
# VDD and VSS buses
# ------------------------------------------------------------------------------

set bus_bottom [expr {[row_y 0] - $source_bottom}]
set bus_top    [expr {$y + 0.6}]
paint_stack [expr {$vss_inner - $bus_width}] $bus_bottom $vss_inner $bus_top top
paint_stack $vdd_inner $bus_bottom [expr {$vdd_inner + $bus_width}] $bus_top top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set middle_y [row_y [expr {$rows / 2}]]
set vdd_x    [expr {$vdd_inner + $bus_width / 2}]
set vss_x    [expr {$vss_inner - $bus_width / 2}]

box values $vdd_x $middle_y $vdd_x $middle_y
label VDD c m3
box values $vss_x $middle_y $vss_x $middle_y
label VSS c m3
box values 0 [expr {$middle_y + 5.41}] 0 [expr {$middle_y + 5.41}]
label GATE c m2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force clamp_n $unit
gds write clamp_n.gds
quit -noprompt
