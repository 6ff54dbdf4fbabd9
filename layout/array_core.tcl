# ==============================================================================
# array_core.tcl : drawn core, 16x8 8T array and read sense
# ==============================================================================

drc off
locking disable
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }

set ROWS 16
set COLS 8

# bitcell pitch in um
set W 4.92
set H 1.7

# ------------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Magic draws a via with its 5 nm metal border, so vias are 0.2 and contacts 0.16.
proc cut {layer x y} {
    set half [expr {[string match via* $layer] ? 0.1 : 0.08}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A label must lie on metal of the top cell, so each gets a short piece of
# its line drawn again here.
proc pin_label {name layer x y halfx halfy} {
    rect $layer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
    box $x $y $x $y
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

# Columns of diffusion, left to right: E read stack, A access and pull-down,
# B and C pull-up in the NWell, D pull-down and access. A and D are turned
# by half a turn against each other, so the contacts on both edges are shared
# with the mirrored row. Q runs on poly above B, QB on poly below C.
proc draw_bitcell {} {
    global W H
    load ac_bitcell
    set top $H

    # diffusion and well
    rect ndiff 0.465 -0.15 0.765 [expr {$top + 0.15}]
    rect ndiff 1.695 -0.15 1.995 0.90
    rect ndiff 1.745 0.90 1.945 1.55
    rect ndiff 1.695 1.55 1.995 [expr {$top + 0.15}]
    rect nwell 2.305 -0.5 3.945 [expr {$top + 0.5}]
    rect pdiff 2.615 -0.15 2.915 0.15
    rect pdiff 2.69 0.15 2.84 0.60
    rect pdiff 2.615 0.60 2.915 0.90
    rect pdiff 3.335 0.80 3.635 1.10
    rect pdiff 3.41 1.10 3.56 1.55
    rect pdiff 3.335 1.55 3.635 [expr {$top + 0.15}]
    rect ndiff 4.255 -0.15 4.555 0.15
    rect ndiff 4.305 0.15 4.505 0.80
    rect ndiff 4.255 0.80 4.555 [expr {$top + 0.15}]

    # poly: QB, Q, WWL on A, WWL on D, RWL
    rect poly 0.285 0.25 2.30 0.38
    rect poly 2.30 0.25 3.635 0.50
    rect poly 3.335 0.43 3.635 0.73
    rect poly 2.615 0.97 2.915 1.27
    rect poly 2.615 1.20 3.95 1.45
    rect poly 3.95 1.32 4.735 1.45
    rect poly 1.565 1.15 2.405 1.28
    rect poly 2.105 1.065 2.405 1.365
    rect poly 3.825 0.42 4.685 0.55
    rect poly 3.825 0.335 4.125 0.635
    rect poly 0.285 1.35 1.175 1.48
    rect poly 0.875 1.265 1.175 1.565

    # contacts
    foreach {layer x y} [list \
        ndiffc 0.615 0      ndiffc 0.615 $top \
        ndiffc 1.845 0      ndiffc 1.845 0.75   ndiffc 1.845 $top \
        pdiffc 2.765 0      pdiffc 2.765 0.75 \
        pdiffc 3.485 0.95   pdiffc 3.485 $top \
        ndiffc 4.405 0      ndiffc 4.405 0.95   ndiffc 4.405 $top \
        polycont 3.485 0.58 polycont 2.765 1.12 \
        polycont 2.255 1.215 polycont 3.975 0.485 polycont 1.025 1.415] {
        cut $layer $x $y
    }

    # metal1: edge pads, Q and QB, wordline pads
    rect m1 0.465 -0.16 0.765 0.16
    rect m1 0.06 [expr {$top - 0.13}] 0.695 [expr {$top + 0.13}]
    rect m1 0.90 1.215 1.15 1.58
    rect m1 1.29 -0.13 1.925 0.13
    rect m1 1.695 [expr {$top - 0.16}] 1.995 [expr {$top + 0.16}]
    rect m1 1.715 0.67 2.845 0.83
    rect m1 2.685 0.62 2.845 1.25
    rect m1 2.615 -0.16 2.915 0.16
    rect m1 2.62 [expr {$top - 0.13}] 3.565 [expr {$top + 0.13}]
    rect m1 3.405 0.87 4.535 1.03
    rect m1 3.405 0.45 3.565 1.08
    rect m1 4.16 [expr {$top - 0.16}] 4.485 [expr {$top + 0.16}]
    rect m1 4.325 -0.13 4.86 0.13
    rect m1 2.13 1.03 2.38 1.40
    rect m1 3.85 0.30 4.10 0.665

    foreach {x y} [list 0.615 0  0.205 $top  1.025 1.415  1.435 0  1.845 $top \
                        2.255 1.215  2.765 0  2.765 $top  3.975 0.485  4.305 $top  4.715 0] {
        cut via1 $x $y
    }

    # metal2: RBL, VSS, WBL, VDD and WBLB lines, stubs up to metal3
    foreach {x1 x2} {0.105 0.305  0.515 0.715  1.745 1.945  2.665 2.865  4.615 4.815} {
        rect m2 $x1 -0.15 $x2 [expr {$top + 0.15}]
    }
    rect m2 0.925 0.84 1.125 1.56
    rect m2 1.335 -0.36 1.535 0.36
    rect m2 2.155 0.34 2.355 1.36
    rect m2 3.875 0.125 4.075 0.845
    rect m2 4.205 [expr {$top - 0.36}] 4.405 [expr {$top + 0.36}]

    # metal3: VVSS straps on both edges, WWL, RWL
    foreach {x y} [list 1.025 1.0  1.435 0  2.255 0.485  3.975 0.485  4.305 $top] {
        cut via2 $x $y
    }
    rect m3 0 -0.14 $W 0.14
    rect m3 0 [expr {$top - 0.14}] $W [expr {$top + 0.14}]
    rect m3 0 0.385 $W 0.585
    rect m3 0 0.90 $W 1.10

    save ac_bitcell
}

# ------------------------------------------------------------------------------
# Tie row at the foot of a column, drawn below the edge y = 0
# ------------------------------------------------------------------------------

# ptap under the VSS line, ntap in the column's NWell under the VDD line,
# VDD and VSS rails on metal3
proc draw_ties {} {
    global W
    load ac_ties

    rect psd 0.39 -1.05 0.84 -0.45
    cut psc 0.615 -0.675
    rect m1 0.465 -0.835 0.765 -0.515
    cut via1 0.615 -0.675

    rect nwell 2.305 -1.14 3.945 0
    rect nsd 2.615 -0.90 2.915 -0.45
    cut nsc 2.765 -0.675
    rect m1 2.615 -0.835 2.915 -0.515
    cut via1 2.765 -0.675

    rect m2 0.515 -1.3 0.715 0
    rect m2 2.665 -0.9 2.865 0
    cut via2 0.615 -1.10
    cut via2 2.765 -0.55
    rect m3 0 -0.70 $W -0.40
    rect m3 0 -1.27 $W -0.93

    save ac_ties
}

# ------------------------------------------------------------------------------
# Read sense at the foot of a column, drawn below the tie row
# ------------------------------------------------------------------------------

# Bands from the top: NMOS sense stack, sense PMOS, keeper, precharge, NWell
# tie. RBL (metal2 at x 0.2) takes every left-hand connection, SO (metal2 at
# x 3.6) and VDDP (metal2 at x 4.3) the right-hand ones.
proc draw_rsense {} {
    global W
    load ac_rsense

    # sense NMOS stack, both gates on one RBL pad
    rect ndiff 1.0 -1.72 1.3 -1.42
    rect ndiff 1.075 -2.30 1.225 -1.72
    rect ndiff 1.0 -2.60 1.3 -2.30
    rect poly 0.60 -2.23 0.90 -1.79
    rect poly 0.90 -1.92 1.405 -1.79
    rect poly 0.90 -2.23 1.405 -2.10
    cut ndiffc 1.15 -1.57
    cut ndiffc 1.15 -2.45
    cut polycont 0.75 -2.01
    rect m1 0.47 -1.675 1.28 -1.465
    rect m1 0.06 -2.115 0.88 -1.905
    rect m1 1.02 -2.555 3.745 -2.345
    cut via1 0.615 -1.57
    cut via1 0.205 -2.01
    cut via1 3.60 -2.45

    # NWell on VDDP, 1.8 um from the array's NWell on VDD
    rect nwell -0.30 -6.84 [expr {$W + 0.30}] -2.95

    # sense PMOS, gate on RBL
    rect pdiff 1.4 -4.07 2.9 -3.26
    rect poly 0.96 -3.73 3.08 -3.60
    rect poly 0.96 -3.66 1.26 -3.36
    foreach x {1.64 1.98 2.32 2.66} {
        cut pdiffc $x -3.41
        cut pdiffc $x -3.92
    }
    cut polycont 1.11 -3.51
    rect m1 0.06 -3.615 1.24 -3.405
    rect m1 1.51 -3.515 3.745 -3.305
    rect m1 1.51 -4.025 4.445 -3.815
    cut via1 0.205 -3.51
    cut via1 3.60 -3.41
    cut via1 4.30 -3.92

    # keeper, gate on SO
    rect pdiff 0.80 -4.90 1.10 -4.60
    rect pdiff 1.10 -4.825 2.30 -4.675
    rect pdiff 2.30 -4.90 2.60 -4.60
    rect poly 1.2 -5.005 2.2 -4.48
    rect poly 1.55 -4.495 1.85 -4.195
    cut pdiffc 0.95 -4.75
    cut pdiffc 2.45 -4.75
    cut polycont 1.70 -4.345
    rect m1 1.57 -4.45 3.745 -4.24
    rect m1 0.06 -4.855 1.08 -4.645
    rect m1 2.32 -4.855 4.445 -4.645
    cut via1 3.60 -4.345
    cut via1 0.205 -4.75
    cut via1 4.30 -4.75

    # precharge PMOS, gate on PRE_N
    rect pdiff 0.9 -5.96 1.9 -5.15
    rect poly 0.72 -5.62 2.08 -5.49
    rect poly 0.48 -5.95 0.78 -5.49
    foreach x {1.06 1.40 1.74} {
        cut pdiffc $x -5.30
        cut pdiffc $x -5.81
    }
    cut polycont 0.63 -5.80
    rect m1 0.06 -5.405 1.87 -5.195
    rect m1 0.93 -5.915 4.445 -5.705
    rect m1 0.525 -6.10 0.735 -5.655
    cut via1 0.205 -5.30
    cut via1 4.30 -5.81
    cut via1 0.63 -5.80
    rect m2 0.53 -6.16 0.73 -5.44
    cut via2 0.63 -5.80

    # NWell tie strip on VDDP
    rect nsd 0 -6.60 $W -6.30
    foreach x {1.40 2.60 4.30} {
        cut nsc $x -6.45
    }
    rect m1 0 -6.58 $W -6.32
    cut via1 4.30 -6.45

    # metal2: RBL and VSS down from the array, SO to the foot, VDDP
    rect m2 0.105 -5.45 0.305 0
    rect m2 0.515 -1.715 0.715 0
    rect m2 3.50 -7.0 3.70 -2.30
    rect m2 4.20 -6.60 4.40 -3.77

    # PRE_N on metal3
    rect m3 0 -5.90 $W -5.70

    save ac_rsense
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

draw_bitcell
draw_ties
draw_rsense

load array_core
set right [expr {$COLS * $W}]
set height [expr {$ROWS * $H}]

# Rows alternate in orientation, so each edge's contacts are shared.
for {set row 0} {$row < $ROWS} {incr row} {
    for {set col 0} {$col < $COLS} {incr col} {
        set x [expr {$col * $W}]
        if {$row % 2} {
            getcell ac_bitcell v child 0 0 parent $x [expr {($row + 1) * $H}]
        } else {
            getcell ac_bitcell child 0 0 parent $x [expr {$row * $H}]
        }
    }
}

# tie rows at both ends, read sense below the lower one
for {set col 0} {$col < $COLS} {incr col} {
    set x [expr {$col * $W}]
    getcell ac_ties child 0 0 parent $x 0
    getcell ac_ties v child 0 0 parent $x $height
    getcell ac_rsense child 0 0 parent $x 0
}

# Bitlines run up to the top edge, where the write columns connect, and the
# VSS and VDD lines into the upper tie row.
set top [expr {$height + 1.4}]
for {set col 0} {$col < $COLS} {incr col} {
    set x [expr {$col * $W}]
    foreach {x1 x2} {0.105 0.305  1.745 1.945  4.615 4.815} {
        rect m2 [expr {$x + $x1}] $height [expr {$x + $x2}] $top
    }
    foreach {x1 x2} {1.745 1.945  4.615 4.815} {
        rect m2 [expr {$x + $x1}] -0.3 [expr {$x + $x2}] 0
    }
    rect m2 [expr {$x + 0.515}] $height [expr {$x + 0.715}] [expr {$height + 1.2}]
    rect m2 [expr {$x + 2.665}] $height [expr {$x + 2.865}] [expr {$height + 0.9}]
}

# VVSS straps joined along the right-hand edge
set strap [expr {$right + 0.24}]
rect m2 $strap -0.14 [expr {$strap + 0.4}] [expr {$height + 0.14}]
for {set edge 0} {$edge <= $ROWS} {incr edge} {
    set y [expr {$edge * $H}]
    rect m3 [expr {$right - 0.1}] [expr {$y - 0.14}] [expr {$strap + 0.4}] [expr {$y + 0.14}]
    cut via2 [expr {$strap + 0.2}] $y
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

for {set row 0} {$row < $ROWS} {incr row} {
    if {$row % 2} {
        set wwl [expr {($row + 1) * $H - 0.485}]
        set rwl [expr {($row + 1) * $H - 1.0}]
    } else {
        set wwl [expr {$row * $H + 0.485}]
        set rwl [expr {$row * $H + 1.0}]
    }
    pin_label WWL$row metal3 0.3 $wwl 0.2 0.1
    pin_label RWL$row metal3 0.3 $rwl 0.2 0.1
}
for {set col 0} {$col < $COLS} {incr col} {
    set x [expr {$col * $W}]
    set y [expr {$top - 0.1}]
    pin_label WBL$col metal2 [expr {$x + 1.845}] $y 0.1 0.1
    pin_label WBLB$col metal2 [expr {$x + 4.715}] $y 0.1 0.1
    pin_label RBL$col metal2 [expr {$x + 0.205}] $y 0.1 0.1
    pin_label SO$col metal2 [expr {$x + 3.60}] -6.9 0.1 0.1
}
pin_label PRE_N metal3 0.3 -5.80 0.2 0.1
pin_label VDD metal3 0.3 -0.55 0.2 0.15
pin_label VDDP metal1 0.3 -6.45 0.2 0.13
pin_label VVSS metal2 [expr {$strap + 0.2}] [expr {$height / 2}] 0.2 0.2
pin_label VSS metal3 0.3 -1.10 0.2 0.17

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
save array_core
gds write array_core.gds
quit -noprompt
