# delay_core: sixteen hold capacitors as 4 x 8 MIM units, switches and shielded lines
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_core.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# grid, um
set unit_w 7.76      ;# 125 fF with the perimeter term
set pitch_x 10.56    ;# unit, both straps, VSS track and their spacings
set pitch_y 9.2
set columns 10       ;# eight cells and a dummy column each side
set rows 6           ;# P N N P and a dummy row above and below

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack centred on (x, y) from metal $low up to metal $high
proc stack {x y low high {half 0.2}} {
    set pad [expr {$half + 0.15}]
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        if {$level < $high} {
            rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# devices from the kit's generators
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w]
set write_fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 3 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set read_fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1]

load delay_core -force
box values 0 0 0 0

# Unit (column, row) has its origin at (column * pitch_x, row * pitch_y). The generator puts the
# capacitor's centre 0.73 um left of the origin and a VSS strip (the bottom-plate contacts) on
# its right.
proc centre {column} {
    global pitch_x
    return [expr {$column * $pitch_x - 0.73}]
}

set array_top [expr {($rows - 1) * $pitch_y + 4.08}]
set array_bottom -4.08
set left -8.0
set right [expr {($columns - 1) * $pitch_x + 7.5}]

# capacitor array
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set cell [expr {$column - 1}]
        set active [expr {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1}]
        if {$active} {
            set half [expr {$row == 1 || $row == 4 ? "p" : "n"}]
            place $unit xc${cell}${half}$row $x $y
        } else {
            place $unit xdummy_${column}_$row $x $y
        }
    }
}

# bottom plates: one metal3 sheet, VSS
rect m3 -5.8 [expr {$array_bottom - 0.9}] [expr {($columns - 1) * $pitch_x + 4.81}] [expr {$array_top + 0.9}]

# VSS track between columns, joining the units' bottom-plate strips
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x + 4.31}] -4.02 [expr {$x + 4.79}] [expr {($rows - 1) * $pitch_y + 4.02}]
}

# Dummy top plates go to VSS. In the side columns a bridge reaches the unit's own VSS strip; above
# and below the cells the capacitor straps pass on both sides, so a via3 drops to the sheet instead.
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$column == 0 || $column == $columns - 1} {
            rect m4 [expr {$x + 2.9}] [expr {$y - 0.5}] [expr {$x + 4.4}] [expr {$y + 0.5}]
        } elseif {$row == 0 || $row == $rows - 1} {
            set side [expr {$row == 0 ? -1 : 1}]
            set near [expr {$y + $side * 3.6}]
            set far [expr {$y + $side * 4.85}]
            rect m4 [expr {$x - 1.2}] [expr {min($near, $far)}] [expr {$x - 0.26}] [expr {max($near, $far)}]
            set via [expr {$y + $side * 4.45}]
            rect via3 [expr {$x - 0.93}] [expr {$via - 0.2}] [expr {$x - 0.53}] [expr {$via + 0.2}]
        }
    }
}

# switch rows and lines
set tap_top [expr {$array_top + 1.4}]
set write_y [expr {$tap_top + 2.4}]             ;# write switch origin
set write_gate [expr {$write_y + 1.78}]         ;# gate via, above the generator's pad
set read_tap [expr {$array_bottom - 1.4}]
set read_y [expr {$read_tap - 1.6}]             ;# read switch origin
set read_gate [expr {$read_y - 0.81}]

# Substrate taps along both switch rows. Contacts down to the tap and up to metal1 sit in two
# bands of one li strip, because Magic keeps a single contact type at each place on the li plane.
foreach y [list $tap_top $read_tap] {
    rect psd -6.8 [expr {$y - 0.45}] [expr {$right - 1.5}] [expr {$y + 0.45}]
    rect li -6.8 [expr {$y - 0.4}] [expr {$right - 1.5}] [expr {$y + 0.4}]
    rect psc -6.6 [expr {$y - 0.32}] [expr {$right - 1.7}] [expr {$y - 0.06}]
    rect mcon -6.6 [expr {$y + 0.06}] [expr {$right - 1.7}] [expr {$y + 0.32}]
    rect m1 -6.8 [expr {$y - 0.03}] [expr {$right - 1.5}] [expr {$y + 0.4}]
}

