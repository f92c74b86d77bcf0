# ============================================================================
# vga_pairs.tcl  Pair array and tails drawn in Magic
# ============================================================================
# Run from the project root in Magic with the kit's magicrc. All lengths below
# are in nm and every one is a multiple of Magic's 5 nm grid.

drc off
set out build/layout/vga_pairs.gds

# The kit's npn13G2 is read from sg13g2_pr.gds and written back unchanged,
# because the GDS of Magic's own npn generator fails the kit's DRC deck.
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load vga_pairs -silent

proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set pairs     16
set units     34
set pitch_x   6300
set pitch_y   6710
set row_0     28000
set slot      11900
set ring_left -3150
set ring_right [expr {($units - 1) * $pitch_x + 3150}]
set row_top   [expr {$row_0 + ($pairs - 1) * $pitch_y}]

# collector trees: four columns a side, 2 um apart
set tree_left  [expr {$ring_left - 1500}]
set tree_right [expr {$ring_right + 1500}]
set edge_left  [expr {$tree_left - 3 * 2000 - 1500}]
set edge_right [expr {$tree_right + 3 * 2000 + 1500}]

proc row_y {row} {
    global row_0 pitch_y
    return [expr {$row_0 + $row * $pitch_y}]
}

# Device d of a row is A (collector ca) or B (collector cb) in ABBA order,
# so both devices of a pair share one centroid along the row.
proc side {device} {
    return [expr {$device % 4 == 0 || $device % 4 == 3 ? "A" : "B"}]
}

# ----------------------------------------------------------------------------
# Pair rows
# ----------------------------------------------------------------------------
# Pair i lies in row i, so pairs i and 15-i sit at equal distances from the
# centre of the array. Each row is a dummy, 32 unit npn13G2 and a dummy.

for {set row 0} {$row < $pairs} {incr row} {
    set y [row_y $row]
    set last_a 0
    set first_b 0

    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$k * $pitch_x}]
        getcell npn13G2 child 0 0 parent [um $x] [um $y]

        # Dummies are diodes on dmy, base tied to collector and emitter to the
        # ring, because an npn13G2 held at 0 V stops ngspice's plain Newton.
        # The left one is tapped above ca, the right one below cb.
        if {$k == 0 || $k == $units - 1} {
            rect metal1 [expr {$x + 575}] [expr {$y - 1260}] [expr {$x + 925}] [expr {$y + 1250}]
            if {$k == 0} {
                set tap [expr {$y + 2350}]
                rect metal1 [expr {$x + 250}] [expr {$y + 1020}] [expr {$x + 750}] [expr {$y + 2500}]
            } else {
                set tap [expr {$y + 1135}]
            }
            rect metal2 [expr {$x + 100}] [expr {$tap - 100}] [expr {$x + 900}] [expr {$tap + 100}]
            rect metal3 [expr {$x + 200}] [expr {$tap - 300}] [expr {$x + 800}] [expr {$tap + 300}]
            rect metal4 [expr {$x + 200}] [expr {$tap - 300}] [expr {$x + 800}] [expr {$tap + 300}]
            via {via1 via2 via3 via4} [expr {$x + 500}] $tap

            rect metal2 [expr {$x - 925}] [expr {$y - 785}] [expr {$x - 525}] [expr {$y + 3430}]
            via {via1} [expr {$x - 725}] [expr {$y + 3330}]
            continue
        }

        if {[side [expr {$k - 1}]] eq "A"} {
            via {via1 via2} $x [expr {$y + 1135}]
            rect metal2 [expr {$x - 400}] [expr {$y + 1035}] [expr {$x + 400}] [expr {$y + 1235}]
            rect metal1 [expr {$x - 250}] [expr {$y - 1755}] [expr {$x + 250}] [expr {$y - 1010}]
            via {via1} $x [expr {$y - 1600}]
            set last_a $x
        } else {
            rect metal1 [expr {$x - 250}] [expr {$y + 1020}] [expr {$x + 250}] [expr {$y + 2500}]
            via {via1 via2} $x [expr {$y + 2350}]
            rect metal2 [expr {$x - 400}] [expr {$y + 2250}] [expr {$x + 400}] [expr {$y + 2450}]
            rect metal1 [expr {$x - 250}] [expr {$y - 3005}] [expr {$x + 250}] [expr {$y - 1010}]
            via {via1} $x [expr {$y - 2900}]
            if {$first_b == 0} {
                set first_b $x
            }
        }
    }

    # emitter strap
    rect metal2 [expr {$pitch_x - 925}] [expr {$y - 500}] [expr {($units - 2) * $pitch_x + 925}] [expr {$y + 500}]

    # collector lines, fed from their trees at the row ends
    rect metal3 [expr {$tree_left - 500}] [expr {$y + 900}] [expr {$last_a + 500}] [expr {$y + 1600}]
    rect metal3 [expr {$first_b - 500}] [expr {$y + 2000}] [expr {$tree_right + 500}] [expr {$y + 2700}]

    # Tap wires run from one pin each to their bases and carry base current
    # alone; the ladder current stays in the ladder, outside this cell.
    set tap_p "p$row"
    set tap_n "n[expr {$pairs - 1 - $row}]"
    rect metal2 $edge_left [expr {$y - 1750}] [expr {$last_a + 300}] [expr {$y - 1450}]
    rect metal2 [expr {$first_b - 300}] [expr {$y - 3050}] $edge_right [expr {$y - 2750}]
    pin $tap_p metal2 $edge_left [expr {$y - 1750}] [expr {$edge_left + 600}] [expr {$y - 1450}]
    pin $tap_n metal2 [expr {$edge_right - 600}] [expr {$y - 3050}] $edge_right [expr {$y - 2750}]

    # Substrate contacts on the top ring. Magic reports that parent and child
    # disagree on pSD here, where its own paint meets the kit's ring; the
    # written GDS is their union, which the deck checks.
    rect psd [expr {$ring_left + 100}] [expr {$y + 3080}] [expr {$ring_right - 100}] [expr {$y + 3580}]
    rect psc [expr {$ring_left + 200}] [expr {$y + 3250}] [expr {$ring_right - 200}] [expr {$y + 3410}]
    rect metal1 -4100 [expr {$y + 3210}] [expr {$ring_right + 1000}] [expr {$y + 3450}]
}

