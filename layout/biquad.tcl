# Biquad core layout, drawn row by row

drc off
load biquad
cellname delete (UNNAMED)

set gap 0.6
set track_pitch 1.0
set spine_pitch 1.0
set unit_cap 5.68
set cap_pitch [expr {$unit_cap + 1.8}]
set vss_spine -2.0
set vdd_spine -4.0
set spine_left -6.0

# the tank, fold, inner and common-mode control nets get the spines nearest the devices and
# the lowest tracks, in an order that gives the P and N nets mirrored neighbours
set spine_order {FP OUTP INNP INNN OUTN FN CMO CMI}

set row_y 0.0
set row_x 0.0
set row_height 0.0
set row_kind n
set row_straps {}
set tracks {}
set instance 0

# geometry helpers
proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rows
proc begin_row {kind} {
    global row_x row_height row_kind row_straps
    set row_x 0.0
    set row_height 0.0
    set row_kind $kind
    set row_straps {}
}

proc space {width} {
    global row_x
    set row_x [expr {$row_x + $width}]
}

proc strap {x ylow yhigh net} {
    global row_straps
    lappend row_straps [list $x $ylow $yhigh $net]
}

# One kit MOS at the row cursor, its bottom ring on the row rail. Contacts alternate drain
# and source from the left. A device whose body is not the rail's net is lifted off the rail,
# kept clear of its neighbours' wells and strapped from its ring.
# The generator's gate contacts stay at both ends: with the top one alone its ring comes
# within 0.25 um of the diffusion and breaks the pSD rules.
proc mos {drain gate source w l nf {m 1} {body ""}} {
    global row_x row_y row_height row_kind instance gap
    set pitch [expr {$l + 0.38}]
    set copy [expr {$w + 0.92}]
    set width [expr {$nf * $pitch + 1.02}]
    set height [expr {$m * $copy + 0.26}]
    set lift 0.0
    if {$body ne ""} {
        set lift 1.0
        space 1.2
    }
    set x0 $row_x
    set y0 [expr {$row_y + $lift}]
    if {$row_kind eq "n"} {set type sg13_lv_nmos} else {set type sg13_lv_pmos}
    incr instance
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::$type m$instance w $w l $l nf $nf m $m guard 1 conn_gates 1 viagate 0

    set cx [expr {$x0 + $width / 2.0}]
    set cy [expr {$y0 + $height / 2.0}]
    set ylow [expr {$cy - ($m - 1) / 2.0 * $copy}]
    set yhigh [expr {$cy + ($m - 1) / 2.0 * $copy}]

    # source and drain columns; narrow contacts get metal1 up to the minimum area
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        strap $x $ylow $yhigh [expr {$i % 2 == 0 ? $drain : $source}]
        if {$w < 0.5} {
            rect metal1 [expr {$x - 0.25}] [expr {$ylow - 0.105}] [expr {$x + 0.25}] [expr {$ylow + 0.105}]
        }
    }

    # gate via on every copy, above the first finger
    set gx [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set lift_gate [expr {$w / 2.0 + 0.22}]
    for {set k 0} {$k < $m} {incr k} {
        set gy [expr {$ylow + $k * $copy + $lift_gate}]
        rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
        square via1 $gx $gy 0.1
    }
    strap $gx [expr {$ylow + $lift_gate}] [expr {$yhigh + $lift_gate}] $gate

    # body tap from the top left corner of the ring
    if {$body ne ""} {
        set by [expr {$y0 + $height}]
        rect metal1 [expr {$x0 - 0.25}] [expr {$by - 0.08}] [expr {$x0 + 0.05}] [expr {$by + 0.13}]
        square via1 [expr {$x0 - 0.1}] [expr {$by + 0.025}] 0.1
        strap [expr {$x0 - 0.1}] [expr {$by + 0.025}] [expr {$by + 0.025}] $body
        space 1.2
    }

    set row_height [expr {max($row_height, $height + $lift)}]
    space [expr {$width + $gap}]
}

# A matched pair as a row of equal units, pattern letters A, B and D (dummy tied to the rail)
proc pair {pattern a b w l nf} {
    global row_kind
    if {$row_kind eq "n"} {set rail VSS} else {set rail VDD}
    foreach unit [split $pattern ""] {
        switch $unit {
            A {mos {*}$a $w $l $nf}
            B {mos {*}$b $w $l $nf}
            D {mos $rail $rail $rail $w $l $nf}
        }
    }
}