# Lines: shield, signal, shield, signal, shield, then the clock channel. The pairs sit on a wide
# pitch, because the coupling to their shields counts in the read bus budget.
set pair_pitch 1.4
set clock_pitch 0.7
proc lines_from {start direction count} {
    global pair_pitch clock_pitch
    set found {}
    set y $start
    for {set index 0} {$index < $count} {incr index} {
        lappend found $y
        set y [expr {$y + $direction * ($index < 4 ? $pair_pitch : $clock_pitch)}]
    }
    return $found
}
set write_lines [lines_from [expr {$write_gate + 1.2}] 1 13]
set read_lines [lines_from [expr {$read_gate - 1.2}] -1 14]

proc hline {y x1 x2 {half 0.15}} {
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

set cells [expr {$columns - 2}]
set last_centre [centre $cells]
set first_centre [centre 1]

# write side: shields, INP, INN, WR7 nearest the pair down to WR0
foreach index {0 2 4} { hline [lindex $write_lines $index] -7.6 [expr {$right - 0.4}] }
hline [lindex $write_lines 1] $left [expr {$last_centre + 2.0}]
hline [lindex $write_lines 3] $left [expr {$last_centre + 2.0}]
port_label INP m2 $left [lindex $write_lines 1] [expr {$left + 0.4}] [lindex $write_lines 1]
port_label INN m2 $left [lindex $write_lines 3] [expr {$left + 0.4}] [lindex $write_lines 3]

# read side: shields, BUSP, BUSN, RD7 nearest the pair down to RD0, EQ last
foreach index {0 2 4} { hline [lindex $read_lines $index] -7.6 [expr {$right - 0.4}] }
hline [lindex $read_lines 1] [expr {$first_centre - 2.0}] $right
hline [lindex $read_lines 3] [expr {$first_centre - 2.0}] $right
port_label BUSP m2 [expr {$right - 0.4}] [lindex $read_lines 1] $right [lindex $read_lines 1]
port_label BUSN m2 [expr {$right - 0.4}] [lindex $read_lines 3] $right [lindex $read_lines 3]

# Signal riser from a switch terminal (tab) to its line. Both risers of a pair run past the far
# line, so P and N see the same wiring.
proc riser {x tab y lines signal} {
    set far [lindex $lines 3]
    rect m1 [expr {min($x, $tab)}] [expr {$y - 0.2}] [expr {max($x, $tab)}] [expr {$y + 0.2}]
    rect m1 [expr {$x - 0.15}] [expr {min($y, $far) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $far) + 0.2}]
    stack $x [lindex $lines $signal] 1 2 0.13
}

# Clock drop from a gate's metal2 at (x, gate) to its line on metal3, and the line to the port.
proc clock_drop {x gate line name} {
    global left
    stack $x $gate 2 3 0.14
    rect m3 [expr {$x - 0.2}] [expr {min($gate, $line)}] [expr {$x + 0.2}] [expr {max($gate, $line)}]
    stack $x $line 2 3 0.14
    hline $line $left [expr {$x + 0.3}]
    port_label $name m2 $left $line [expr {$left + 0.4}] $line
}