# substrate tie under row 0, whose bottom ring has no room for contacts
rect psd [expr {$ring_left + 100}] [expr {$row_0 - 4000}] [expr {$ring_right - 100}] [expr {$row_0 - 3400}]
rect psc [expr {$ring_left + 200}] [expr {$row_0 - 3780}] [expr {$ring_right - 200}] [expr {$row_0 - 3620}]
rect metal1 -4100 [expr {$row_0 - 3820}] [expr {$ring_right + 1000}] [expr {$row_0 - 3580}]

# dummy bus on Metal5, one column over each end of the rows
set dmy_bottom [expr {$row_top + 2050}]
set dmy_top    [expr {$row_top + 2650}]
foreach {x tap} [list 500 2350 [expr {($units - 1) * $pitch_x + 500}] 1135] {
    rect metal5 [expr {$x - 300}] [expr {$row_0 + $tap - 300}] [expr {$x + 300}] $dmy_top
}
rect metal5 $edge_left $dmy_bottom [expr {($units - 1) * $pitch_x + 800}] $dmy_top
pin dmy metal5 $edge_left $dmy_bottom [expr {$edge_left + 600}] $dmy_top

# ----------------------------------------------------------------------------
# Collector trees
# ----------------------------------------------------------------------------
# A binary tree on Metal3 joins the row lines of each bus, so the wire from
# the pin to every pair has the same length. ca is fed from the left, cb from
# the right, and the two trees never cross.

proc tree {leaves column step} {
    set nodes $leaves
    while {[llength $nodes] > 1} {
        set parents {}
        foreach {low high} $nodes {
            set x1 [expr {min($column, $column + $step) - 500}]
            set x2 [expr {max($column, $column + $step) + 500}]
            rect metal3 [expr {$column - 500}] [expr {$low - 350}] [expr {$column + 500}] [expr {$high + 350}]
            if {[llength $nodes] > 2} {
                set middle [expr {($low + $high) / 2}]
                rect metal3 $x1 [expr {$middle - 350}] $x2 [expr {$middle + 350}]
            }
            lappend parents [expr {($low + $high) / 2}]
        }
        set nodes $parents
        if {[llength $nodes] > 1} {
            set column [expr {$column + $step}]
        }
    }
    return [list $column [lindex $nodes 0]]
}

set leaves_ca {}
set leaves_cb {}
for {set row 0} {$row < $pairs} {incr row} {
    lappend leaves_ca [expr {[row_y $row] + 1250}]
    lappend leaves_cb [expr {[row_y $row] + 2350}]
}

lassign [tree $leaves_ca $tree_left -2000] column root
rect metal3 $edge_left [expr {$root - 350}] $column [expr {$root + 350}]
pin ca metal3 $edge_left [expr {$root - 350}] [expr {$edge_left + 600}] [expr {$root + 350}]

