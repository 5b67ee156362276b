# Ciestor bitcell array

# Work in the output folder, so that the cells keep bare names
file mkdir build/layout
cd build/layout
file delete -force bitcell.mag ciestor_array.mag ciestor_array.gds
snap internal

# Cell pitch in um
set width 4.72
set height 3.185
set rows 16
set columns 16

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place one 0.17 um contact or via cut by its lower-left corner
proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Magic draws a via as its cut grown by the 0.055 um metal enclosure
proc via1 {x y} {
    rect via [expr {$x - 0.055}] [expr {$y - 0.055}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

proc tag {text layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
}

# Start the bitcell
load bitcell -silent
set top [expr {$height - 0.30}]

# Draw wells and taps
rect nwell 0 1.80 $width $height
rect psd 1.30 0 1.71 0.295
rect psd 3.08 0 3.49 0.295
rect nsd 0 [expr {$height - 0.295}] $width $height

# Draw the latch and access diffusion, then the read stack
rect ndiff 0.14 0.845 2.87 1.265
rect ndiff 3.14 0.845 4.58 1.265
rect pdiff 0.08 2.20 2.93 2.62

# Draw the word line gates with their contact pads below the diffusion
rect poly 0.425 0.405 0.575 1.395
rect poly 0.365 0.405 0.635 0.735
rect poly 2.435 0.405 2.585 1.395
rect poly 2.375 0.405 2.645 0.735

# Draw the gates on QB: two pull-down legs joined to the pull-up
rect poly 0.855 0.715 1.005 1.40
rect poly 1.215 0.715 1.365 1.40
rect poly 0.855 1.34 1.365 2.07
rect poly 0.365 2.07 1.365 2.75

# Draw the gates on Q, the mirror of the ones on QB
rect poly 1.645 0.715 1.795 1.40
rect poly 2.005 0.715 2.155 1.40
rect poly 1.645 1.34 2.155 2.07
rect poly 1.645 2.07 2.645 2.75

# Mark the pull-ups as high threshold devices
rect pfethvt 0.365 2.20 1.365 2.62
rect pfethvt 1.645 2.20 2.645 2.62

# Draw the read stack gates: N9 on QB, N8 and N7 on RWL
rect poly 3.425 0.715 3.575 1.705
rect poly 3.305 1.375 3.575 1.705
rect poly 3.785 0.715 3.935 1.40
rect poly 4.145 0.715 4.295 1.40
rect poly 3.785 1.34 4.295 1.705

# Route VSS, VDD and the bitline pads in local interconnect
rect li 1.42 0 1.59 1.22
rect li 3.20 0 3.37 1.22
rect li 1.42 2.245 1.59 $height
rect li 0.115 0.97 0.455 1.14
rect li 2.555 0.97 2.895 1.14
rect li 4.265 0.97 4.605 1.14
rect li 0.33 0.485 0.67 0.655
rect li 2.34 0.485 2.68 0.655
rect li 3.865 1.455 4.205 1.625

# Route Q: both drains and the gates on Q
rect li 0.63 0.89 0.80 2.495
rect li 0.055 2.325 0.80 2.495
rect li 0.63 1.455 2.00 1.625

# Route QB: both drains, the gates on QB and the read stack
rect li 2.21 0.89 2.38 2.495
rect li 2.21 2.325 2.955 2.495
rect li 1.02 1.795 2.38 1.965
rect li 2.21 1.455 3.605 1.625

# Draw the rails and word lines in metal 1
rect m1 0 0 $width 0.30
rect m1 0 $top $width $height
rect m1 0 0.455 $width 0.685
rect m1 0 1.425 $width 1.655
rect m1 0.125 0.91 0.445 1.20
rect m1 2.565 0.91 2.885 1.20
# Jog the N7 drain west to the RBL track, which VSS keeps clear of the next column's BL
rect m1 3.87 0.91 4.595 1.20

# Draw the bitlines and the VSS shield east of RBL in metal 2
rect m2 0.155 0 0.415 $height
rect m2 2.595 0 2.855 $height
rect m2 3.90 0 4.16 $height
rect m2 4.305 0 4.565 $height

# Cut the diffusion and tap contacts
cut psc 1.42 0.085
cut psc 3.20 0.085
cut nsc 1.42 [expr {$height - 0.255}]
foreach x {0.20 0.63 1.42 2.21 2.64 3.20 4.35} {
    cut ndc $x 0.97
}
foreach x {0.14 1.42 2.70} {
    cut pdc $x 2.325
}

# Cut the poly contacts
cut pc 0.415 0.485
cut pc 2.425 0.485
cut pc 1.10 1.795
cut pc 1.75 1.455
cut pc 3.355 1.455
cut pc 3.95 1.455

# Cut the contacts from local interconnect to metal 1
cut mcon 1.42 0.095
cut mcon 3.20 0.095
cut mcon 1.42 [expr {$height - 0.265}]
foreach x {0.20 2.64 4.35} {
    cut mcon $x 0.97
}
cut mcon 0.415 0.485
cut mcon 2.425 0.485
cut mcon 3.95 1.455

# Cut the vias to metal 2
foreach x {0.21 2.65 3.955} {
    via1 $x 0.98
}
via1 4.36 0.09

# Label the storage nodes and the ports
tag Q li 0.63 1.0 0.80 1.2
tag QB li 2.21 1.0 2.38 1.2
tag BL m2 0.155 1.5 0.415 1.7
tag BLB m2 2.595 1.5 2.855 1.7
tag RBL m2 3.90 1.5 4.16 1.7
tag WL m1 0.8 0.455 1.0 0.685
tag RWL m1 0.8 1.425 1.0 1.655
tag VDD m1 0.8 $top 1.0 $height
tag VSS m1 0.8 0 1.0 0.30

save bitcell
puts "drew bitcell, [format %.2f [expr {$width * $height}]] um2"

# Start the array
load ciestor_array -silent
set right [expr {$columns * $width}]
set north [expr {$rows * $height}]

# Place the cells, mirroring odd rows so that row pairs share VSS and the N-well
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        set y [expr {$row * $height}]
        box ${x}um ${y}um ${x}um ${y}um
        if {$row % 2} {
            getcell bitcell v
        } else {
            getcell bitcell
        }
        identify xr${row}c${column}
    }
}

