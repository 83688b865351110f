# SETUP
# Lengths are in um from the pixel's lower left corner.
set pitch 32.0
snap internal

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.23}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.23}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    pad m1 $x $y 0.32 0.32
    pad m2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.4 0.4
    pad m3 $x $y 0.5 0.5
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.5 0.5
    pad m4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

# Substrate and well taps, contacted up to metal1
proc tap {type x y w h} {
    if {$type eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    pad $diff $x $y [expr {$w + 0.25}] [expr {$h + 0.25}]
    pad $cont $x $y $w $h
    pad li $x $y $w [expr {$h + 0.16}]
    pad m1 $x $y [expr {$w + 0.06}] [expr {$h + 0.12}]
    pad viali $x $y $w $h
}

proc label_at {name layer x y} {
    pad $layer $x $y 0.23 0.23
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# DEVICES
# A kit PCell is made once for each parameter set and placed with its
# centre at (x, y). Terminal positions are kept in ::term(NAME,...).
array set gencache {}
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc kitcell {model args} {
    set key "$model $args"
    if {![info exists ::gencache($key)]} {
        set ::gencache($key) [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $::gencache($key)
}

# One-finger MOS with source bar on the left, drain bar on the right and gate
# bars above (top) and below (bot), as the kit's generator draws it.
proc mos {name model w l x y {top 1} {bot 1}} {
    set cell [kitcell $model w $w l $l nf 1 guard 0 topc $top botc $bot]
    load $::cur
    place $cell $x $y
    # With one gate contact the generator centres the device's bounding box,
    # which moves the channel away from that contact.
    set pmos [string match *pfet* $model]
    set gate [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    lappend ::placed [list $cell $model $w $l $x $y [expr {($bot - $top) * $shift}]]
    set y [expr {$y + ($bot - $top) * $shift}]
    set ::term($name,s) [list [expr {$x - $l / 2.0 - 0.145}] $y]
    set ::term($name,d) [list [expr {$x + $l / 2.0 + 0.145}] $y]
    set ::term($name,gt) [list $x [expr {$y + $w / 2.0 + $gate}]]
    set ::term($name,gb) [list $x [expr {$y - $w / 2.0 - $gate}]]
}

proc tx {name pin} { lindex $::term($name,$pin) 0 }
proc ty {name pin} { lindex $::term($name,$pin) 1 }

# MIM CAPACITORS
# The generator puts the bottom-plate contact strip on the east side of the
# plate; rotated by 180 degrees it is on the west side. The plate of w x l
# is placed with its lower left corner at (x, y).
proc mim {w l x y {orient 0}} {
    set cell [kitcell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $::cur
    if {$orient == 0} {
        set cx [expr {$x - 0.2 + ($w + 1.86) / 2.0}]
    } else {
        set cx [expr {$x - (1.46 - $w) / 2.0}]
    }
    place $cell $cx [expr {$y + $l / 2.0}] $orient
}

# RAILS
# Vertical metal2 rails through the full pitch, x centre and width.
array set rail {
    VDDP 26.00 VDD 26.45 COL 26.90 PBA 27.35 BOOSTB 27.80 PRST 28.25
    PRSTB 28.70 STIMENB 29.15 STIMEN 29.60 STIM 30.05 VSS 30.60 VPR 31.65
}
array set railwidth {VSS 0.4 VPR 0.3}

proc rails {height} {
    foreach {name x} [array get ::rail] {
        set w [expr {[info exists ::railwidth($name)] ? $::railwidth($name) : 0.23}]
        rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
    }
}

# Horizontal metal1 track from x to a rail, with its via
proc torail {name y x} {
    hwire m1 $y $x $::rail($name)
    via1 $::rail($name) $y
}

# Terminal helpers: extend a bar or gate with metal1 to y, or drop a via on it
proc ext {dev pin y} { vwire m1 [tx $dev $pin] [ty $dev $pin] $y }
proc via {dev pin} { via1 [tx $dev $pin] [ty $dev $pin] }

# PIXEL
proc capacitors {} {
    # Cin over the first stage, Clp over the followers, C2 and CF in the
    # west column with their contact strips on the pixel's west side.
    mim 30 18.09 0.34 13.06
    mim 22.74 10.75 7.6 0.77
    mim 4.3 4.3 1.66 4.99 180
    mim 2.39 2.39 1.66 0.77 180

    # Top plates come down through metal3 islands kept 1.34 um from every plate.
    foreach {x y} {0.3 10.415  5.96 3.2  5.96 0.9} {
        via3 $x $y
        via2 $x $y
    }
    rect m3 0.05 10.14 0.55 10.69
    rect m3 5.68 2.9 6.24 3.5
    rect m3 5.68 0.6 6.24 1.2
    rect m4 0.05 10.14 0.8 13.5
    rect m4 3.3 2.6 6.24 3.45
    rect m4 5.25 3.0 5.65 5.45
    rect m4 5.68 0.7 8.2 1.2

    # Bottom plates come down through their contact strips
    via2 0.94 1.3
    via2 1.205 6.14
    foreach y {1.5 4.0 6.5 9.0 11.2} { via2 $::rail(VSS) $y }
    via2 31.14 21.2
    vwire m2 31.14 20.65 21.2 0.32

    # VSS shields on metal4 between Clp's top plate (AA) and the Cin top plates
    # (X) of this pixel and of the pixel below, tied to Clp's bottom-plate strip.
    # Bare, the plates' edges coupled AA into X by 0.9 fF each, which raised
    # the gain by 1 dB through positive feedback and the neighbour by -18 dB.
    rect m4 7.2 11.75 31.98 12.35
    rect m4 0.05 0.0 31.98 0.3
    rect m4 31.5 0.0 31.98 12.35
}

proc stage2 {} {
    # INV2, its reset switch and the second pseudo-resistor
    mos N2 sky130_fd_pr__nfet_01v8_lvt 0.84 4 8.0 1.3 1 0
    mos P2 sky130_fd_pr__pfet_01v8_lvt 4.5 1.5 8.0 5.77 0 1
    mos RSTP sky130_fd_pr__pfet_01v8_lvt 1 0.35 3.0 4.5 1 0
    prpair PR2 12.0 4.2

    # Z
    vwire m2 5.96 2.6 3.2 0.4
    via1 5.96 2.6
    hwire m1 2.6 [tx RSTP d] [tx PR2a s]
    ext N2 gt 2.6
    ext P2 gb 2.6
    ext RSTP d 2.6
    ext PR2a s 2.6

    # OUT
    via1 0.94 1.3
    hwire m1 1.3 0.94 [tx N2 s]
    via1 4.8 1.3
    vwire m2 4.8 1.3 8.6
    via1 4.8 8.6
    hwire m1 8.6 4.8 19.3
    ext P2 d 8.6
    hwire m1 4.5 [tx RSTP s] 1.8
    tap n 1.8 4.5 0.17 0.5
    via1 1.8 4.5
    vwire m2 1.8 1.3 4.5
    via1 1.8 1.3
    via1 15.3 [ty PR2b d]
    vwire m2 15.3 [ty PR2b d] 8.6
    via1 15.3 8.6
    rect nwell 1.35 3.55 3.85 5.8

    # VDDP
    hwire m1 [ty P2 s] [tx P2 s] 6.3
    via1 6.3 [ty P2 s]
    tap n 6.3 7.3 0.17 0.5
    via1 6.3 7.3
    vwire m2 6.3 [ty P2 s] 9.1
    via1 6.3 9.1
    rect nwell 5.85 2.9 9.3 8.45

    # VSS
    hwire m1 1.3 [tx N2 d] 12.0
    tap p 12.0 1.3 0.17 0.5
    via1 11.0 1.3
    vwire m2 11.0 1.3 9.6
    via1 11.0 9.6

    # VPR and PRSTB
    vwire m1 12.95 [ty PR2a gt] 5.3
    via1 12.95 5.3
    vwire m2 12.95 5.3 10.05
    via1 12.95 10.05
    vwire m1 [tx RSTP gt] [ty RSTP gt] 5.9
    via1 [tx RSTP gt] 5.9
    vwire m2 [tx RSTP gt] 5.9 10.5
    via1 [tx RSTP gt] 10.5
}

# Pseudo-resistor: two series PMOS in a well of their own, tapped to the
# output end. Drawn the same way for both instances.
proc prpair {name x y} {
    mos ${name}a sky130_fd_pr__pfet_01v8_lvt 0.42 1 $x $y 1 0
    mos ${name}b sky130_fd_pr__pfet_01v8_lvt 0.42 1 [expr {$x + 1.9}] $y 1 0
    set y [ty ${name}a s]
    hwire m1 $y [tx ${name}a d] [tx ${name}b s]
    # The gates join 0.6 um above their contacts, away from the middle node,
    # whose charge from the VPR step at the end of FAST would reach X.
    set top [expr {[ty ${name}a gt] + 0.6}]
    vwire m1 [expr {$x + 0.5}] [ty ${name}a gt] $top
    vwire m1 [expr {$x + 1.9}] [ty ${name}a gt] $top
    hwire m1 $top [expr {$x + 0.5}] [expr {$x + 1.9}]
    hwire m1 $y [tx ${name}b d] [expr {$x + 3.3}]
    tap n [expr {$x + 3.3}] $y 0.17 0.5
    rect nwell [expr {$x - 1.1}] [expr {$y - 0.62}] [expr {$x + 3.75}] [expr {$y + 1.0}]
    set ::term(${name}tap) [list [expr {$x + 3.3}] $y]
}

proc stage1 {} {
    # INV1, the input reset switch with its dummy and the first pseudo-resistor
    mos N1 sky130_fd_pr__nfet_01v8_lvt 1 5.3 4.0 12.0 1 0
    mos P1 sky130_fd_pr__pfet_01v8_lvt 7.5 1.5 4.0 18.07 0 1
    mos RST sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 9.3 14.84 0 1
    mos DUM sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 10.55 14.84 0 1
    prpair PR1 12.7 15.2

    # The switch and its dummy share the pseudo-resistor's well on Y, so no
    # diffusion on X has a voltage across it at the operating point.
    rect nwell 8.6 14.2 [tx PR1a s] [expr {[ty PR1a s] + 1.0}]

    # X
    vwire m2 0.3 10.415 13.4
    via1 0.3 13.4
    hwire m1 13.4 0.3 11.3
    ext N1 gt 13.4
    ext P1 gb 13.4

    # The X strap leaves the pseudo-resistor's X end away from its gate, which
    # keeps the VPR coupling into X below 0.05 fF.
    hwire m1 [ty PR1a s] [tx RST d] [tx PR1a s]
    vwire m1 11.3 13.4 [ty PR1a s]

    # Y
    vwire m2 1.205 6.14 23.1
    via1 1.205 [ty N1 s]
    via1 1.205 23.1
    set tap [lindex $::term(PR1tap) 0]
    hwire m1 23.1 1.205 $tap
    ext P1 s 23.1
    via RST s
    vwire m2 [tx RST s] [ty RST s] 23.1
    via1 [tx RST s] 23.1
    via1 $tap [ty PR1b d]
    vwire m2 $tap [ty PR1b d] 23.1
    via1 $tap 23.1

    # VDDP
    via1 [tx P1 d] 15.0
    vwire m2 [tx P1 d] 15.0 9.1
    via1 [tx P1 d] 9.1
    hwire m1 21.0 [tx P1 d] 5.6
    tap n 5.6 21.0 0.17 0.5
    rect nwell 2.6 13.75 7.25 22.85
    torail VDDP 9.1 4.895

    # VSS
    via N1 d
    vwire m2 [tx N1 d] 12.0 9.6
    via1 [tx N1 d] 9.6
    tap p 11.0 12.0 0.17 0.5
    via1 11.0 12.0
    vwire m2 11.0 12.0 9.6
    torail VSS 9.6 [tx N1 d]

    # Resets and VPR
    torail PRSTB 10.5 [tx RSTP gt]
    foreach {dev y} {RST 10.5 DUM 11.0} {
        via $dev gb
        vwire m2 [tx $dev gb] [ty $dev gb] $y
        via1 [tx $dev gb] $y
    }
    torail PRST 11.0 [tx DUM gb]
    torail VPR 10.05 12.95
    vwire m1 [tx PR1b gt] [ty PR1b gt] 16.5
    torail VPR 16.5 [tx PR1b gt]
}

proc follower {} {
    # Anti-alias source follower in its own well, row follower and select
    mos M5 sky130_fd_pr__pfet_01v8 6 2 19.3 4.3 1 0
    mos N5 sky130_fd_pr__nfet_01v8 4 1 22.3 4.0 1 1
    mos N6 sky130_fd_pr__nfet_01v8 1 0.15 24.5 2.5 1 0
    mos N7 sky130_fd_pr__nfet_01v8 0.9 1 24.7 5.3 1 0

    # AA
    via1 6.4 0.45
    rect m2 5.76 0.29 6.56 1.1
    hwire m1 0.45 6.4 [tx N5 gb]
    ext M5 s 0.45
    ext N5 gb 0.45
    hwire m1 [ty M5 s] [tx M5 s] 17.5
    tap n 17.5 4.3 0.17 0.5
    rect nwell 17.1 0.85 20.8 7.75
    via1 20.95 0.45
    ext N5 gt 6.9
    ext N7 gt 6.9
    hwire m1 6.9 [tx N5 gt] [tx N7 gt]

    # OUT, VSS, VDD
    ext M5 gt 8.6
    via M5 d
    vwire m2 [tx M5 d] [ty M5 d] 9.6
    via1 [tx M5 d] 9.6
    via N5 s
    vwire m2 [tx N5 s] [ty N5 s] 7.5
    via1 [tx N5 s] 7.5
    torail VDD 7.5 [tx N5 s]
    tap p 23.8 1.0 0.17 0.5
    torail VSS 1.0 23.8

    # Row select and column
    hwire m1 2.5 [tx N5 d] [tx N6 s]
    torail COL 2.5 [tx N6 d]
    ext N6 gt 4.3
    ext N7 s 4.3
    ext N7 d 4.3
    hwire m1 4.3 [tx N7 s] 31.885
}

proc boost {} {
    # Follower current sources and the boost leg, in the VDD well
    foreach {name x y top bot} {M1 14.6 25.8 0 1  M2 19.5 25.8 0 1  M3 14.6 28.4 1 0  M4 19.5 28.4 1 0} {
        mos $name sky130_fd_pr__pfet_01v8 1 4 $x $y $top $bot
    }
    mos M7 sky130_fd_pr__pfet_01v8 0.42 1 23.0 27.1 1 0
    mos M6 sky130_fd_pr__pfet_01v8 4 0.5 24.9 27.4 0 1

    # PBA
    torail PBA [ty M1 gb] 12.0
    hwire m1 [ty M3 gt] 12.0 [tx M4 gt]
    vwire m1 12.0 [ty M1 gb] [ty M3 gt]

    # VDD
    vwire m1 [tx M1 s] [ty M1 s] [ty M3 s]
    via M3 s
    vwire m2 [tx M3 s] [ty M3 s] 30.0
    via1 [tx M3 s] 30.0
    torail VDD 30.0 [tx M3 s]
    ext M6 d 30.0
    tap n 23.7 29.85 0.17 0.5
    rect nwell 12.1 24.6 25.65 30.5

    # Internal nodes and AA
    hwire m1 [ty M1 d] [tx M1 d] [tx M2 s]
    hwire m1 [ty M3 d] [tx M3 d] [tx M4 s]
    hwire m1 [ty M7 d] [tx M7 d] [tx M6 s]
    vwire m1 [tx M2 d] [ty M2 d] [ty M4 d]
    vwire m2 20.95 0.45 [ty M7 s]
    via1 20.95 [ty M7 s]
    hwire m1 [ty M7 s] 20.95 [tx M7 s]

    # BOOSTB
    ext M7 gt 28.3
    via1 [tx M7 gt] 28.3
    vwire m2 [tx M7 gt] 28.3 30.8
    via1 [tx M7 gt] 30.8
    torail BOOSTB 30.8 [tx M7 gt]
}

proc stimulus {} {
    # Stimulus transmission gate onto the electrode node
    mos N8 sky130_fd_pr__nfet_01v8 0.42 0.15 17.5 19.5 0 1
    mos P10 sky130_fd_pr__pfet_01v8 0.42 0.15 17.5 21.8 1 0

    # E
    vwire m1 [tx N8 d] [ty N8 d] [ty P10 d]
    hwire m1 20.65 [tx N8 d] 31.14
    via1 31.14 20.65

    # STIM and gates
    vwire m1 [tx N8 s] [ty N8 s] [ty P10 s]
    via1 [tx N8 s] 20.65
    vwire m2 [tx N8 s] 20.65 18.0
    via1 [tx N8 s] 18.0
    torail STIM 18.0 [tx N8 s]
    ext N8 gb 18.5
    torail STIMEN 18.5 [tx N8 gb]
    ext P10 gt 23.0
    torail STIMENB 23.0 [tx P10 gt]

    # Well and substrate taps
    tap n 18.7 21.8 0.17 0.5
    torail VDD 21.8 18.7
    rect nwell 16.9 21.2 19.2 22.75
    tap p 18.7 19.5 0.17 0.5
    torail VSS 19.5 18.7
}

proc rail_labels {y} {
    foreach name [array names ::rail] {
        label_at $name m2 $::rail($name) $y
    }
}

# The strip uses the unlabelled core; the pixel cell adds its port labels.
proc draw_pixel {} {
    set ::cur pixel_core
    set ::placed {}
    cellname create pixel_core
    load pixel_core
    capacitors
    rails $::pitch
    stage2
    stage1
    follower
    boost
    stimulus

    set ::cur pixel
    cellname create pixel
    load pixel
    place pixel_core 0 0
    rail_labels 0.3
    label_at SEL m1 31.8 4.3
    label_at E m3 31.14 21.2

    # Inner nets named as in the schematic's flat netlist, so that the pixel's
    # own extraction (layout/extract.tcl) gives every net a name that ngspice
    # takes; each pad lies on the net's own wire.
    foreach {name layer x y} {
        aa m2 6.16 0.7  xamp_x m2 0.3 12.0  xamp_y m2 1.205 15.0  xamp_z m2 5.96 2.9  out m2 4.8 5.0
        xamp_xpr1_m m1 13.345 15.02  xamp_xpr2_m m1 12.645 4.02  xlpf_xrow_s m1 22.945 2.5
        xlpf_xsf_bs m1 23.645 26.92  xlpf_xsf_s1 m1 16.745 25.98  xlpf_xsf_s3 m1 16.745 28.22
    } {
        pad $layer $x $y 0.23 0.23
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name c $layer
    }
}

# DUMMY END CELLS
# Each copies the kit cells that lie within a band of the pixel, so that the
# outer pixels see the same neighbours as the inner ones. Every terminal of a
# dummy is shorted by metal1 onto one rail, which LVS drops.
proc dummy_cell {name y0 y1 net busy height} {
    set ::cur $name
    cellname create $name
    load $name
    rails $height
    foreach dev $::placed {
        lassign $dev cell model w l x y shift
        if {$y < $y0 || $y > $y1} continue
        set y [expr {$y - $y0}]
        place $cell $x $y
        set y [expr {$y + $shift}]
        set hw [expr {$l / 2.0 + 0.26}]
        set hh [expr {$w / 2.0 + 0.65}]
        rect m1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
        via1 $x $y
        vwire m2 $x $y $busy
        via1 $x $busy
    }
    torail $net $busy 0.5
}

proc draw_dummies {} {
    # Below the strip: the top band of a pixel, all on VDD in one well
    dummy_cell dummy_bottom 24.0 32.0 VDD 0.35 8.0
    rect nwell 12.1 0.6 25.65 6.5
    tap n 23.7 5.85 0.17 0.5
    torail VDD 5.85 23.7

    # Above the strip: the transistors at the bottom edge of a pixel, on VSS
    set keep $::placed
    set ::placed [lsearch -all -inline -glob $keep *nfet*]
    dummy_cell dummy_top 0.0 6.5 VSS 8.6 9.2
    tap p 12.0 1.3 0.17 0.5
    via1 12.0 1.3
    vwire m2 12.0 1.3 8.6
    via1 12.0 8.6
    set ::placed $keep
}

# STRIP
proc draw_strip {} {
    set ::cur strip
    cellname create strip
    load strip
    place dummy_bottom 0 0
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {8.0 + $k * $::pitch}]
        place pixel_core 0 $y
        label_at SEL$k m1 31.8 [expr {$y + 4.3}]
        label_at E$k m3 31.14 [expr {$y + 21.2}]
    }
    place dummy_top 0 [expr {8.0 + 4 * $::pitch}]
    rail_labels 0.3
}

# SIZE CHECK
# The pixel's bounding box is its repeat pitch in the strip.
proc cellsize {cell} {
    load $cell
    select top cell
    set b [box values]
    set scale [cif scale out]
    list [expr {([lindex $b 2] - [lindex $b 0]) * $scale}] [expr {([lindex $b 3] - [lindex $b 1]) * $scale}]
}

# BUILD
draw_pixel
lassign [cellsize pixel] width height
puts [format "pixel: %.3f um x %.3f um" $width $height]
if {$width > $pitch + 1e-6 || $height > $pitch + 1e-6} {
    puts stderr "pixel is larger than $pitch um"
    exit 1
}
load pixel
gds write pixel

draw_dummies
draw_strip
load strip
gds write strip

quit -noprompt