lassign [tree $leaves_cb $tree_right 2000] column root
rect metal3 $column [expr {$root - 350}] $edge_right [expr {$root + 350}]
pin cb metal3 [expr {$edge_right - 600}] [expr {$root - 350}] $edge_right [expr {$root + 350}]

# ----------------------------------------------------------------------------
# Power-down switches
# ----------------------------------------------------------------------------
# A column left of the pins holds one sg13_hv_pmos w=2u l=0.45u per pair,
# from its emitter strap to its own P tap, gated by pdb. Every row has the
# same switch in the same place, so every pair sees the same load.

set switch_x    [expr {$edge_left - 3000}]
set well_bottom [expr {$row_0 - 2000}]
set well_top    [expr {$row_top + 1200}]

# shared well, tied to vcc along its right side
rect nwell [expr {$switch_x - 1700}] $well_bottom [expr {$switch_x + 2870}] $well_top
rect hvnsd [expr {$switch_x + 1950}] [expr {$well_bottom + 700}] [expr {$switch_x + 2250}] [expr {$well_top - 700}]
rect hvnsc [expr {$switch_x + 2020}] [expr {$well_bottom + 770}] [expr {$switch_x + 2180}] [expr {$well_top - 770}]
rect metal1 [expr {$switch_x + 1970}] [expr {$well_bottom + 720}] [expr {$switch_x + 2230}] [expr {$well_top - 720}]
pin vcc metal1 [expr {$switch_x + 1970}] [expr {$well_bottom + 720}] [expr {$switch_x + 2230}] [expr {$well_bottom + 1320}]

# gate line
rect metal1 [expr {$switch_x - 1950}] $well_bottom [expr {$switch_x - 1610}] $row_top
pin pdb metal1 [expr {$switch_x - 1950}] $well_bottom [expr {$switch_x - 1610}] [expr {$well_bottom + 600}]

for {set row 0} {$row < $pairs} {incr row} {
    set y [row_y $row]

    # source contacts at y - 830, drain contacts at y
    rect hvpdiff [expr {$switch_x - 1000}] [expr {$y - 980}] [expr {$switch_x + 1000}] [expr {$y + 150}]
    rect poly [expr {$switch_x - 2000}] [expr {$y - 640}] [expr {$switch_x + 1180}] [expr {$y - 190}]
    rect pc [expr {$switch_x - 1860}] [expr {$y - 495}] [expr {$switch_x - 1700}] [expr {$y - 335}]
    foreach middle [list [expr {$y - 830}] $y] {
        rect hvpdc [expr {$switch_x - 930}] [expr {$middle - 80}] [expr {$switch_x + 930}] [expr {$middle + 80}]
        rect metal1 [expr {$switch_x - 980}] [expr {$middle - 80}] [expr {$switch_x + 980}] [expr {$middle + 80}]
    }

    # source to the tap wire
    rect metal1 [expr {$switch_x - 750}] [expr {$y - 935}] [expr {$switch_x - 250}] [expr {$y - 725}]
    via {via1} [expr {$switch_x - 500}] [expr {$y - 830}]
    rect metal2 [expr {$switch_x - 800}] [expr {$y - 1750}] [expr {$switch_x - 200}] [expr {$y - 530}]
    rect metal2 [expr {$switch_x - 800}] [expr {$y - 1750}] $edge_left [expr {$y - 1450}]

    # drain over Metal4 to the emitter strap
    set x [expr {$switch_x + 500}]
    rect metal1 [expr {$x - 250}] [expr {$y - 105}] [expr {$x + 250}] [expr {$y + 105}]
    rect metal2 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 300}] [expr {$y + 300}]
    rect metal3 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 300}] [expr {$y + 300}]
    via {via1 via2 via3} $x $y
    rect metal4 [expr {$x - 300}] [expr {$y - 300}] [expr {$pitch_x - 400}] [expr {$y + 300}]
    rect metal3 [expr {$pitch_x - 1000}] [expr {$y - 300}] [expr {$pitch_x - 400}] [expr {$y + 300}]
    via {via2 via3} [expr {$pitch_x - 700}] $y
}

# ----------------------------------------------------------------------------
# Tail row
# ----------------------------------------------------------------------------
# Eighteen slots under the pairs: a dummy, the tails of pairs 0 to 15 in
# order, and a dummy. Each tail is sg13_hv_nmos w=64u l=2u ng=8, drawn with
# its eight 8 um fingers across the slot and its gates stacked upwards.