# Close a row: supply contacts strap down to the rail, every other net gets a metal3 track
# in the channel above and a metal2 strap from each of its contacts
proc end_row {{order ""}} {
    global row_x row_y row_height row_kind row_straps tracks track_pitch vss_spine vdd_spine spine_order
    if {$row_kind eq "n"} {
        set rail VSS
        set spine $vss_spine
    } else {
        set rail VDD
        set spine $vdd_spine
    }
    rect metal1 [expr {$spine - 0.5}] [expr {$row_y - 0.2}] $row_x [expr {$row_y + 0.08}]
    square via1 $spine [expr {$row_y - 0.06}] 0.1

    set base [expr {$row_y + $row_height + 1.0}]
    set nets {}
    foreach s $row_straps {
        lassign $s x ylow yhigh net
        if {$net eq $rail} {
            rect metal2 [expr {$x - 0.1}] [expr {$row_y - 0.21}] [expr {$x + 0.1}] [expr {$yhigh + 0.145}]
            square via1 $x [expr {$row_y - 0.06}] 0.1
        } elseif {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    # tank, fold and inner nets on the lowest tracks, which keeps their straps short
    if {$order eq ""} {set order $spine_order}
    set first {}
    set rest {}
    foreach net $order {
        if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
    }
    foreach net $nets {
        if {[lsearch -exact $first $net] < 0} {lappend rest $net}
    }
    set nets [concat $first $rest]
    foreach net $nets {
        set ty [expr {$base + 0.5 + [lsearch -exact $nets $net] * $track_pitch}]
        set xs {}
        foreach s $row_straps {
            lassign $s x ylow yhigh n
            if {$n ne $net} continue
            rect metal2 [expr {$x - 0.1}] [expr {$ylow - 0.145}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
            square via2 $x $ty 0.1
            lappend xs $x
        }
        lappend tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set row_y [expr {$base + [llength $nets] * $track_pitch + 1.5}]
}

# Capacitor array of unit cells, columns joined by a metal6 strip under it (top plate)
# and a metal5 strip over it (bottom plate); each plate drops on metal4 to the channel below
proc cap_array {x y nx ny top bottom} {
    global unit_cap cap_pitch cap_drops instance
    incr instance
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim c$instance w $unit_cap l $unit_cap nx $nx ny $ny

    # the generator places an array by one unit's corner, so move it by its bounding box
    select cell c$instance
    move to [um $x] [um $y]
    select clear
    set first [expr {$x + ($unit_cap + 1.2) / 2.0}]
    set last [expr {$first + ($nx - 1) * $cap_pitch}]
    set low [expr {$y + 0.3 * ($ny > 1)}]
    set high [expr {$low + $ny * $cap_pitch - 0.6}]

    # top plate: TopMetal1 stubs kept 1.64 um clear of the units, strip, TopVia1, metal5 pad, via4
    for {set c 0} {$c < $nx} {incr c} {
        set cx [expr {$first + $c * $cap_pitch}]
        rect metal6 [expr {$cx - 0.82}] [expr {$low - 0.9}] [expr {$cx + 0.82}] [expr {$low + 1.1}]
    }
    rect metal6 [expr {$first - 0.82}] [expr {$low - 2.54}] [expr {$last + 0.82}] [expr {$low - 0.9}]
    square via5 $first [expr {$low - 1.72}] 0.31
    rect metal5 [expr {$first - 0.41}] [expr {$low - 2.96}] [expr {$first + 0.41}] [expr {$low - 1.31}]
    square via4 $first [expr {$low - 2.66}] 0.1
    lappend cap_drops [list $first [expr {$low - 2.66}] $top]

    # bottom plate: metal5 strip along the top edge, via4 to a metal4 drop under the array
    set plate [expr {($unit_cap + 1.2) / 2.0}]
    rect metal5 [expr {$first - $plate}] [expr {$high - 0.5}] [expr {$last + $plate}] [expr {$high + 1.0}]
    set qx [expr {$first + 2.0}]
    square via4 $qx [expr {$high + 0.5}] 0.1
    lappend cap_drops [list $qx [expr {$high + 0.5}] $bottom]
    return [expr {$x + $nx * $cap_pitch - 0.6}]
}

# gm1 input pair, its enable switches and tail
begin_row n
pair DABBAABBAABBAABBAABBAD {FN INP G1.S1} {FP INN G1.S2} 10 1 1
mos G1.S1 ENI G1.TAIL 10 1 1
mos G1.S2 ENI G1.TAIL 10 1 1
mos G1.TAIL IBQ VSS 0.5 16 4 11
end_row {INP G1.S1 FN FP G1.S2 INN}

# gm2: pair, degeneration, sinks
begin_row n
pair DABBAABBAD {FP OUTP G2.S1} {FN OUTN G2.S2} 0.5 1 2
pair DABBAD {G2.S1 G2.DG G2.SM} {G2.SM G2.DG G2.S2} 0.5 1 1
mos G2.DG G2.DG G2.SM 0.5 1 3
mos G2.S1 IBQ VSS 0.5 16 1
mos G2.S2 IBQ VSS 0.5 16 1
end_row {OUTP G2.S1 FP FN G2.S2 OUTN}

# gm4: pair, degeneration, sinks
begin_row n
pair DABBAABBAABBAD {FP INNP G4.S1} {FN INNN G4.S2} 0.5 1 2
pair DABBAABBAABBAABBAABBAD {G4.S1 G4.DG G4.SM} {G4.SM G4.DG G4.S2} 0.5 1 2
mos G4.DG G4.DG G4.SM 0.5 1 1
mos G4.S1 IBQ VSS 0.5 16 1 3
mos G4.S2 IBQ VSS 0.5 16 1 3
end_row {INNP G4.S1 FP FN G4.S2 INNN}

# gm3: 17 fingers a side need a dummy in the middle to share one centroid
begin_row n
pair DABABABABABABABABADBABABABBBABABABAAD {INNN OUTP G3.S1} {INNP OUTN G3.S2} 0.5 1 1
pair DABBAD {G3.S1 G3.DG G3.SM} {G3.SM G3.DG G3.S2} 0.3 1.2 1
mos G3.DG G3.DG G3.SM 0.5 1 7 4
mos G3.S1 IBQ VSS 0.5 32 1
mos G3.S2 IBQ VSS 0.5 32 1
end_row {OUTP G3.S1 INNN INNP G3.S2 OUTN}

# fold cascodes and sinks, reset switches, bias
begin_row n
mos OUTP VBNC F.K1 4 1 1
mos OUTN VBNC F.K2 4 1 1
mos OUTP RSTI OUTN 1 0.5 1
mos INNP RSTI INNN 1 0.5 1
mos F.K1 IBQ VSS 0.5 16 1 2
mos F.K2 IBQ VSS 0.5 16 1 2
mos RSTB RST VSS 0.3 2 1
mos RSTI RSTB VSS 0.3 2 1
mos ENB EN VSS 0.3 2 1
mos ENI ENB VSS 0.3 2 1
mos IBQ ENB VSS 0.5 1 1
mos VBNC ENB VSS 0.5 0.5 1
mos IBQ IBQ VSS 0.5 16 1 2
mos B.N1 IBQ VSS 0.5 16 1 2
mos VBPC IBQ VSS 0.5 16 1
mos VBNC VBNC VSS 0.3 20 1
end_row

# common-mode sensing
begin_row n
foreach {side plus minus} {O OUTP OUTN I INNP INNN} {
    mos $side.SENSE $plus $side.T1 0.5 4 1
    mos $side.REF VCM $side.T1 0.5 4 1
    mos $side.REF VCM $side.T2 0.5 4 1
    mos $side.SENSE $minus $side.T2 0.5 4 1
    mos $side.T1 IBQ VSS 0.5 16 1
    mos $side.T2 IBQ VSS 0.5 16 1
}
end_row

# fold sources and cascodes, inner-node loads, reset switches
begin_row p
mos OUTP VBPC FP 4 1 1
mos OUTN VBPC FN 4 1 1
mos FP CMO VDD 1 1 3
mos FN CMO VDD 1 1 3
mos OUTP RSTB OUTN 1 0.5 1
mos INNP RSTB INNN 1 0.5 1
mos INNP CMI VDD 0.5 4 1
mos INNN CMI VDD 0.5 4 1
mos FP VBP VDD 1 4 6 2
mos FN VBP VDD 1 4 6 2
mos FP VBP VDD 1 12 1
mos FN VBP VDD 1 12 1
mos INNP VBP VDD 0.75 16 1
mos INNN VBP VDD 0.75 16 1
end_row

# degeneration gate bias, bias and common-mode loads, reset inverters
begin_row p
foreach {side out} {O CMO I CMI} {
    mos $side.SX $side.SX VDD 1 1 1
    mos $out $out VDD 1 1 1
    mos $out ENI VDD 0.5 0.5 1
    mos $side.SENSE ENB $side.SX 5 0.5 1 1 $side.SX
    mos $side.REF ENB $out 5 0.5 1 1 $out
}
mos RSTB RST VDD 0.5 2 1
mos RSTI RSTB VDD 0.5 2 1
mos ENB EN VDD 0.5 2 1
mos ENI ENB VDD 0.5 2 1
mos VBP VBP VDD 1 4 1
mos VBP ENI VDD 0.5 0.5 1
mos B.N2 ENB VDD 1 0.5 1
mos VBPC VBPC B.N2 0.5 10 1
mos VBNC VBP VDD 0.5 4 1
mos B.N1 ENB VBP 5 0.5 1 1 VBP
mos G2.DG VBP VDD 0.5 24 1
mos G4.DG VBP VDD 0.5 16 1
mos G3.DG VBP VDD 0.5 60 1
end_row

# capacitor channel and arrays, tank capacitors nearest the spines
set cap_drops {}
set cap_nets {OUTP VSS CMO OUTN INNN INNP}
set cap_base $row_y
set cap_y [expr {$cap_base + [llength $cap_nets] * $track_pitch + 4.0}]
set x 0.0
set x [expr {[cap_array $x $cap_y 1 1 OUTP VSS] + 3.0}]
set x [expr {[cap_array $x $cap_y 1 1 OUTP CMO] + 3.0}]
set x [expr {[cap_array $x $cap_y 1 1 OUTN CMO] + 3.0}]
set x [expr {[cap_array $x $cap_y 1 1 OUTN VSS] + 3.0}]
set x [expr {[cap_array $x $cap_y 3 1 INNP VSS] + 3.0}]
set x [expr {[cap_array $x $cap_y 3 1 INNN VSS] + 3.0}]
set x [expr {[cap_array $x $cap_y 11 4 INNP INNN] + 3.0}]
foreach net $cap_nets {
    set ty [expr {$cap_base + 0.5 + [lsearch -exact $cap_nets $net] * $track_pitch}]
    set xs {}
    foreach d $cap_drops {
        lassign $d dx dy n
        if {$n ne $net} continue
        rect metal4 [expr {$dx - 0.15}] [expr {$ty - 0.15}] [expr {$dx + 0.15}] [expr {$dy + 0.15}]
        square via3 $dx $ty 0.1
        lappend xs $dx
    }
    lappend tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set cap_top [expr {$cap_base + [llength $cap_nets] * $track_pitch + 0.5}]

# tracks, and spines for nets that leave their channel or are ports
set ports {VDD VSS INP INN OUTP OUTN IBQ VCM EN RST}
set count {}
foreach t $tracks {dict incr count [lindex $t 0]}
set spines {}
foreach net $spine_order {
    dict set spines $net [expr {$spine_left - [dict size $spines] * $spine_pitch}]
}
set spine_ys {}
foreach t $tracks {
    lassign $t net ty x1 x2
    if {$net eq "VSS"} {
        set x1 $vss_spine
        square via2 $x1 $ty 0.1
    } elseif {[dict get $count $net] > 1 || [lsearch -exact $ports $net] >= 0} {
        if {![dict exists $spines $net]} {
            dict set spines $net [expr {$spine_left - [dict size $spines] * $spine_pitch}]
        }
        set x1 [dict get $spines $net]
        square via3 $x1 $ty 0.1
        dict lappend spine_ys $net $ty
    }
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.11}] [expr {$x2 + 0.15}] [expr {$ty + 0.11}]
}
dict for {net sx} $spines {
    set ys [dict get $spine_ys $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$sx - 0.15}] [expr {$y1 - 0.15}] [expr {$sx + 0.15}] [expr {max($y2 + 0.15, $y1 + 0.6)}]
    if {[lsearch -exact $ports $net] >= 0} {
        box [um [expr {$sx - 0.15}]] [um [expr {$y1 - 0.15}]] [um [expr {$sx + 0.15}]] [um [expr {$y1 + 0.15}]]
        label $net c metal4
        port make
    }
}

# supply spines
foreach {net sx} [list VSS $vss_spine VDD $vdd_spine] {
    rect metal2 [expr {$sx - 0.5}] -1.0 [expr {$sx + 0.5}] $cap_top
    box [um [expr {$sx - 0.5}]] -1um [um [expr {$sx + 0.5}]] 0um
    label $net c metal2
    port make
}

select top cell
writeall force
gds write biquad.gds
quit -noprompt
