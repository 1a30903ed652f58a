# modulator: four INN-well PMOS switches about the input axis, two 4-unit MIM arrays

load modulator
snap internal

# drawing helpers, sizes in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    if {$level == 1} {
        rect $lower [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    } else {
        rect $lower [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {$y + 0.42}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# kit cells centred on x y
proc centre {name x y} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    lassign [select bbox] bx by
    move to [expr {$bx + $x - ($x1 + $x2) / 2.0}]um [expr {$by + $y - ($y1 + $y2) / 2.0}]um
    select clear
}

proc device {name kind x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args nf 1 m 1 guard 1
    centre $name $x $y
}

# no guard ring here, which would make it a cap_rfcmim
proc unit {name x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 25.5 l 25.5
    centre $name $x $y
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc tag {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# mirrored drawing: u runs outward from the axis, x = side * u
proc mrect {side layer u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc mvia {side level u y} {
    via $level [expr {$side * $u}] $y
}

# switch row

# gate contacts at both ends: a single one leaves the far gate end short of pSD.i and pSD.j
set sw {w 4 l 0.15 topc 1 botc 1}
device msp sg13_lv_pmos -3.15 0 {*}$sw
device mcp sg13_lv_pmos -1.6 0 {*}$sw
device mcn sg13_lv_pmos 1.6 0 {*}$sw
device msn sg13_lv_pmos 3.15 0 {*}$sw

# one INN well; its rings are joined across the axis
rect nwell -4.385 -3.05 4.385 3.05
rect metal1 -0.745 -2.67 0.745 -2.51
rect metal1 -0.745 2.51 0.745 2.67
foreach x {-3.15 -1.6 1.6 3.15} {
    rect metal2 [expr {$x - 0.1}] -2.9 [expr {$x + 0.1}] -2.075
}

# inputs: outer strips down to the input buses on Metal3
foreach side {-1 1} {
    foreach u {3.415 1.865} {
        mvia $side 2 $u 0
        mrect $side metal3 [expr {$u - 0.1}] -3.8 [expr {$u + 0.1}] 0
    }
    mrect $side metal3 1.765 -3.8 6.0 -3.5
}

# INN tie to the switch rings
rect metal1 3.845 -3.81 4.36 -2.51
via 1 4.2 -3.65
pad metal2 4.2 -3.65
via 2 4.2 -3.65

# gate straps: chopb on the outer pair, phase on the inner pair
foreach side {-1 1} {
    mrect $side metal2 3.05 2.075 3.25 3.75
    mvia $side 2 3.15 3.55
    mrect $side metal2 1.5 2.075 1.7 4.55
    mvia $side 2 1.6 4.35
}
rect metal3 -3.3 3.4 3.3 3.7
rect metal3 -3.3 4.2 3.3 4.5

# XP and XN: inner strips up on Metal4
foreach x {-2.885 1.335 -1.335 2.885} {
    via 2 $x 0
    pad metal3 $x 0
    rect via3 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1
    pad metal4 $x 0
}
# the X buses run 3 um above the clock buses, where their coupling to either phase is small
foreach x {-2.885 1.335} {
    rect metal4 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] 8.0
}
rect metal4 -2.985 7.7 1.435 8.0
foreach x {-1.335 2.885} {
    rect metal4 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] 7.3
    via 4 $x 7.15
}
rect metal5 -1.435 7.0 2.985 7.3
via 4 -2.885 7.15

# XP and XN up to the top plates on TopMetal1
foreach side {-1 1} {
    topvia [expr {$side * 2.885}] 7.15
    mrect $side metal6 2.065 6.33 3.705 10.5
}

# chop inverters, below the switch row on the axis

set both {topc 1 botc 1}
device mchp sg13_lv_pmos -1.5 -7.1 w 2 l 0.13 {*}$both
device mchn sg13_lv_nmos -1.5 -10.98 w 1 l 0.13 {*}$both
device mphp sg13_lv_pmos 1.5 -8.1 w 4 l 0.13 {*}$both
device mphn sg13_lv_nmos 1.5 -13.48 w 2 l 0.13 {*}$both
rect nwell -2.725 -9.15 2.725 -5.05

# gates, and the unused contacts grown to the Metal2 area
rect metal2 -1.6 -10.405 -1.4 -8.175
rect metal2 1.4 -12.405 1.6 -10.175
rect metal2 -6.0 -9.44 -1.4 -9.14
rect metal2 -1.6 -6.025 -1.4 -5.235
rect metal2 -1.6 -12.35 -1.4 -11.555
rect metal2 1.4 -15.35 1.6 -14.555

# sources to the rings
foreach {x y} {-1 -7.1 -1 -10.98 2 -8.1 2 -13.48} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# The two clock risers are stacked on the axis (chopb on Metal3 over phase on Metal2). Side by
# side, each X node would couple more to the riser on its own side, and that imbalance pumps charge
# into INP at the chop rate.

# chopb: first drain, second gate through its top contact
rect metal3 -1.855 -11.13 -1.655 -4.85
via 2 -1.755 -10.98
via 2 -1.755 -7.1
rect metal3 -1.855 -5.15 1.6 -4.85
rect metal3 -0.1 -5.15 0.1 3.7
via 2 1.5 -5.0
rect metal2 1.4 -6.025 1.6 -4.85

# phase: second drain, under the chopb bus on Metal2
rect metal3 1.145 -13.63 1.345 -5.9
via 2 1.245 -13.48
via 2 1.245 -8.1
rect metal3 -0.1 -6.2 1.345 -5.9
via 2 0 -6.05
rect metal2 -0.1 -6.2 0.1 4.55
via 2 0 4.35

# supplies of the chop inverters
rect metal1 -61.0 -5.57 2.4 -5.15
rect metal1 -59.0 -15.5 2.4 -15.0
rect metal1 -2.0 -15.2 -1.0 -12.0

# input capacitors: 2 x 2 units of 25.5 um a side

foreach side {-1 1} {
    foreach u {14.35 43.05} {
        foreach y {22.35 51.05} {
            set prefix [expr {$side < 0 ? "cinp" : "cinn"}]
            unit ${prefix}_[expr {int($u)}]_[expr {int($y)}] [expr {$side * $u}] $y
        }
    }
    foreach y {22.35 51.05} {
        mrect $side metal6 26.8 [expr {$y - 2}] 30.6 [expr {$y + 2}]
        mrect $side metal5 27.6 [expr {$y - 2}] 29.8 [expr {$y + 2}]
    }
    foreach u {14.35 43.05} {
        mrect $side metal6 [expr {$u - 2}] 34.8 [expr {$u + 2}] 38.6
        mrect $side metal5 [expr {$u - 2}] 35.6 [expr {$u + 2}] 37.8
    }
}

# pseudo-resistors and reset switches, one mirrored set a side

proc bias_side {side} {
    set half [expr {$side < 0 ? "p" : "n"}]
    device mb${half}1 sg13_lv_pmos [expr {$side * 20}] 69 w 0.3 l 4
    device mb${half}2 sg13_lv_pmos [expr {$side * 20}] 70.48 w 0.3 l 4
    device mr${half}p sg13_lv_pmos [expr {$side * 8}] 69 w 0.5 l 0.5
    device mr${half}n sg13_lv_nmos [expr {$side * 8}] 74 w 0.5 l 0.5

    # Metal1 on the narrow pseudo-resistor contacts, grown outward for M1.d
    foreach y {69 70.48} {
        mrect $side metal1 22.04 [expr {$y - 0.105}] 22.44 [expr {$y + 0.105}]
        mrect $side metal1 22.12 [expr {$y - 0.2}] 22.44 [expr {$y + 0.2}]
        mrect $side metal1 17.56 [expr {$y - 0.105}] 17.96 [expr {$y + 0.105}]
        mrect $side metal1 17.56 [expr {$y - 0.2}] 17.88 [expr {$y + 0.2}]
    }

    # diode and gate ties of the pseudo-resistor pair
    mrect $side metal2 21.8 68.485 22.29 69.515
    mrect $side metal2 17.71 69.965 18.2 70.995
    mrect $side metal2 17.6 68.855 17.8 70.2

    # output node from the bottom plates
    mrect $side metal2 22.09 66.8 22.29 68.485
    mrect $side metal2 8.44 66.8 8.64 74.22
    mrect $side metal3 8.44 66.8 22.29 67.1
    mvia $side 2 22.19 66.95
    mvia $side 2 8.54 66.95
    mrect $side metal5 8.1 63.0 9.0 67.4
    set x [expr {$side * 8.54}]
    pad metal4 $x 66.95
    rect via4 [expr {$x - 0.1}] 66.85 [expr {$x + 0.1}] 67.05
    rect via3 [expr {$x - 0.1}] 66.85 [expr {$x + 0.1}] 67.05

    # VCM
    mrect $side metal2 22.19 70.335 22.39 76.8
    mrect $side metal2 7.36 68.78 7.56 76.8
    mvia $side 2 22.29 76.65
    mvia $side 2 7.46 76.65

    # reset gates
    mrect $side metal2 7.9 67.6 8.1 68.675
    mvia $side 2 8.0 67.75
    mrect $side metal2 7.9 72.3 8.1 73.675
    mvia $side 2 8.0 72.45
    mrect $side metal2 7.86 69.325 8.14 70.1
    mrect $side metal2 7.86 74.325 8.14 75.1

    # VDD ring tie
    mrect $side metal1 8.9 68.8 17.3 69.2
}
bias_side -1
bias_side 1

# VCM, rstb and rstd buses
rect metal3 -22.39 76.5 22.39 76.8
rect metal3 -8.1 67.6 8.1 67.9
rect metal3 -8.1 72.3 8.1 72.6

# supplies of the bias rows
rect metal1 -61.0 68.8 -22.7 69.2
rect metal1 -7.1 68.8 7.1 69.2
rect metal1 -59.0 73.8 -8.9 74.2
rect metal1 -7.1 73.8 7.1 74.2

# reset inverters, above on the axis

device mrin sg13_lv_nmos -1.5 79.45 w 1 l 0.13 {*}$both
device mrip sg13_lv_pmos -1.5 82.83 w 1 l 0.13 {*}$both
device mrbn sg13_lv_nmos 1.5 79.45 w 1 l 0.13 {*}$both
device mrbp sg13_lv_pmos 1.5 82.83 w 1 l 0.13 {*}$both
rect nwell -2.725 81.28 2.725 84.38

foreach x {-1.5 1.5} {
    rect metal2 [expr {$x - 0.1}] 80.025 [expr {$x + 0.1}] 82.255
    rect metal2 [expr {$x - 0.1}] 78.1 [expr {$x + 0.1}] 78.875
    rect metal2 [expr {$x - 0.1}] 83.405 [expr {$x + 0.1}] 84.2
}
rect metal2 -6.0 80.99 -1.4 81.29

# rstb: first drain on the left strip, down to its bus on Metal4
rect metal3 -1.855 79.3 -1.655 82.98
via 2 -1.755 79.45
via 2 -1.755 82.83
rect metal3 -1.855 80.99 0.1 81.29
via 2 0 81.14
rect metal2 -0.1 80.99 1.6 81.29
rect via3 -1.855 79.35 -1.655 79.55
rect metal4 -1.855 67.6 -1.655 79.6
rect via3 -1.855 67.65 -1.655 67.85

# rstd: second drain on the right strip
rect metal3 1.655 79.3 1.855 82.98
via 2 1.755 79.45
via 2 1.755 82.83
rect via3 1.655 79.35 1.855 79.55
rect metal4 1.655 72.3 1.855 79.6
rect via3 1.655 72.35 1.855 72.55

# sources to the rings, and supplies
foreach {x y} {-1 79.45 -1 82.83 1 79.45 1 82.83} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
rect metal1 -59.0 77.8 2.4 78.36
rect metal1 -61.0 83.88 2.4 84.4

# supply trunks at the left edge
rect metal2 -61.0 -5.57 -60.0 84.4
rect metal3 -59.0 -15.5 -58.0 78.36
foreach y {-5.36 69.0 84.14} {
    via 1 -60.5 $y
}
foreach y {-15.25 74.0 78.08} {
    via 1 -58.5 $y
    pad metal2 -58.5 $y
    via 2 -58.5 $y
}

# ports and inner net names

pin VDD metal2 -60.5 30
pin VSS metal3 -58.5 30
pin CHOP metal2 -5.8 -9.29
pin INP metal3 -5.8 -3.65
pin INN metal3 5.8 -3.65
pin RST metal2 -5.8 81.14
pin VCM metal3 0 76.65
pin OUTP metal5 -8.55 64
pin OUTN metal5 8.55 64
tag XP metal4 -2.0 7.85
tag XN metal5 2.0 7.15
tag BP metal2 -17.7 69.4
tag BN metal2 17.7 69.4

writeall force
gds write modulator.gds
quit -noprompt