# Stop if any cell failed to load
set placed [llength [cellname list childinst ciestor_array]]
if {$placed != $rows * $columns} {
    puts "placed $placed cells, expected [expr {$rows * $columns}]"
    exit 1
}
puts "placed $placed cells"

# Close the N-wells beyond the outer columns
for {set row 0} {$row < $rows} {incr row 2} {
    set y1 [expr {$row * $height + 1.80}]
    set y2 [expr {($row + 2) * $height - 1.80}]
    rect nwell -0.40 $y1 0 $y2
    rect nwell $right $y1 [expr {$right + 0.40}] $y2
}

# Strap every VSS and VDD rail to metal 2 at both edges
rect m2 -0.70 0 -0.30 $north
rect m2 -1.30 0 -0.90 $north
rect m2 [expr {$right + 0.30}] 0 [expr {$right + 0.70}] $north
rect m2 [expr {$right + 0.90}] 0 [expr {$right + 1.30}] $north
for {set rail 0} {$rail <= $rows} {incr rail} {
    set y [expr {$rail * $height}]
    set y1 [expr {max($y - 0.30, 0)}]
    set y2 [expr {min($y + 0.30, $north)}]
    set cut [expr {($y1 + $y2) / 2 - 0.075}]
    if {$rail % 2} {
        rect m1 -1.30 $y1 0 $y2
        rect m1 $right $y1 [expr {$right + 1.30}] $y2
        via1 -1.175 $cut
        via1 [expr {$right + 1.025}] $cut
    } else {
        rect m1 -0.70 $y1 0 $y2
        rect m1 $right $y1 [expr {$right + 0.70}] $y2
        via1 -0.575 $cut
        via1 [expr {$right + 0.425}] $cut
    }
}

# Bring the word lines out to the west edge and label them
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    foreach {name y1 y2} {WL 0.455 0.685 RWL 1.425 1.655} {
        if {$row % 2} {
            set a [expr {$base + $height - $y2}]
            set b [expr {$base + $height - $y1}]
        } else {
            set a [expr {$base + $y1}]
            set b [expr {$base + $y2}]
        }
        rect m1 -1.30 $a 0 $b
        tag $name$row m1 -1.30 $a -1.10 $b
    }
}

# Label the bitlines on the south edge
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $width}]
    foreach {name offset} {BL 0.155 BLB 2.595 RBL 3.90} {
        set x1 [expr {$x + $offset}]
        tag $name$column m2 $x1 0 [expr {$x1 + 0.26}] 0.20
    }
}

# Label the supplies on both straps
tag VSS m2 -0.70 0 -0.30 0.20
tag VDD m2 -1.30 0 -0.90 0.20
tag VSS m2 [expr {$right + 0.30}] 0 [expr {$right + 0.70}] 0.20
tag VDD m2 [expr {$right + 0.90}] 0 [expr {$right + 1.30}] 0.20

save ciestor_array
gds write ciestor_array.gds
puts "wrote build/layout/ciestor_array.mag and .gds"
quit -noprompt
