# modulator: four transmission gates mirrored about the input axis, one common-centroid MIM array

load modulator
snap internal

# switch sizes in um, one transmission gate = one NMOS and one PMOS; both lengths must be equal
set nswitch {w 2 l 0.2}
set pswitch {w 8 l 0.2}

# supply trunks at the left edge
set vdd_trunk -70.5
set vss_trunk -68.5

# vertical offset of the section being drawn
set dy 0.0

# drawing helpers, sizes in um
proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::dy}]
    set y2 [expr {$y2 + $::dy}]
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

# Metal2 strip of a device up to Metal4, with Metal3 long enough for its minimum area
proc stack {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via 3 $x $y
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
    magic::gencell sg13g2::$kind $name nf 1 m 1 guard 1 {*}$args
    centre $name $x [expr {$y + $::dy}]
}

# no guard ring here, which would make it a cap_rfcmim
proc unit {name x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 25.5 l 25.5
    centre $name $x $y
}

proc pin {name layer x y} {
    set y [expr {$y + $::dy}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc tag {text layer x y} {
    set y [expr {$y + $::dy}]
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

# switch rows: NMOS below, PMOS above, clock buses between

set wn [dict get $nswitch w]
set wp [dict get $pswitch w]
set length [dict get $nswitch l]
if {[dict get $pswitch l] != $length} {
    error "the NMOS and PMOS strips line up only at equal lengths"
}
set strip [expr {($length + 0.38) / 2.0}]
set ring [expr {$strip + 0.59}]
set pitch [expr {2 * $ring - 0.16}]
set inner [expr {$ring + 1.3}]
set outer [expr {$inner + $pitch}]

set yn 0.0
set phase_low [expr {$wn / 2.0 + 1.2}]
set chopb_bus [expr {$phase_low + 0.8}]
set phase_high [expr {$chopb_bus + 0.8}]
set chopb_top [expr {$phase_high + 0.8}]
set yp [expr {$chopb_top + 1.2 + $wp / 2.0}]
set input_bus [expr {-$wn / 2.0 - 1.2}]
set xp_bus [expr {$yp + $wp / 2.0 + 1.5}]
set xn_bus [expr {$xp_bus + 0.8}]

# Outer column straight, inner column crossed. The twins that trade charge at an input (the
# two NMOS, and the two PMOS) sit side by side in one row, in the same orientation.
foreach side {-1 1} {
    set half [expr {$side < 0 ? "p" : "n"}]
    device ms${half}n sg13_lv_nmos [expr {$side * $outer}] $yn {*}$nswitch topc 1 botc 1
    device mc${half}n sg13_lv_nmos [expr {$side * $inner}] $yn {*}$nswitch topc 1 botc 1
    device ms${half}p sg13_lv_pmos [expr {$side * $outer}] $yp {*}$pswitch topc 1 botc 1
    device mc${half}p sg13_lv_pmos [expr {$side * $inner}] $yp {*}$pswitch topc 1 botc 1
}
set edge [expr {$outer + $ring}]

# NMOS rings joined across the axis to VSS on the left
foreach sign {-1 1} {
    set y1 [expr {$yn + $sign * ($wn / 2.0 + 0.51)}]
    set y2 [expr {$yn + $sign * ($wn / 2.0 + 0.67)}]
    rect metal1 [expr {-$inner + $ring - 0.1}] $y1 [expr {$inner - $ring + 0.1}] $y2
}
rect metal1 [expr {$vss_trunk - 0.5}] [expr {$yn - 0.2}] [expr {-$edge + 0.1}] [expr {$yn + 0.2}]

# one PMOS well a side, on its own input through the outer ring side
foreach side {-1 1} {
    mrect $side nwell [expr {$inner - $ring - 0.38}] [expr {$yp - $wp / 2.0 - 1.05}] \
        [expr {$edge + 0.38}] [expr {$yp + $wp / 2.0 + 1.05}]
    mvia $side 1 $edge $yp
    mvia $side 2 $edge $yp
    mrect $side metal2 [expr {$edge - 0.1}] [expr {$yp - 0.4}] [expr {$edge + 0.1}] [expr {$yp + 0.4}]
    mrect $side metal3 [expr {$outer + $strip}] [expr {$yp - 0.15}] [expr {$edge + 0.1}] [expr {$yp + 0.15}]
}

# unused gate contacts grown to the Metal2 area
foreach u [list $inner $outer] {
    foreach side {-1 1} {
        mrect $side metal2 [expr {$u - 0.1}] [expr {$yn - $wn / 2.0 - 0.9}] \
            [expr {$u + 0.1}] [expr {$yn - $wn / 2.0 - 0.075}]
        mrect $side metal2 [expr {$u - 0.1}] [expr {$yp + $wp / 2.0 + 0.075}] \
            [expr {$u + 0.1}] [expr {$yp + $wp / 2.0 + 0.9}]
    }
}

# Gate straps. NMOS straight and PMOS crossed take phase from the bus next to their row, and
# the other two reach chopb in the middle, so no two straps of a column meet.
set nmos_top [expr {$yn + $wn / 2.0 + 0.075}]
set pmos_bottom [expr {$yp - $wp / 2.0 - 0.075}]
foreach side {-1 1} {
    mrect $side metal2 [expr {$outer - 0.1}] $nmos_top [expr {$outer + 0.1}] [expr {$phase_low + 0.15}]
    mvia $side 2 $outer $phase_low
    mrect $side metal2 [expr {$inner - 0.1}] $nmos_top [expr {$inner + 0.1}] [expr {$chopb_bus + 0.15}]
    mvia $side 2 $inner $chopb_bus
    mrect $side metal2 [expr {$outer - 0.1}] [expr {$chopb_bus - 0.15}] [expr {$outer + 0.1}] $pmos_bottom
    mvia $side 2 $outer $chopb_bus
    mrect $side metal2 [expr {$inner - 0.1}] [expr {$phase_high - 0.15}] [expr {$inner + 0.1}] $pmos_bottom
    mvia $side 2 $inner $phase_high

    # the lower phase bus stops short of the axis and reaches the upper one outside the rows
    set link [expr {$outer + 1.0}]
    mrect $side metal3 [expr {$outer - 0.1}] [expr {$phase_low - 0.15}] [expr {$link + 0.1}] [expr {$phase_low + 0.15}]
    mrect $side metal2 [expr {$link - 0.1}] [expr {$phase_low - 0.15}] [expr {$link + 0.1}] [expr {$phase_high + 0.15}]
    mvia $side 2 $link $phase_low
    mvia $side 2 $link $phase_high
}
rect metal3 [expr {-$outer - 0.1}] [expr {$chopb_bus - 0.15}] [expr {$outer + 0.1}] [expr {$chopb_bus + 0.15}]
rect metal3 [expr {-$outer - 1.1}] [expr {$phase_high - 0.15}] [expr {$outer + 1.1}] [expr {$phase_high + 0.15}]

# Compensating chopb strips. Each PMOS well sits on its input and faces phase_high, and the
# input risers cross phase three times and chopb once, so INP and INN coupled 18 % more to
# phase. The inner X risers also saw more of phase. A Metal1 strip of chopb between
# phase_high and each well, and a Metal3 chopb stub under each inner X riser, even that out.
# Their lengths were trimmed on the extraction, so recheck tools/wiring.py after any change
# in this area.
set balance_start 3.5
set stub_foot 1.5
foreach side {-1 1} {
    mrect $side metal1 $balance_start [expr {$chopb_top - 0.15}] [expr {$outer + 1.1}] [expr {$chopb_top + 0.15}]
    mvia $side 1 $outer $chopb_top
    mrect $side metal3 [expr {$inner - $strip - 0.1}] $stub_foot [expr {$inner - $strip + 0.1}] $chopb_bus
}

# inputs on the outer strips, down to the input buses on Metal4
foreach side {-1 1} {
    foreach u [list [expr {$inner + $strip}] [expr {$outer + $strip}]] {
        foreach y [list $yn $yp] {
            set x [expr {$side * $u}]
            stack $x $y
        }
        mrect $side metal4 [expr {$u - 0.1}] [expr {$input_bus - 0.15}] [expr {$u + 0.1}] [expr {$yp + 0.4}]
    }
    mrect $side metal4 [expr {$inner + $strip - 0.1}] [expr {$input_bus - 0.15}] 6.2 [expr {$input_bus + 0.15}]
}

# XP and XN on the inner strips, up on Metal4; XP crosses over on Metal5
set xp_strips [list [expr {-$outer + $strip}] [expr {$inner - $strip}]]
set xn_strips [list [expr {-$inner + $strip}] [expr {$outer - $strip}]]
foreach x [concat $xp_strips $xn_strips] {
    stack $x $yn
    stack $x $yp
}
foreach x $xp_strips {
    rect metal4 [expr {$x - 0.1}] [expr {$yn - 0.4}] [expr {$x + 0.1}] [expr {$xp_bus + 0.15}]
    via 4 $x $xp_bus
}
foreach x $xn_strips {
    rect metal4 [expr {$x - 0.1}] [expr {$yn - 0.4}] [expr {$x + 0.1}] [expr {$xn_bus + 0.15}]
}
set riser 4.0
rect metal5 [expr {-$riser - 0.5}] [expr {$xp_bus - 0.15}] [expr {$inner - $strip + 0.1}] [expr {$xp_bus + 0.15}]
rect metal4 [expr {-$inner + $strip - 0.1}] [expr {$xn_bus - 0.15}] [expr {$riser + 0.1}] [expr {$xn_bus + 0.15}]
via 4 $riser $xn_bus

# clock generator, below the switch rows

# phase: CHOP through the first inverter and a driver; chopb: CHOP through an always-on pass gate and
# a driver of the same size. Every length must be equal, so the strips of all columns line up.
set first_p {w 2 l 0.13}
set first_n {w 1 l 0.13}
set pass_p {w 1 l 0.13}
set pass_n {w 0.5 l 0.13}
set driver_p {w 4 l 0.13}
set driver_n {w 2 l 0.13}

set clock_length [dict get $driver_p l]
foreach size [list $first_p $first_n $pass_p $pass_n $driver_n] {
    if {[dict get $size l] != $clock_length} {
        error "the clock columns line up only at equal lengths"
    }
}
set clock_strip [expr {($clock_length + 0.38) / 2.0}]

set dy [expr {$input_bus - 1.2 + 4.85}]
set inverter_shift $dy
set both {topc 1 botc 1}

# PMOS tops on the VDD rail, NMOS bottoms on the VSS rail
set p_top -6.1
set n_bottom [expr {$p_top - [dict get $driver_p w] - 2.39 - [dict get $driver_n w]}]
proc p_centre {size} {expr {$::p_top - [dict get $size w] / 2.0}}
proc n_centre {size} {expr {$::n_bottom + [dict get $size w] / 2.0}}

# Columns at one pitch: first stage, phase driver, chopb driver, pass gate. Both drivers have their
# drain on the right strip, and the pair sits half a strip pitch left so that the drains are
# mirrored about the axis. ck1 and ck2 then run the same length to their driver's gate.
set pair_pitch 3.0
set phase_x [expr {-$pair_pitch / 2.0 - $clock_strip}]
set chopb_x [expr {$pair_pitch / 2.0 - $clock_strip}]
set first_x [expr {$phase_x - $pair_pitch}]
set pass_x [expr {$chopb_x + $pair_pitch}]

device mckp sg13_lv_pmos $first_x [p_centre $first_p] {*}$first_p {*}$both
device mckn sg13_lv_nmos $first_x [n_centre $first_n] {*}$first_n {*}$both
device mphp sg13_lv_pmos $phase_x [p_centre $driver_p] {*}$driver_p {*}$both
device mphn sg13_lv_nmos $phase_x [n_centre $driver_n] {*}$driver_n {*}$both
device mchp sg13_lv_pmos $chopb_x [p_centre $driver_p] {*}$driver_p {*}$both
device mchn sg13_lv_nmos $chopb_x [n_centre $driver_n] {*}$driver_n {*}$both
device mtgp sg13_lv_pmos $pass_x [p_centre $pass_p] {*}$pass_p {*}$both

# The 0.5 um NMOS gets one gate contact, on Metal1 only, and no ring. Its gate pads on Metal2
# sit closer than M2.b to its drain and source strips, and with one contact its ring's pSD comes
# within pSD.j of the gate. The rings beside it tie the substrate.
set pass_n_centre [expr {[n_centre $pass_n] + 0.095}]
device mtgn sg13_lv_nmos $pass_x $pass_n_centre {*}$pass_n topc 1 botc 0 viagate 0 guard 0
set pass_n_strip [expr {$pass_n_centre - 0.095}]

rect nwell [expr {$first_x - 1.225}] [expr {$p_top - [dict get $driver_p w] - 1.05}] \
    [expr {$pass_x + 1.225}] [expr {$p_top + 1.05}]

# supply rails and sources
set vss_low [expr {$n_bottom - 1.01}]
rect metal1 [expr {$vdd_trunk - 0.5}] [expr {$p_top + 0.53}] [expr {$pass_x + 1.0}] [expr {$p_top + 0.95}]
rect metal1 [expr {$vss_trunk - 0.5}] $vss_low [expr {$pass_x + 1.75}] [expr {$n_bottom - 0.51}]
foreach {x size} [list $first_x $first_n $phase_x $driver_n $chopb_x $driver_n] {
    rect metal1 [expr {$x - 0.8}] [expr {[n_centre $size] - 0.15}] [expr {$x - 0.2}] [expr {[n_centre $size] + 0.15}]
}
foreach {x size} [list $first_x $first_p $phase_x $driver_p $chopb_x $driver_p] {
    rect metal1 [expr {$x - 0.8}] [expr {[p_centre $size] - 0.15}] [expr {$x - 0.2}] [expr {[p_centre $size] + 0.15}]
}
via 1 $vdd_trunk [expr {$p_top + 0.74}]
via 1 $vss_trunk [expr {$n_bottom - 0.76}]
pad metal2 $vss_trunk [expr {$n_bottom - 0.76}]
via 2 $vss_trunk [expr {$n_bottom - 0.76}]

# gates joined between the rows, unused top contacts grown to the Metal2 area
foreach {x size_p size_n} [list $phase_x $driver_p $driver_n $chopb_x $driver_p $driver_n] {
    rect metal2 [expr {$x - 0.1}] [expr {$n_bottom + [dict get $size_n w] + 0.075}] \
        [expr {$x + 0.1}] [expr {$p_top - [dict get $size_p w] - 0.075}]
}

# The first stage's CHOP strap steps out to the left between the rows, away from the ck1 strip.
set upper [expr {$p_top - [dict get $first_p w] - 1.1}]
set lower [expr {$n_bottom + [dict get $first_n w] + 1.1}]
set aside [expr {$first_x - 0.9}]
rect metal2 [expr {$first_x - 0.1}] [expr {$upper - 0.15}] [expr {$first_x + 0.1}] \
    [expr {$p_top - [dict get $first_p w] - 0.075}]
rect metal2 [expr {$aside - 0.1}] [expr {$upper - 0.15}] [expr {$first_x + 0.1}] [expr {$upper + 0.15}]
rect metal2 [expr {$aside - 0.1}] [expr {$lower - 0.15}] [expr {$aside + 0.1}] [expr {$upper + 0.15}]
rect metal2 [expr {$aside - 0.1}] [expr {$lower - 0.15}] [expr {$first_x + 0.1}] [expr {$lower + 0.15}]
rect metal2 [expr {$first_x - 0.1}] [expr {$n_bottom + [dict get $first_n w] + 0.075}] \
    [expr {$first_x + 0.1}] [expr {$lower + 0.15}]
foreach x [list $first_x $phase_x $chopb_x $pass_x] {
    rect metal2 [expr {$x - 0.1}] [expr {$p_top + 0.075}] [expr {$x + 0.1}] [expr {$p_top + 0.795}]
}

# CHOP and the two inner clocks on Metal3 below the VSS rail
set ck_bus [expr {$n_bottom - 1.5}]
set chop_input [expr {$ck_bus - 0.6}]
rect metal2 [expr {$first_x - 0.1}] [expr {$chop_input - 0.15}] [expr {$first_x + 0.1}] [expr {$n_bottom - 0.075}]
via 2 $first_x $chop_input
rect metal3 [expr {$first_x - 0.1}] [expr {$chop_input - 0.15}] [expr {$pass_x + 1.1}] [expr {$chop_input + 0.15}]
pin CHOP metal3 [expr {$first_x + 1.0}] $chop_input

# ck1 and ck2: drains of the first stage down to the bus, along it to the driver's lower gate contact
foreach {strip driver size} [list [expr {$first_x + $clock_strip}] $phase_x $first_n \
        [expr {$pass_x - $clock_strip}] $chopb_x $pass_n] {
    set n_strip [expr {$size eq $pass_n ? $pass_n_strip : [n_centre $size]}]
    rect metal3 [expr {$strip - 0.1}] [expr {$ck_bus - 0.15}] [expr {$strip + 0.1}] [expr {$p_top - 0.35}]
    via 2 $strip [expr {$p_top - 0.5}]
    via 2 $strip $n_strip
    rect metal3 [expr {min($strip, $driver) - 0.1}] [expr {$ck_bus - 0.15}] \
        [expr {max($strip, $driver) + 0.1}] [expr {$ck_bus + 0.15}]
    rect metal2 [expr {$driver - 0.1}] [expr {$ck_bus - 0.15}] [expr {$driver + 0.1}] [expr {$n_bottom - 0.075}]
    via 2 $driver $ck_bus
}

# Pass gate: CHOP on the right strips from a riser outside the ring, and the gate ties led away
# from the ck2 strip. The tie of each gate lands on the other device's ring.
set strip [expr {$pass_x + $clock_strip}]
set chop_riser [expr {$pass_x + 1.0}]
rect metal3 [expr {$chop_riser - 0.1}] [expr {$chop_input - 0.15}] [expr {$chop_riser + 0.1}] [expr {$p_top - 0.35}]
foreach y [list [expr {$p_top - 0.5}] $pass_n_strip] {
    via 2 $strip $y
    rect metal3 [expr {$strip - 0.1}] [expr {$y - 0.15}] [expr {$chop_riser + 0.1}] [expr {$y + 0.15}]
}
foreach x [list [expr {$pass_x - $clock_strip}] [expr {$pass_x + $clock_strip}]] {
    rect metal2 [expr {$x - 0.1}] [expr {$pass_n_strip - 0.52}] [expr {$x + 0.1}] [expr {$pass_n_strip + 0.22}]
}
set mtgp_bottom [expr {$p_top - [dict get $pass_p w]}]
set vdd_tie [expr {$pass_n_strip + 0.85}]
rect metal1 [expr {$pass_x - 0.1}] [expr {$pass_n_strip + 0.5}] [expr {$pass_x + 0.1}] [expr {$vdd_tie + 0.1}]
rect metal1 [expr {$pass_x - 0.1}] [expr {$vdd_tie - 0.1}] [expr {$pass_x + 0.7}] [expr {$vdd_tie + 0.1}]
rect metal1 [expr {$pass_x + 0.5}] [expr {$vdd_tie - 0.1}] [expr {$pass_x + 0.7}] [expr {$mtgp_bottom - 0.59}]
set vss_tie [expr {$mtgp_bottom - 1.1}]
rect metal2 [expr {$pass_x - 0.1}] [expr {$vss_tie - 0.15}] [expr {$pass_x + 0.1}] [expr {$mtgp_bottom - 0.075}]
rect metal2 [expr {$pass_x - 0.1}] [expr {$vss_tie - 0.15}] [expr {$pass_x + 1.55}] [expr {$vss_tie + 0.15}]
rect metal2 [expr {$pass_x + 1.35}] [expr {$n_bottom - 0.76}] [expr {$pass_x + 1.55}] [expr {$vss_tie + 0.15}]
via 1 [expr {$pass_x + 1.45}] [expr {$n_bottom - 0.76}]

# The two clock risers are stacked on the axis (chopb on Metal3 over phase on Metal2). Side by
# side, each X node would couple more to the riser on its own side, and that imbalance pumps charge
# into INP at the chop rate.

# driver drains up over the VDD rail, then mirrored stubs to the axis
set stub [expr {$p_top + 1.2}]
foreach x [list $phase_x $chopb_x] {
    set drain [expr {$x + $clock_strip}]
    rect metal3 [expr {$drain - 0.1}] [expr {[n_centre $driver_n] - 0.15}] [expr {$drain + 0.1}] [expr {$stub + 0.15}]
    via 2 $drain [n_centre $driver_n]
    via 2 $drain [p_centre $driver_p]
}
via 2 [expr {$phase_x + $clock_strip}] $stub
rect metal2 [expr {$phase_x + $clock_strip}] [expr {$stub - 0.15}] 0.1 [expr {$stub + 0.15}]
rect metal3 -0.1 [expr {$stub - 0.15}] [expr {$chopb_x + $clock_strip}] [expr {$stub + 0.15}]
set riser_foot [expr {$stub - 0.15 + $inverter_shift}]
set vss_low [expr {$vss_low + $inverter_shift}]
set dy 0.0

# clock risers up to the buses
rect metal3 -0.1 $riser_foot 0.1 [expr {$chopb_bus + 0.15}]
rect metal2 -0.1 $riser_foot 0.1 [expr {$phase_high + 0.15}]
via 2 0 $phase_high

# input capacitors: 2 x 4 units of 25.5 um, P and N in a checkerboard

# Row 0 reads P N P N from the left and row 1 N P N P, so both halves have their centroid on the
# array's centre and the mirror about the axis turns each P unit and its wiring into an N unit.
set cap_pitch 30.4
set x_low [expr {$xn_bus + 2.0}]
set x_high [expr {$x_low + 3.5}]
set row0 [expr {$x_high + 15.1}]
set row1 [expr {$row0 + $cap_pitch}]
set corner [expr {$row0 + $cap_pitch / 2.0}]
set out_high [expr {$row1 + 15.9}]
set out_low [expr {$out_high - 1.2}]
set columns [list [expr {-1.5 * $cap_pitch}] [expr {-0.5 * $cap_pitch}] \
    [expr {0.5 * $cap_pitch}] [expr {1.5 * $cap_pitch}]]
foreach x $columns index {0 1 2 3} {
    set first [expr {$index % 2 ? "cinn" : "cinp"}]
    set second [expr {$index % 2 ? "cinp" : "cinn"}]
    unit ${first}_$index $x $row0
    unit ${second}_$index $x $row1
}

# Each pass draws the wiring of four units, and the other pass is its mirror image with P and N
# swapped, so both halves get the same wiring.
set near [expr {0.5 * $cap_pitch}]
set far [expr {1.5 * $cap_pitch}]
foreach side {-1 1} {
    # corner links between the two diagonal units of a half, TopMetal1 over Metal5
    set u0 $cap_pitch
    mrect $side metal6 [expr {$u0 + 0.2}] [expr {$corner - 4.0}] [expr {$u0 + 4.0}] [expr {$corner - 0.2}]
    mrect $side metal6 [expr {$u0 - 1.45}] [expr {$corner - 1.45}] [expr {$u0 + 1.45}] [expr {$corner + 1.45}]
    mrect $side metal6 [expr {$u0 - 4.0}] [expr {$corner + 0.2}] [expr {$u0 - 0.2}] [expr {$corner + 4.0}]
    mrect $side metal5 [expr {$u0 + 0.5}] [expr {$corner - 2.6}] [expr {$u0 + 2.6}] [expr {$corner - 0.5}]
    mrect $side metal5 [expr {$u0 - 1.3}] [expr {$corner - 1.3}] [expr {$u0 + 1.3}] [expr {$corner + 1.3}]
    mrect $side metal5 [expr {$u0 - 2.6}] [expr {$corner + 0.5}] [expr {$u0 - 0.5}] [expr {$corner + 2.6}]

    # top plates: row 0 drops, the outer row-1 unit down the edge, all onto the X buses
    mrect $side metal6 [expr {$far - 1.0}] [expr {$row0 - 12.55}] [expr {$far + 1.0}] [expr {$x_low - 0.82}]
    topvia [expr {$side * $far}] $x_low
    mrect $side metal6 [expr {$near - 1.0}] [expr {$row0 - 12.55}] [expr {$near + 1.0}] [expr {$x_high - 0.82}]
    topvia [expr {$side * $near}] $x_high
    set edge_riser [expr {$far + 15.1}]
    mrect $side metal6 [expr {$far + 12.0}] [expr {$row1 - 1.0}] [expr {$edge_riser + 0.82}] [expr {$row1 + 1.0}]
    mrect $side metal6 [expr {$edge_riser - 0.82}] [expr {$x_high - 0.82}] [expr {$edge_riser + 0.82}] [expr {$row1 + 1.0}]
    topvia [expr {$side * $edge_riser}] $x_high

    # bottom plates: the inner row-0 unit up the axis gap, row 1 up onto the output buses
    mrect $side metal5 0.45 [expr {$row0 - 13.35}] 1.85 [expr {$row0 + 13.35}]
    mrect $side metal5 0.45 [expr {$row0 - 13.35}] 1.25 $out_low
    mvia $side 4 0.85 $out_low
    mrect $side metal5 [expr {$near - 0.5}] [expr {$row1 + 13.35}] [expr {$near + 0.5}] [expr {$out_high + 0.15}]
    mvia $side 4 $near $out_high
    mrect $side metal5 [expr {$far - 0.5}] [expr {$row1 + 13.35}] [expr {$far + 0.5}] [expr {$out_low + 0.15}]
    mvia $side 4 $far $out_low
}

# X buses on Metal5, XP low on the left and high on the right, XN the mirror; XN crosses on TopMetal1
set cross 2.0
set edge_riser [expr {$far + 15.1}]
rect metal5 [expr {-$far - 0.5}] [expr {$x_low - 0.5}] 0.5 [expr {$x_low + 0.5}]
rect metal5 -0.5 [expr {$x_low - 0.5}] 0.5 [expr {$x_high + 0.5}]
rect metal5 -0.5 [expr {$x_high - 0.5}] [expr {$edge_riser + 0.5}] [expr {$x_high + 0.5}]
rect metal5 [expr {-$edge_riser - 0.5}] [expr {$x_high - 0.5}] [expr {-$cross + 0.42}] [expr {$x_high + 0.5}]
rect metal5 [expr {$cross - 0.42}] [expr {$x_low - 0.5}] [expr {$far + 0.5}] [expr {$x_low + 0.5}]
topvia [expr {-$cross}] $x_high
topvia $cross $x_low
rect metal6 [expr {-$cross - 0.82}] [expr {$x_high - 0.82}] [expr {$cross + 0.82}] [expr {$x_high + 0.82}]
rect metal6 [expr {$cross - 0.82}] [expr {$x_low - 0.82}] [expr {$cross + 0.82}] [expr {$x_high + 0.82}]

# switch outputs up to the X buses
rect metal5 [expr {-$riser - 0.5}] [expr {$xp_bus - 0.15}] [expr {-$riser + 0.5}] $x_low
rect metal5 [expr {$riser - 0.5}] [expr {$xn_bus - 0.15}] [expr {$riser + 0.5}] $x_low

# Output buses on Metal4, OUTP high on the left and low on the right, OUTN the mirror. OUTP
# steps down beside the axis, and OUTN crosses above it on Metal5.
rect metal4 [expr {-$far - 0.2}] [expr {$out_low - 0.2}] -0.65 [expr {$out_low + 0.2}]
rect metal4 0.65 [expr {$out_low - 0.2}] [expr {$far + 0.2}] [expr {$out_low + 0.2}]
rect metal4 [expr {-$near - 0.2}] [expr {$out_high - 0.2}] 1.4 [expr {$out_high + 0.2}]
rect metal4 1.0 [expr {$out_low - 0.2}] 1.4 [expr {$out_high + 0.2}]
rect metal4 2.2 [expr {$out_high - 0.2}] [expr {$near + 0.2}] [expr {$out_high + 0.2}]
rect metal5 -1.25 $out_low -0.45 [expr {$out_high + 1.3}]
rect metal5 -1.25 [expr {$out_high + 0.7}] 2.8 [expr {$out_high + 1.3}]
rect metal5 2.2 [expr {$out_high - 0.15}] 2.8 [expr {$out_high + 1.3}]
via 4 2.5 $out_high

# pseudo-resistors and reset switches, one mirrored set a side

set dy [expr {$out_high - 66.95}]
set bias_shift $dy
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

    # output node, from its bus on Metal4
    mrect $side metal2 22.09 66.8 22.29 68.485
    mrect $side metal2 8.44 66.8 8.64 74.22
    mrect $side metal3 8.44 66.8 22.29 67.1
    mvia $side 2 22.19 66.95
    mvia $side 2 8.54 66.95
    set x [expr {$side * 8.54}]
    pad metal4 $x 66.95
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

    # Well ties on VCM, from the reset PMOS ring's top edge to the VCM riser. A well on VDD
    # would leak through the p+ junctions on OUTP and lift the biquad gates at 85 C.
    mrect $side metal1 8.9 68.8 17.3 69.2
    mvia $side 1 7.28 69.84
}
bias_side -1
bias_side 1

# VCM, rstb and rstd buses
rect metal3 -22.39 76.5 22.39 76.8
rect metal3 -8.1 67.6 8.1 67.9
rect metal3 -8.1 72.3 8.1 72.6

# well tie across the axis, and the reset NMOS rings to VSS
rect metal1 -7.1 68.8 7.1 69.2
rect metal1 [expr {$vss_trunk - 0.5}] 73.8 -8.9 74.2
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
rect metal1 [expr {$vss_trunk - 0.5}] 77.8 2.4 78.36
rect metal1 [expr {$vdd_trunk - 0.5}] 83.88 2.4 84.4
via 1 $vdd_trunk 84.14
foreach y {74.0 78.08} {
    via 1 $vss_trunk $y
    pad metal2 $vss_trunk $y
    via 2 $vss_trunk $y
}
pin RST metal2 -5.8 81.14
pin VCM metal3 0 76.65
tag BP metal2 -17.7 69.4
tag BN metal2 17.7 69.4
set dy 0.0

# supply trunks at the left edge, and the switch rings
via 1 $vdd_trunk $yp
via 1 $vss_trunk $yn
pad metal2 $vss_trunk $yn
via 2 $vss_trunk $yn
rect metal2 [expr {$vdd_trunk - 0.5}] [expr {-5.57 + $inverter_shift}] [expr {$vdd_trunk + 0.5}] [expr {84.4 + $bias_shift}]
rect metal3 [expr {$vss_trunk - 0.5}] $vss_low [expr {$vss_trunk + 0.5}] [expr {78.36 + $bias_shift}]

# ports and inner net names

pin VDD metal2 $vdd_trunk [expr {$row0 + 10.0}]
pin VSS metal3 $vss_trunk [expr {$row0 + 10.0}]
pin INP metal4 -5.8 $input_bus
pin INN metal4 5.8 $input_bus
pin OUTP metal4 [expr {-$near + 2.0}] $out_high
pin OUTN metal4 [expr {$near - 2.0}] $out_high
tag XP metal5 [expr {-$far + 2.0}] $x_low
tag XN metal5 [expr {$far - 2.0}] $x_low

writeall force
gds write modulator.gds
quit -noprompt