# One switch row of a column: two switches mirrored about the column centre with their CAP side
# outside and their signal side inside, gates joined on metal2 and dropped to the clock line on
# metal3. pad gives the gate contact's metal1 extension, below and above, from the switch origin.
proc switch_pair {fet prefix cell centre straps y gate pad lines clock} {
    foreach half {p n} side {-1 1} strap $straps signal {1 3} {
        set x [expr {$centre + $side * 2.6}]
        place $fet x$prefix$cell$half $x $y
        stack $strap $y 1 4
        rect m1 [expr {min($strap, $x + $side * 0.22)}] [expr {$y - 0.2}] [expr {max($strap, $x + $side * 0.22)}] [expr {$y + 0.2}]
        riser [expr {$centre + $side * 1.75}] [expr {$x - $side * 0.22}] $y $lines $signal
        rect m1 [expr {$x - 0.25}] [expr {$y + [lindex $pad 0]}] [expr {$x + 0.25}] [expr {$y + [lindex $pad 1]}]
        rect via1 [expr {$x - 0.13}] [expr {$gate - 0.13}] [expr {$x + 0.13}] [expr {$gate + 0.13}]
    }
    rect m2 [expr {$centre - 2.95}] [expr {$gate - 0.25}] [expr {$centre + 2.95}] [expr {$gate + 0.25}]
    clock_drop $centre $gate [lindex $lines [expr {12 - $cell}]] $clock$cell
}

# one column a cell
for {set cell 0} {$cell < $cells} {incr cell} {
    set column [expr {$cell + 1}]
    set x0 [expr {$column * $pitch_x}]
    set centre [centre $column]
    set strap_p [expr {$centre - 4.285}]
    set strap_n [expr {$centre + 4.285}]

    # straps: P units in rows 1 and 4, N units in rows 2 and 3
    rect m4 [expr {$strap_p - 0.2}] [expr {$read_y - 0.35}] [expr {$strap_p + 0.2}] [expr {$write_y + 0.35}]
    rect m4 [expr {$strap_n - 0.2}] [expr {$read_y - 0.35}] [expr {$strap_n + 0.2}] [expr {$write_y + 0.35}]
    foreach row {1 4} {
        set y [expr {$row * $pitch_y}]
        rect m4 [expr {$strap_p - 0.2}] [expr {$y - 1.0}] [expr {$x0 - 4.3}] [expr {$y + 1.0}]
    }
    foreach row {2 3} {
        set y [expr {$row * $pitch_y}]
        rect m4 [expr {$x0 + 2.85}] [expr {$y - 1.0}] [expr {$strap_n + 0.2}] [expr {$y + 1.0}]
    }

    switch_pair $write_fet w $cell $centre [list $strap_p $strap_n] $write_y $write_gate {1.505 2.05} $write_lines WR
    switch_pair $read_fet r $cell $centre [list $strap_p $strap_n] $read_y $read_gate {-1.08 -0.505} $read_lines RD
}

# bus equalize switch beyond the last cell, on the read bus
set centre [centre [expr {$columns - 1}]]
place $read_fet xeq $centre $read_y
foreach side {-1 1} signal {1 3} {
    riser [expr {$centre + $side * 0.75}] [expr {$centre + $side * 0.22}] $read_y $read_lines $signal
}
stack $centre $read_gate 1 2 0.14
clock_drop $centre $read_gate [lindex $read_lines 13] EQ

# VSS rails on metal3 at both ends, joining the sheet, the shields and the taps
set bottom [expr {[lindex $read_lines end] - 0.5}]
set top [expr {[lindex $write_lines end] + 0.5}]
rect m3 -7.5 $bottom -6.5 $top
rect m3 [expr {$right - 1.4}] $bottom [expr {$right - 0.4}] $top
rect m3 -6.5 [expr {$array_bottom - 0.9}] -5.8 [expr {$array_top + 0.9}]
rect m3 [expr {($columns - 1) * $pitch_x + 4.81}] [expr {$array_bottom - 0.9}] [expr {$right - 1.4}] [expr {$array_top + 0.9}]
foreach x [list -7.0 [expr {$right - 0.9}]] {
    foreach index {0 2 4} {
        stack $x [lindex $write_lines $index] 2 3 0.14
        stack $x [lindex $read_lines $index] 2 3 0.14
    }
    stack $x $tap_top 1 3 0.14
    stack $x $read_tap 1 3 0.14
}
port_label VSS m3 -7.5 0 -6.5 0.4

select top cell
gds write $out/delay_core.gds
puts "wrote $out/delay_core.gds"
quit -noprompt