set gnd_bottom   0
set gnd_top      1000
set vbt_bottom   1600
set vbt_top      2600
set diffusion    3400
set finger_pitch 2380
set drain_top    23500

# ground rail on a substrate tie, joined to the ring contacts at both ends
rect psd [expr {$ring_left + 150}] $gnd_bottom [expr {$ring_right - 150}] $gnd_top
rect psc [expr {$ring_left + 300}] 420 [expr {$ring_right - 300}] 580
rect metal1 $edge_left $gnd_bottom $edge_right $gnd_top
rect metal1 -4100 $gnd_bottom -3300 [expr {$row_top + 3450}]
rect metal1 [expr {$ring_right + 200}] $gnd_bottom [expr {$ring_right + 1000}] [expr {$row_top + 3450}]
pin gnd metal1 $edge_left $gnd_bottom [expr {$edge_left + 600}] $gnd_top

# tail bias rail
rect metal3 $edge_left $vbt_bottom [expr {$ring_right - 1000}] $vbt_top
pin vbt metal3 $edge_left $vbt_bottom [expr {$edge_left + 600}] $vbt_top

for {set slot_index 0} {$slot_index < $pairs + 2} {incr slot_index} {
    set left [expr {$ring_left + $slot_index * $slot + $slot / 2 - 4000}]
    set right [expr {$left + 8000}]
    set dummy [expr {$slot_index == 0 || $slot_index == $pairs + 1}]
    set gate_top [expr {$diffusion + 340 + 7 * $finger_pitch + 2000}]
    set bar_top [expr {$diffusion + 70 + 8 * $finger_pitch + 260}]

    rect hvndiff $left $diffusion $right [expr {$diffusion + 19340}]

    # gates, each with a poly contact on the left
    for {set finger 0} {$finger < 8} {incr finger} {
        set bottom [expr {$diffusion + 340 + $finger * $finger_pitch}]
        rect poly [expr {$left - 1000}] $bottom [expr {$right + 180}] [expr {$bottom + 2000}]
        rect pc [expr {$left - 860}] [expr {$bottom + 200}] [expr {$left - 700}] [expr {$bottom + 1800}]
    }
    set strap_bottom [expr {$dummy ? $gnd_bottom : 1950}]
    rect metal1 [expr {$left - 950}] $strap_bottom [expr {$left - 610}] $gate_top

    # source and drain contacts: sources on even stripes, drains on odd
    for {set stripe 0} {$stripe < 9} {incr stripe} {
        set bottom [expr {$diffusion + 70 + $stripe * $finger_pitch}]
        set middle [expr {$bottom + 80}]
        rect hvndc [expr {$left + 70}] $bottom [expr {$right - 70}] [expr {$bottom + 160}]
        rect metal1 [expr {$left + 20}] $bottom [expr {$right - 20}] [expr {$bottom + 160}]
        set at [expr {$stripe % 2 ? $left + 6700 : $left + 500}]
        rect metal1 [expr {$at - 50}] [expr {$middle - 105}] [expr {$at + 850}] [expr {$middle + 105}]
        via {via1} [expr {$at + 100}] $middle
        via {via1} [expr {$at + 700}] $middle
    }

    # source bar down to the ground rail
    rect metal2 [expr {$left + 300}] $gnd_bottom [expr {$left + 1500}] $bar_top
    via {via1} [expr {$left + 600}] 500
    via {via1} [expr {$left + 1200}] 500

    if {$dummy} {
        rect metal2 [expr {$left + 6500}] $gnd_bottom [expr {$left + 7700}] $bar_top
        via {via1} [expr {$left + 6800}] 500
        via {via1} [expr {$left + 7400}] 500
        continue
    }

    # gate strap to the bias rail
    rect metal2 [expr {$left - 950}] 1850 [expr {$left - 610}] 2350
    via {via1 via2} [expr {$left - 780}] 2100

    # drain bar, then Metal4 up to the emitter strap of its own pair
    set pair [expr {$slot_index - 1}]
    set y [row_y $pair]
    set x [expr {$left + 7100}]
    rect metal2 [expr {$left + 6500}] [expr {$diffusion + 70 + $finger_pitch - 100}] [expr {$left + 7700}] $drain_top
    via {via2 via3} $x [expr {$drain_top - 200}]
    rect metal3 [expr {$x - 300}] [expr {$drain_top - 400}] [expr {$x + 300}] $drain_top
    rect metal4 [expr {$x - 300}] [expr {$drain_top - 400}] [expr {$x + 300}] [expr {$y + 300}]
    rect metal3 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 300}] [expr {$y + 300}]
    via {via2 via3} $x $y
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
