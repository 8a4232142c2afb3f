# SETUP
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
units microns
snap user

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit npn13G2 with its origin at (x, y): E on Metal2 around the origin, B on
# Metal1 below, C on Metal1 above
proc npn {name x y} {
    box $x $y $x $y
    getcell npn13G2 child 0 0 parent $x $y
    identify $name
    select clear
}

# w is one finger's width, as the kit's generator takes it
proc mos {kind name x y w l fingers} {
    box $x $y $x $y
    magic::gencell sg13g2::$kind $name w $w l $l nf $fingers topc 1 botc 0 guard 0 viagate 0 viadrn +30 viasrc -30
    select clear
}

proc rppd {name x y w l {bends 0}} {
    box $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l b $bends guard 0 bar 0
    select clear
}

proc rhigh {name x y w l} {
    box $x $y $x $y
    magic::gencell sg13g2::rhigh $name w $w l $l b 0 guard 0 bar 0
    select clear
}

proc cmim {name x y w l} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc build {cell body} {
    load $cell -silent
    uplevel #0 $body
    select top cell
    save $cell
    gds write $cell.gds
}

# HIGH-PASS / LOW-PASS BITS
# The left half is drawn in its own coordinates, and the right half is its
# mirror about the core's centre line.
proc hilo_x {x} {
    if {$::hilo_flip} {
        return [expr {$::hilo_span - $x}]
    }
    return $x
}

proc hilo_rect {layer x1 y1 x2 y2} {
    set a [hilo_x $x1]
    set b [hilo_x $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc hilo_stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        hilo_rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        hilo_rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# One gencell of a switch. Strips on even places run down to the bus that ends
# at low, the others up to the bus that starts at high, each landing on the
# bus's Metal3 through its own Via2. Each strip keeps its Via1 and Metal2 at the
# end toward its own bus, which takes about half of the drain to source wiring
# capacitance off the comb. The diffusion contacts cover only 20% of each finger
# (one contact, centred), so facing Metal1 of drain and source overlaps by 0.3 um
# instead of the full finger. That takes the coupling of an 82 um switch from 14
# to 5 fF. Note that the capacitance-only extraction does not see the added
# resistance of the single contact.
proc hilo_comb {name x y fingers gates_below low high} {
    set width [expr {$fingers * 0.51 + 0.3}]
    if {$::hilo_flip} {
        set x [expr {$::hilo_span - $x - $width}]
    }
    box $x $y $x $y
    if {$gates_below} {
        magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf $fingers topc 0 botc 1 guard 0 viagate 0 viadrn +30 viasrc -30 diffcov 20
        set strip_low [expr {$y + 0.4}]
        set strip_high [expr {$y + 1.34}]
        set gate [expr {$y + 0.07}]
    } else {
        magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf $fingers topc 1 botc 0 guard 0 viagate 0 viadrn +30 viasrc -30 diffcov 20
        set strip_low [expr {$y + 0.21}]
        set strip_high [expr {$y + 1.15}]
        set gate [expr {$y + 1.32}]
    }
    select clear
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + 0.05 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect metal2 $xs [expr {$low - 0.45}] [expr {$xs + 0.2}] [expr {$strip_low + 0.35}]
            rect via2 [expr {$xs - 0.1}] [expr {$low - 0.45}] [expr {$xs + 0.3}] [expr {$low - 0.05}]
        } else {
            rect metal2 $xs [expr {$strip_high - 0.35}] [expr {$xs + 0.2}] [expr {$high + 0.45}]
            rect via2 [expr {$xs - 0.1}] [expr {$high + 0.05}] [expr {$xs + 0.3}] [expr {$high + 0.45}]
        }
    }
    rect metal1 [expr {$x + 0.25}] $gate [expr {$x + $width - 0.25}] [expr {$gate + 0.16}]
}

proc hilo_resistor {name x y w l} {
    if {$::hilo_flip} {
        set x [expr {$::hilo_span - $x - $w}]
    }
    rhigh $name $x $y $w $l
}

# switch pairs, taps, gate resistors and DC return of one side
# Each switch is two gencells stacked about its own inner bus, with the port
# bands outside, so a bus is about half the switch's total width long and the
# shared port band screens hp_in from lp_in.
proc hilo_half {side fingers rg_l} {
    global hilo
    lassign $fingers first second
    set xl 4.0
    set end [expr {$xl + max($first, $second) * 0.51 + 0.3}]
    set xr [expr {$end + 3.7}]
    set top [dict get $hilo top]
    if {$side eq "in"} {
        lassign {lp_in hp_in} lp hp
    } else {
        lassign {lp_out hp_out} lp hp
    }

    # RF PORT BANDS
    # Along the comb the bands and inner buses are Metal3 only, since their Metal4
    # and Metal5 faces added 3 fF of coupling across each switch.
    hilo_stack 0 3.5 4.0 5.5 3 5
    hilo_stack 0 12.5 4.0 15.5 3 5
    hilo_stack 0 22.5 4.0 24.5 3 5
    hilo_rect metal3 4.0 3.5 $end 5.5
    hilo_rect metal3 4.0 12.5 $end 15.5
    hilo_rect metal3 4.0 22.5 $end 24.5
    hilo_stack 0 3.5 2.2 24.5 3 5
    set a [hilo_x 0]
    set b [hilo_x 1.0]
    pin $side metal3 [expr {min($a, $b)}] 3.5 [expr {max($a, $b)}] 24.5

    # HIGH-PASS SWITCH
    hilo_comb x${hp}_a $xl 5.8 $first 1 5.5 7.5
    hilo_comb x${hp}_b $xl 10.8 $second 0 10.5 12.5
    hilo_rect metal3 [expr {$xl - 0.3}] 7.5 [expr {$end + 2.6}] 10.5
    hilo_stack $end 7.5 [expr {$end + 2.6}] 10.5 3 5

    # LOW-PASS SWITCH
    hilo_comb x${lp}_a $xl 15.8 $first 1 15.5 17.5
    hilo_comb x${lp}_b $xl 20.8 $second 0 20.5 22.5
    hilo_rect metal3 [expr {$xl - 0.3}] 17.5 [expr {$end + 2.6}] 20.5
    hilo_stack $end 17.5 [expr {$end + 2.6}] 20.5 3 5
    hilo_stack [expr {$end + 0.6}] 20.5 [expr {$end + 2.6}] $top 3 5
    set a [hilo_x [expr {$end + 0.6}]]
    set b [hilo_x [expr {$end + 2.6}]]
    pin $lp metal5 [expr {min($a, $b)}] [expr {$top - 1.0}] [expr {max($a, $b)}] $top

    # SUBSTRATE TAP
    hilo_rect ptap [expr {$xl - 1.2}] 5.8 [expr {$xl - 0.6}] 22.3
    hilo_rect ptapc [expr {$xl - 1.05}] 5.95 [expr {$xl - 0.75}] 22.15
    hilo_rect metal1 [expr {$xl - 1.2}] 0 [expr {$xl - 0.6}] 22.3

    # GATE LINES
    hilo_rect metal1 [expr {$xl + 0.25}] 5.87 [expr {$xr + 0.5}] 6.03
    hilo_rect metal1 [expr {$xl + 0.25}] 12.12 [expr {$end + 3.3}] 12.28
    hilo_rect metal1 [expr {$end + 3.0}] 5.87 [expr {$end + 3.3}] 12.28
    hilo_rect metal1 [expr {$xl + 0.25}] 15.87 [expr {$end + 3.3}] 16.03
    hilo_rect metal1 [expr {$xl + 0.25}] 22.12 [expr {$xr + 0.5}] 22.28
    hilo_rect metal1 [expr {$end + 3.0}] 15.87 [expr {$end + 3.3}] 22.28

    # GATE RESISTORS
    set y [expr {5.8 - $rg_l - 0.525}]
    hilo_resistor x${hp}_rg $xr $y 1.5 $rg_l
    hilo_rect metal1 [expr {$xr + 0.02}] 1.5 [expr {$xr + 0.42}] [expr {$y + 0.335}]
    hilo_rect via1 [expr {$xr + 0.02}] 1.5 [expr {$xr + 0.42}] 1.8
    hilo_resistor x${lp}_rg $xr 22.0 1.5 $rg_l
    hilo_rect metal1 [expr {$xr + 0.02}] [expr {22.0 + $rg_l + 0.525}] [expr {$xr + 0.42}] [expr {$top - 0.5}]
    hilo_rect via1 [expr {$xr + 0.02}] [expr {$top - 0.8}] [expr {$xr + 0.42}] [expr {$top - 0.5}]

    # DC RETURN
    set xd [expr {$end + 1.0}]
    hilo_resistor xreturn_${hp} $xd 1.0 0.5 0.55
    hilo_rect via1 [expr {$xd + 0.02}] 2.075 [expr {$xd + 0.48}] 2.365
    hilo_rect metal2 [expr {$xd + 0.02}] 2.075 [expr {$xd + 0.48}] 7.95
    hilo_rect via2 [expr {$xd + 0.04}] 7.55 [expr {$xd + 0.46}] 7.95
    # the kit cell leaves Metal2 under its lower contact below the minimum area
    hilo_rect metal2 [expr {$xd + 0.02}] 0.8 [expr {$xd + 0.48}] 1.4
}

proc hilo_core {fingers rg_l hp_cap lp_cap} {
    global hilo hilo_flip hilo_span
    lassign $fingers first second
    set end [expr {4.0 + max($first, $second) * 0.51 + 0.3}]
    set ph [expr {$hp_cap + 1.2}]
    set pl [expr {$lp_cap + 1.2}]
    set xm [expr {$end + 6.8}]
    # A plate over 10 um keeps 0.6 um from the hp_mid strip (Metal5 wide-line space, M5.f).
    set gap [expr {$ph > 10.0 ? 3.14 : 2.84}]
    set xc [expr {$xm + $ph + $gap}]
    set hilo_span [expr {$xc + $ph + ($xm - $end) + $end}]
    set yc [expr {9.0 - $ph / 2}]
    set top [expr {max($yc + $ph + 1.5 + $pl + 3.2, 25.5)}]
    set ylp [expr {$top - 3.2 - $pl}]
    set hilo [dict create top $top]

    foreach {flip side} {0 in 1 out} {
        set hilo_flip $flip
        hilo_half $side $fingers $rg_l
    }
    set hilo_flip 0

    # GROUND RAIL
    pin gnd metal1 0 0 $hilo_span 1.2

    # CONTROL LINES
    set x1 [expr {$end + 3.72}]
    set x2 [expr {$hilo_span - $x1}]
    pin ctl metal2 $x1 [expr {$top - 0.8}] $x2 [expr {$top - 0.5}]
    pin ctl_n metal2 $x1 1.5 $x2 1.8

    # HIGH-PASS CAPACITORS
    cmim xhp_cap_in $xm $yc $hp_cap $hp_cap
    cmim xhp_cap_out $xc $yc $hp_cap $hp_cap
    set ytop_plate [expr {$yc + $ph - 0.8}]

    # hp_in, from its bus up to the top plate
    rect metal5 [expr {$end + 2.6}] 7.5 [expr {$xm - 0.56}] 10.5
    # dropped to the core's lower edge for the wrapper's coils at hp_in
    rect metal5 [expr {$end + 2.6}] 0 [expr {$end + 4.6}] 7.5
    pin hp_in metal5 [expr {$end + 2.6}] 0 [expr {$end + 4.6}] 1.0
    rect via5 [expr {$xm - 1.88}] 8.12 [expr {$xm - 1.08}] 9.88
    rect metal6 [expr {$xm - 2.3}] 7.7 [expr {$xm + 1.8}] 10.3

    # hp_mid, bottom plate of the first to top plate of the second
    set xg [expr {$xm + $ph}]
    rect metal5 $xg 0 [expr {$xg + 2.54}] [expr {$yc + $ph}]
    rect via5 [expr {$xg + 1.32}] [expr {$yc + 1.22}] [expr {$xg + 2.12}] [expr {$ytop_plate - 0.42}]
    rect metal6 [expr {$xg + 0.9}] [expr {$yc + 0.8}] [expr {$xc + 1.8}] $ytop_plate
    pin hp_mid metal5 $xg 0 [expr {$xg + 2.54}] 1.0

    # hp_out, bottom plate straight into its bus
    rect metal5 [expr {$xc + $ph - 0.5}] 7.5 [expr {$hilo_span - $end - 2.6}] 10.5
    rect metal5 [expr {$hilo_span - $end - 4.6}] 0 [expr {$hilo_span - $end - 2.6}] 7.5
    pin hp_out metal5 [expr {$hilo_span - $end - 4.6}] 0 [expr {$hilo_span - $end - 2.6}] 1.0

    # LOW-PASS CAPACITOR
    set xlp [expr {$xm + $ph + 1.42 - $pl / 2}]
    cmim xlp_cap $xlp $ylp $lp_cap $lp_cap
    set xcentre [expr {$xlp + $pl / 2}]
    rect metal6 [expr {$xcentre - 1.0}] [expr {$ylp + $pl - 1.0}] [expr {$xcentre + 1.0}] $top
    pin lp_mid metal6 [expr {$xcentre - 1.0}] [expr {$top - 1.0}] [expr {$xcentre + 1.0}] $top

    # bottom plate to the rail
    rect metal5 [expr {$xm + 2.8}] $ylp $xlp [expr {$ylp + 1.4}]
    hilo_stack [expr {$xm + 2.9}] [expr {$ylp + 0.2}] [expr {$xm + 3.9}] [expr {$ylp + 1.2}] 1 5
    # The return is 3 um wide, because at 1 um its Metal1 came to a Q of 2.8 at 60 GHz.
    rect metal1 [expr {$xm + 2.9}] 0 [expr {$xm + 5.9}] [expr {$ylp + 1.2}]

    # DC return of lp_mid
    set yr [expr {$ylp + 0.155}]
    rhigh xreturn_lp [expr {$xm + 0.8}] $yr 0.5 0.55
    # the kit cell leaves Metal2 under its contacts below the minimum area
    rect metal2 [expr {$xm + 0.82}] [expr {$ylp - 0.05}] [expr {$xm + 1.28}] [expr {$ylp + 0.55}]
    rect metal2 [expr {$xm + 0.82}] [expr {$yr + 1.0}] [expr {$xm + 1.28}] [expr {$yr + 1.6}]
    rect metal1 [expr {$xm + 0.82}] [expr {$ylp + 0.2}] [expr {$xm + 2.9}] [expr {$ylp + 0.49}]
    set ystack [expr {$ylp + $pl + 0.9}]
    rect metal1 [expr {$xm + 0.82}] [expr {$yr + 1.075}] [expr {$xm + 1.28}] [expr {$ystack + 0.4}]
    rect metal1 [expr {$xm + 0.82}] $ystack [expr {$xcentre + 0.5}] [expr {$ystack + 1.0}]
    hilo_stack [expr {$xcentre - 0.5}] $ystack [expr {$xcentre + 0.5}] [expr {$ystack + 1.0}] 1 5
    rect via5 [expr {$xcentre - 0.4}] [expr {$ystack + 0.1}] [expr {$xcentre + 0.4}] [expr {$ystack + 0.9}]
}

build bit180 {
    hilo_core {23 22} 0.62 7.55 5.15
}

build bit90 {
    hilo_core {23 22} 0.8 10.30 3.40
}



# LOW-PASS T BITS
proc lowpass_stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Switch of 1 um fingers at (x, y). Even columns rise on Metal2 to a bus at y+1.8
# to y+2.6 on Metal2 to Metal5. Odd columns carry no Metal2, to keep the comb's own
# coupling down, and drop on Metal1 below y, where the caller draws their bus.
# The gate line ends in a Metal3 pad past the last column.
proc lowpass_comb {name x y fingers} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf $fingers topc 1 botc 0 guard 0 viagate 0 viasrc 0
    select clear
    set right [expr {$x + 0.51 * $fingers + 0.3}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + 0.51 * $k}]
        if {$k % 2} {
            rect metal1 $xs [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.4}]
        } else {
            rect metal2 [expr {$xs + 0.05}] [expr {$y + 1.0}] [expr {$xs + 0.25}] [expr {$y + 2.0}]
        }
    }
    lowpass_stack [expr {$x + 0.05}] [expr {$y + 1.8}] [expr {$right - 0.05}] [expr {$y + 2.6}] 2 5

    rect metal1 [expr {$x + 0.275}] [expr {$y + 1.32}] [expr {$right + 0.5}] [expr {$y + 1.48}]
    lowpass_stack [expr {$right + 0.3}] [expr {$y + 1.18}] [expr {$right + 0.7}] [expr {$y + 1.58}] 1 3
    return $right
}

# rhigh whose top terminal is centred on y, with a Metal3 feed from x
proc lowpass_resistor {name column y w l from} {
    set base [expr {$y - $l - 0.67}]
    rhigh $name $column $base $w $l
    lowpass_stack [expr {$column + 0.05}] [expr {$y - 0.2}] [expr {$column + 0.45}] [expr {$y + 0.2}] 2 3
    rect metal3 $from [expr {$y - 0.2}] [expr {$column + 0.45}] [expr {$y + 0.2}]
    return $base
}

# The shunt row starts 2.4 um in, so that the mid return sits under the mid pin
# and no wire of mid runs along the core.
proc lowpass_core {bypass_side bypass_fingers bypass_gate shunt_side shunt_fingers shunt_gate} {
    # The kit's cap_cmim cell draws no side under 2 um, so the rows above a capacitor
    # are placed from the side it draws. A smaller side would run its plate into the out strap.
    set cb [expr {max($bypass_side, 2.0) + 1.2}]
    set cs [expr {max($shunt_side, 2.0) + 1.2}]
    set lb [expr {0.51 * $bypass_fingers + 0.3}]
    set ls [expr {0.51 * $shunt_fingers + 0.3}]
    set xs 2.4
    set right [expr {$xs + $ls}]

    set ys 1.65                            ;# shunt switch
    set ysc [expr {$ys + 2.9}]             ;# shunt cap
    set yout [expr {$ysc + $cs + 0.3}]     ;# out strap
    set yb [expr {$yout + 2.45}]           ;# bypass switch
    set ybc [expr {$yb + 2.9}]             ;# bypass cap
    set ym [expr {$ysc + $cs / 2.0}]
    set yfeed [expr {$ys + 4.0}]           ;# bypass return feed
    set top [expr {$ybc + $cb}]

    lassign $shunt_gate shunt_w shunt_l
    set gate_column [expr {$right + 1.0}]
    set shunt_column [expr {$gate_column + $shunt_w + 1.3}]
    set bypass_column [expr {$shunt_column + 1.8}]

    # GROUND RAIL AND SUBSTRATE TAPS
    rect ptap $xs 0 $right 0.6
    rect ptapc [expr {$xs + 0.15}] 0.15 [expr {$right - 0.15}] 0.45
    rect metal1 0 0 $right 1.6
    lowpass_stack $xs 0 $right 1.6 2 5
    rect via1 [expr {$xs + 0.05}] 0.85 [expr {$right - 0.05}] 1.55
    rect metal2 0 0.8 [expr {$xs + 0.5}] 1.6
    rect metal3 $right 0.8 [expr {$bypass_column + 0.45}] 1.6
    pin gnd metal5 $xs 0 $right 1.6

    # SHUNT PATH
    lowpass_comb shunt $xs $ys $shunt_fingers
    cmim shunt_cap $xs $ysc $shunt_side $shunt_side
    rect metal5 $xs [expr {$ys + 2.5}] [expr {$xs + max($cs, $ls)}] [expr {$ysc + 0.5}]
    set half [expr {max($cs / 2.0 - 0.8, 1.2)}]
    pin mid metal6 0 [expr {$ym - $half}] [expr {$xs + 1.8}] [expr {$ym + $half}]

    # MID RETURN
    set base [expr {$ym - 5.67}]
    rhigh return_mid 0.95 $base 0.5 5
    lowpass_stack 0.45 [expr {$ym - 0.75}] 1.95 [expr {$ym + 0.75}] 2 5
    # TopVia1 sits on a fixed grid, so its area must span a full pitch
    rect via5 0.45 [expr {$ym - 0.75}] 1.95 [expr {$ym + 0.75}]
    rect metal2 1.0 0.8 1.4 [expr {max($base + 0.3, 1.0)}]

    # SHUNT GATE AND RETURN
    set base [lowpass_resistor shunt_rg $gate_column [expr {$ys + 1.38}] $shunt_w $shunt_l [expr {$right + 0.3}]]
    rect metal2 [expr {$gate_column + 0.05}] 0 [expr {$gate_column + 0.45}] [expr {$base + 0.3}]
    pin ctl metal2 [expr {$gate_column + 0.05}] 0 [expr {$gate_column + 0.45}] 0.5
    set base [lowpass_resistor return_shunt $shunt_column [expr {$ys + 2.2}] 0.5 0.55 [expr {$right - 0.5}]]
    rect metal2 [expr {$shunt_column + 0.05}] 1.0 [expr {$shunt_column + 0.45}] [expr {$base + 0.3}]
    lowpass_stack [expr {$shunt_column + 0.05}] 0.8 [expr {$shunt_column + 0.45}] 1.6 2 3

    # BYPASS PATH
    # Metal2 and up stay 0.75 um clear of the comb, where they would add to the switch's off capacitance
    rect metal1 0 $yout $lb [expr {$yb - 0.05}]
    lowpass_stack 0 $yout $lb [expr {$yb - 0.8}] 1 5
    pin out metal5 [expr {$lb - 1.0}] $yout $lb [expr {$yb - 0.8}]
    lowpass_comb bypass 0 $yb $bypass_fingers
    cmim bypass_cap 0 $ybc $bypass_side $bypass_side
    rect metal5 0 [expr {$yb + 2.5}] [expr {max($cb, $lb)}] [expr {$ybc + 0.5}]
    if {$lb > $cb} {
        rect metal5 $cb [expr {$yb + 2.5}] $lb $top
    }
    pin bypass metal6 0 [expr {$ybc + 0.8}] 1.8 [expr {$ybc + $cb - 0.8}]

    # BYPASS GATE
    # drawn upwards from the gate pad, so ctl_n leaves by the top edge
    lassign $bypass_gate w l
    set column [expr {$lb + 1.0}]
    rhigh bypass_rg $column [expr {$yb + 1.2}] $w $l
    rect metal2 [expr {$lb + 0.3}] [expr {$yb + 1.2}] [expr {$column + 0.43}] [expr {$yb + 1.56}]
    rect metal2 [expr {$column + 0.05}] [expr {$yb + 1.2 + $l + 0.5}] [expr {$column + 0.45}] $top
    pin ctl_n metal2 [expr {$column + 0.05}] [expr {$top - 0.5}] [expr {$column + 0.45}] $top

    # BYPASS RETURN
    # fed on Metal4 over the gate resistor and down beside the out strap
    set x [expr {$lb + 2.2}]
    rect metal4 [expr {$lb - 0.5}] [expr {$yb + 2.1}] [expr {$x + 0.2}] [expr {$yb + 2.3}]
    rect metal4 $x [expr {$yfeed - 0.1}] [expr {$x + 0.2}] [expr {$yb + 2.3}]
    rect metal4 $x [expr {$yfeed - 0.1}] [expr {$bypass_column + 0.45}] [expr {$yfeed + 0.1}]
    set base [expr {$yfeed - 1.22}]
    rhigh return_bypass $bypass_column $base 0.5 0.55
    lowpass_stack [expr {$bypass_column + 0.05}] [expr {$yfeed - 0.2}] [expr {$bypass_column + 0.45}] [expr {$yfeed + 0.2}] 2 4
    rect metal2 [expr {$bypass_column + 0.05}] 1.0 [expr {$bypass_column + 0.45}] [expr {$base + 0.3}]
    lowpass_stack [expr {$bypass_column + 0.05}] 0.8 [expr {$bypass_column + 0.45}] 1.6 2 3
}

build bit22p5 {
    lowpass_core 9.63 11 {0.5 1.54} 4.89 52 {1 0.6}
}

build bit45 {
    lowpass_core 11.42 18 {0.5 0.88} 5.51 53 {1 0.63}
}

build bit11p25 {
    lowpass_core 12.30 13 {0.5 1.28} 3.05 17 {0.5 0.94}
}


# SWITCH DRIVER
# Source columns carry only Metal1 out to their rail, and drain columns rise or
# drop on Metal2 to the output bus between the rows. The PMOS gates are
# contacted from below, so both gate rows meet in one Metal1 bar.
proc driver_mos {kind name x y fingers} {
    set contacts [expr {$kind eq "sg13_lv_pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    box $x $y $x $y
    magic::gencell sg13g2::$kind $name w 2 l 0.13 nf $fingers {*}$contacts guard 0 viagate 0 viasrc 0
    select clear
}

# inverter with its columns from x; returns the right end of its gate bar
proc driver_inverter {suffix x} {
    driver_mos sg13_lv_nmos n$suffix $x 1.2 4
    driver_mos sg13_lv_pmos p$suffix [expr {$x - 0.31}] 4.2 8
    set right [expr {$x + 0.51 * 8 + 0.3}]

    foreach {count low high} {4 0.9 1.5 8 6.4 6.9} {
        for {set k 1} {$k <= $count} {incr k 2} {
            set xs [expr {$x + 0.51 * $k}]
            rect metal1 $xs $low [expr {$xs + 0.3}] $high
        }
    }
    foreach {count low high} {4 3.2 4.0 8 4.0 4.7} {
        for {set k 0} {$k <= $count} {incr k 2} {
            set xs [expr {$x + 0.51 * $k + 0.05}]
            rect metal2 $xs $low [expr {$xs + 0.2}] $high
        }
    }

    rect metal1 [expr {$x - 0.6}] 3.52 $right 4.43
    rect metal2 [expr {$x + 0.05}] 3.7 [expr {$right - 0.05}] 4.3
    return $right
}

build switch_driver {
    set first 0.6
    set second [expr {$first + 5.78}]
    set right [driver_inverter 2 $second]
    driver_inverter 1 $first
    set edge [expr {$right + 1.0}]

    # GROUND RAIL AND SUBSTRATE TAP
    rect ptap 0 0.1 $edge 0.7
    rect ptapc 0.15 0.25 [expr {$edge - 0.15}] 0.55
    pin gnd metal1 0 0 $edge 1.0

    # GATE RAIL AND WELL TAP
    rect nwell 0 4.2 $edge 8.2
    rect ntap 0.3 6.9 [expr {$edge - 0.3}] 7.7
    rect ntapc 0.45 7.1 [expr {$edge - 0.45}] 7.5
    pin rail metal1 0 6.8 $edge 7.8

    # INPUT AND OUTPUTS
    pin code metal1 0 3.52 1.0 4.43
    rect metal2 $first 3.7 [expr {$second - 0.2}] 4.3
    rect via1 [expr {$second - 0.6}] 3.7 [expr {$second - 0.2}] 4.3
    pin ctl_n metal2 [expr {$second - 1.6}] 3.7 [expr {$second - 0.8}] 4.3
    rect metal2 [expr {$second + 0.05}] 3.7 $edge 4.3
    pin ctl metal2 [expr {$edge - 0.8}] 3.7 $edge 4.3
}


# GATE RAIL
# The resistors and the large cap_cmim plates come from the kit's KLayout PCells,
# because Magic's generators draw no bends and stop at 30 um plates. They are read
# in as fixed cells, so the deck sees the PCell's l, b and ps. Resistors are turned
# to run along x, and the script prints each one's box and Metal1 terminals.
set rail_kit_cells {
import os, sys
root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib

layout = pya.Layout()
layout.dbu = 0.001
resistors = {
    "r_ptat": (1, 279.5, 1), "r_load_low": (1, 122, 15), "r_sum": (1, 68, 0), "r_load_high": (2, 122, 0),
    "r_tail": (1, 200, 0), "r_lift": (1, 19, 0), "r_base": (1, 320, 0),
    "r_bias": (1, 136, 0), "r_filter": (1, 190, 0), "r_zero": (1, 91, 0), "r_top": (2, 3.33, 0), "r_bottom": (2, 40, 0),
}
parts = {f"rppd_{name}": ("rppd", {"w": f"{w}u", "l": f"{l}u", "b": b}) for name, (w, l, b) in resistors.items()}
parts |= {f"cmim_{side}": ("cmim", {"w": f"{side}u", "l": f"{side}u"}) for side in (40, 50, 70)}
metal1 = layout.layer(8, 0)
for name, (device, values) in parts.items():
    variant = layout.create_cell(device, "SG13_dev", values)
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    if device == "rppd":
        cell.transform(pya.Trans(pya.Trans.R270))
        pads = pya.Region(cell.begin_shapes_rec(metal1)).merged()
        boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (pad.bbox() for pad in pads.each()))
        box = cell.bbox()
        numbers = [box.left, box.bottom, box.right, box.top] + [value for pad in boxes for value in pad]
        print(name, " ".join(f"{value / 1000:.3f}" for value in numbers))
layout.write("rail_kit_cells.gds")
}
array set rail_kit {}
foreach line [split [exec python3 - << $rail_kit_cells] "\n"] {
    set rail_kit([lindex $line 0]) [lrange $line 1 end]
}
gds read rail_kit_cells.gds

# One Metal3 bus per net, 0.5 um high on a 1 um pitch unless given wider. Each bus
# is drawn by rail_buses only over the span that its drops use, which keeps the
# long buses from coupling.
proc rail_channel {nets {wide {}}} {
    global rail_bus rail_span rail_bus_top
    array unset rail_bus
    array unset rail_span
    set ::rail_m2 {}
    set y 0.0
    foreach net $nets {
        set height 0.5
        if {[dict exists $wide $net]} {set height [dict get $wide $net]}
        set rail_bus($net) [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + 0.5}]
    }
    set rail_bus_top $y
}

proc rail_bus_y {net} {
    global rail_bus
    return $rail_bus($net)
}

proc rail_use {net x1 x2} {
    global rail_span
    if {[info exists rail_span($net)]} {
        lassign $rail_span($net) low high
        set x1 [expr {min($x1, $low)}]
        set x2 [expr {max($x2, $high)}]
    }
    set rail_span($net) [list $x1 $x2]
}

# the buses, the pins' ones run out to the cell's left edge at x
proc rail_buses {x pins} {
    global rail_span
    foreach net $pins {
        rail_use $net $x [expr {$x + 2.0}]
    }
    foreach net [array names rail_span] {
        lassign $rail_span($net) x1 x2
        lassign [rail_bus_y $net] y1 y2
        rect metal3 $x1 $y1 $x2 $y2
    }
    foreach net $pins {
        lassign [rail_bus_y $net] y1 y2
        pin $net metal3 $x $y1 [expr {$x + 2.0}] $y2
    }
}

# Metal2 from y to the net's bus, with Via2 there
proc rail_drop {net x1 x2 y} {
    global rail_m2
    lassign [rail_bus_y $net] y1 y2
    rail_use $net $x1 $x2
    lappend rail_m2 [list $x1 $x2]
    rect metal2 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
    if {$x2 - $x1 < 0.4} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.2}]
        set x2 [expr {$middle + 0.2}]
    }
    rect via2 $x1 $y1 $x2 [expr {min($y2, $y1 + 0.5)}]
}

# Metal4 from y to the net's bus, with Via3 there
proc rail_spine {net x1 x2 y} {
    lassign [rail_bus_y $net] y1 y2
    rail_use $net $x1 $x2
    rect metal4 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
    rect via3 $x1 $y1 $x2 [expr {min($y2, $y1 + 0.5)}]
}

# via stack, its metals 0.2 um wider than the cuts' area for the endcap rules
proc rail_stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc rail_ptap {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc rail_ntap {x1 y1 x2 y2} {
    rect ntap $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Multi-finger hv MOS with its active area's lower-left corner at (x, y). strips
# holds the net of every source/drain strip from the left, gates the net of every
# finger. Strips drop to the channel on Metal2, gates rise to one Metal3 line per
# net and drop on Metal4 right of the device. Returns the right edge used.
proc rail_fingers {kind name x y w l strips gates} {
    set fingers [llength $gates]
    set pitch [expr {$l + 0.38}]
    set right [expr {$x + $fingers * $pitch + 0.3}]
    set top [expr {$y + $w}]

    # the generator puts the active area 0.18 um above the box for NMOS and 0.62 um in
    # from it for PMOS
    if {$kind eq "pmos"} {
        box [expr {$x - 0.62}] [expr {$y - 0.62}] [expr {$x - 0.62}] [expr {$y - 0.62}]
    } else {
        box $x [expr {$y - 0.18}] $x [expr {$y - 0.18}]
    }
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $fingers topc 1 botc 0 guard 0 viagate 0
    select clear

    # SOURCES AND DRAINS
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + 0.15 + $k * $pitch}]
        rail_drop [lindex $strips $k] [expr {$xs - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
    }

    # GATES
    set lines [lsort -unique $gates]
    set half [expr {min(0.18, ($l - 0.04) / 2.0)}]
    for {set k 0} {$k < $fingers} {incr k} {
        set xg [expr {$x + 0.34 + $k * $pitch + $l / 2.0}]
        set index [lsearch $lines [lindex $gates $k]]
        set yline [expr {$top + 1.3 + 0.9 * $index}]
        rect metal1 [expr {$xg - $half}] [expr {$top + 0.14}] [expr {$xg + $half}] [expr {$top + 0.8}]
        rect via1 [expr {$xg - $half}] [expr {$top + 0.4}] [expr {$xg + $half}] [expr {$top + 0.8}]
        rect metal2 [expr {$xg - $half}] [expr {$top + 0.4}] [expr {$xg + $half}] [expr {$yline + 0.4}]
        rect via2 [expr {$xg - 0.2}] $yline [expr {$xg + 0.2}] [expr {$yline + 0.4}]
    }
    set index 0
    foreach net $lines {
        set yline [expr {$top + 1.3 + 0.9 * $index}]
        set xdrop [expr {$right + 1.0 + 1.0 * $index}]
        rect metal3 $x $yline [expr {$xdrop + 0.4}] [expr {$yline + 0.4}]
        rect via3 $xdrop $yline [expr {$xdrop + 0.4}] [expr {$yline + 0.4}]
        rail_spine $net $xdrop [expr {$xdrop + 0.4}] [expr {$yline + 0.4}]
        incr index
    }

    # BODY TAP
    set ytap [expr {$y - 2.0}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$x - 2.2}] [expr {$ytap - 0.5}] [expr {$right + 0.62}] [expr {$top + 0.62}]
        rail_ntap [expr {$x - 1.8}] $ytap $right [expr {$ytap + 0.8}]
        set bulk vdd
    } else {
        rail_ptap [expr {$x - 1.8}] $ytap $right [expr {$ytap + 0.8}]
        set bulk gnd
    }
    rect via1 [expr {$x - 1.7}] [expr {$ytap + 0.2}] [expr {$x - 1.3}] [expr {$ytap + 0.6}]
    rail_drop $bulk [expr {$x - 1.7}] [expr {$x - 1.3}] [expr {$ytap + 0.6}]
    return [expr {$right + 1.4 + 1.0 * [llength $lines]}]
}

# Pair in two-finger units on a shared source, one outer dummy finger each end
proc rail_pair {kind name x y w l pattern source drains gates} {
    set strips [list $source]
    set fingers [list $source]
    foreach unit [split $pattern ""] {
        set side [expr {$unit eq "A" ? 0 : 1}]
        lappend strips $source [lindex $drains $side]
        lappend fingers [lindex $gates $side] [lindex $gates $side]
    }
    lappend strips $source $source
    lappend fingers $source
    return [rail_fingers $kind $name $x $y $w $l $strips $fingers]
}

# cell read from rail_kit_cells.gds, its origin at (x, y)
proc rail_place {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# whether a Metal2 riser over x1..x2 keeps clear of every drop so far
proc rail_clear {x1 x2} {
    global rail_m2
    foreach span $rail_m2 {
        lassign $span low high
        if {$x1 < $high + 0.35 && $x2 > $low - 0.35} {return 0}
    }
    return 1
}

# Resistors below the channel, one a row from ytop down, each row's left end 3 um
# right of the one above. rows holds resistor and nets. Terminals rise to the
# channel on Metal2, placed last so that each riser can be moved out along its
# Metal1 until it clears the drops from above. Longer resistors go nearer the
# channel, so the risers pass over bodies, never terminals.
proc rail_resistors {x0 ytop rows} {
    global rail_kit
    set y $ytop
    set x $x0
    foreach {name nets} $rows {
        lassign $rail_kit(rppd_$name) bx1 by1 bx2 by2
        set pads [lrange $rail_kit(rppd_$name) 4 end]
        set y [expr {$y - ($by2 - $by1)}]
        set dx [expr {$x - $bx1}]
        set dy [expr {$y - $by1}]
        rail_place rppd_$name $name $dx $dy

        set middle [expr {$dx + ($bx1 + $bx2) / 2.0}]
        set order {}
        foreach {px1 py1 px2 py2} $pads net $nets {
            lappend order [list [expr {$py1 + $dy}] [expr {$px1 + $dx}] [expr {$px2 + $dx}] [expr {$py2 + $dy}] $net]
        }
        set used {left 0 right 0}
        foreach pad [lsort -real -index 0 $order] {
            lassign $pad py1 px1 px2 py2 net
            set side [expr {($px1 + $px2) / 2.0 < $middle ? "left" : "right"}]
            set reach [expr {[dict get $used $side] > 0 ? [dict get $used $side] + 1.4 : 0.6}]
            while 1 {
                if {$side eq "left"} {
                    set vx1 [expr {$px1 - $reach - 0.5}]
                    set vx2 [expr {$px1 - $reach}]
                } else {
                    set vx1 [expr {$px2 + $reach}]
                    set vx2 [expr {$px2 + $reach + 0.5}]
                }
                if {[rail_clear $vx1 $vx2]} break
                set reach [expr {$reach + 0.25}]
            }
            if {$side eq "left"} {
                rect metal1 [expr {$vx1 - 0.1}] $py1 $px2 $py2
            } else {
                rect metal1 $px1 $py1 [expr {$vx2 + 0.1}] $py2
            }
            dict set used $side $reach
            rect via1 $vx1 [expr {$py1 + 0.1}] $vx2 [expr {$py2 - 0.1}]
            rail_drop $net $vx1 $vx2 [expr {$py1 + 0.1}]
        }
        set y [expr {$y - 2.5}]
        set x [expr {$x + 3.0}]
    }
    return $y
}

# MIM plate with its MIM lower-left at (x, y): the top plate's strap and the bottom
# plate's tab both reach stacks below the plate
proc rail_plate {cell name x y side top bottom} {
    if {$cell eq ""} {
        box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x - 0.6}] [expr {$y - 0.6}]
        magic::gencell sg13g2::cap_cmim $name w $side l $side
        select clear
    } else {
        rail_place $cell $name $x $y
    }

    # bottom plate tab
    rect metal5 [expr {$x + 1.0}] [expr {$y - 4.0}] [expr {$x + 3.0}] $y
    rail_stack [expr {$x + 1.0}] [expr {$y - 4.0}] [expr {$x + 3.0}] [expr {$y - 2.6}] 2 5
    rail_drop $bottom [expr {$x + 1.0}] [expr {$x + 3.0}] [expr {$y - 2.6}]

    # top plate strap
    set xs [expr {$x + $side - 3.6}]
    rect metal6 $xs [expr {$y - 5.6}] [expr {$x + $side - 0.6}] [expr {$y + 1.5}]
    rail_stack [expr {$xs + 0.5}] [expr {$y - 5.1}] [expr {$xs + 2.5}] [expr {$y - 3.3}] 2 5
    rect via5 [expr {$xs + 0.5}] [expr {$y - 5.1}] [expr {$xs + 2.5}] [expr {$y - 3.3}]
    rail_drop $top [expr {$xs + 0.5}] [expr {$xs + 2.5}] [expr {$y - 3.3}]
    return [expr {$x + $side + 3.0}]
}

# Kit HBT array: rows of units with their collectors and emitters on Metal3 tracks
# above each row, the bases on one Metal1 line below it. Pattern letters: H high
# side, L low side, D dummy.
proc rail_hbt_array {x0 y0 rows} {
    set pitch 6.7
    set row_pitch 7.11
    set columns [string length [lindex $rows 0]]
    set xlast [expr {$x0 + ($columns - 1) * $pitch}]
    set tracks {coll_high 1.7 coll_low 2.5 emit 3.3 emit_low 4.1}
    set spines {coll_high 0.0 coll_low 0.8 emit 1.6 emit_low 2.4}
    set xspine [expr {$xlast - $pitch + 1.3}]
    set ytop 0

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y [expr {$y0 + $r * $row_pitch}]
        set row [lindex $rows $r]
        set first -1
        set last -1
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + $c * $pitch}]
            set unit [string index $row $c]
            npn q_${r}_$c $x $y
            if {$unit eq "D"} {
                # dummy with collector, base and emitter joined
                rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 1.3}] [expr {$y + 1.25}]
                rect metal1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
                continue
            }
            if {$first < 0} {set first $x}
            set last $x
            set side [expr {$unit eq "H" ? "high" : "low"}]
            set ycoll [expr {$y + [dict get $tracks coll_$side]}]
            set emitter [expr {$unit eq "H" ? "emit" : "emit_low"}]
            set yemit [expr {$y + [dict get $tracks $emitter]}]

            # collector
            rect metal1 [expr {$x + 0.4}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.62}]
            rect via1 [expr {$x + 0.4}] [expr {$y + 1.1}] [expr {$x + 0.925}] [expr {$y + 1.55}]
            rect metal2 [expr {$x + 0.4}] [expr {$y + 1.1}] [expr {$x + 0.925}] [expr {$ycoll + 0.4}]
            rect via2 [expr {$x + 0.4}] $ycoll [expr {$x + 0.925}] [expr {$ycoll + 0.4}]

            # emitter
            rect metal2 [expr {$x - 0.925}] [expr {$y + 0.5}] [expr {$x - 0.4}] [expr {$yemit + 0.4}]
            rect via2 [expr {$x - 0.925}] $yemit [expr {$x - 0.4}] [expr {$yemit + 0.4}]
        }
        if {$first < 0} continue

        # base line and its stack to the base spine
        set xbase [expr {$x0 + 2.4}]
        rect metal1 $xbase [expr {$y - 1.6}] [expr {$last + 0.975}] [expr {$y - 1.02}]
        rail_stack [expr {$xbase + 0.1}] [expr {$y - 1.6}] [expr {$xbase + 0.7}] [expr {$y - 1.02}] 1 4

        # collector and emitter tracks
        dict for {net offset} $tracks {
            set yt [expr {$y + $offset}]
            rect metal3 [expr {$first - 1.0}] $yt [expr {$xspine + 2.9}] [expr {$yt + 0.4}]
            set xs [expr {$xspine + [dict get $spines $net]}]
            rect via3 $xs $yt [expr {$xs + 0.4}] [expr {$yt + 0.4}]
        }
        set ytop [expr {$y + 4.5}]
        set ybase [expr {$y - 1.02}]
    }

    # spines down to the channel
    dict for {net offset} $spines {
        set xs [expr {$xspine + $offset}]
        rail_spine $net $xs [expr {$xs + 0.4}] $ytop
    }
    rail_spine base [expr {$x0 + 2.5}] [expr {$x0 + 3.1}] $ybase

    # DUMMY TIES AND SUBSTRATE TAP
    set ylast [expr {$y0 + ([llength $rows] - 1) * $row_pitch}]
    set ytap [expr {$y0 - 5.5}]
    foreach x [list $x0 $xlast] {
        rect metal1 [expr {$x + 0.6}] [expr {$ytap + 0.4}] [expr {$x + 1.3}] [expr {$ylast + 1.25}]
    }
    rect metal1 [expr {$x0 + 0.6}] [expr {$y0 - 1.6}] [expr {$xlast + 1.3}] [expr {$y0 - 1.26}]
    rect metal1 [expr {$x0 + 0.6}] [expr {$ylast + 1.25}] [expr {$xlast + 1.3}] [expr {$ylast + 1.6}]
    rail_ptap [expr {$x0 - 3.0}] $ytap [expr {$xlast + 3.0}] [expr {$ytap + 0.8}]
    rect via1 [expr {$x0 - 2.9}] [expr {$ytap + 0.2}] [expr {$x0 - 2.5}] [expr {$ytap + 0.6}]
    rail_drop gnd [expr {$x0 - 2.9}] [expr {$x0 - 2.5}] [expr {$ytap + 0.6}]
}

# Kit HBT with its base, emitter and collector dropped to the channel
proc rail_hbt {name x y coll base emit} {
    npn $name $x $y
    rail_drop $emit [expr {$x - 0.925}] [expr {$x - 0.4}] $y

    rect metal1 [expr {$x + 0.5}] [expr {$y - 1.26}] [expr {$x + 1.9}] [expr {$y - 1.02}]
    rect metal1 [expr {$x + 1.3}] [expr {$y - 1.7}] [expr {$x + 1.9}] [expr {$y - 1.02}]
    rect via1 [expr {$x + 1.4}] [expr {$y - 1.6}] [expr {$x + 1.8}] [expr {$y - 1.2}]
    rail_drop $base [expr {$x + 1.4}] [expr {$x + 1.8}] [expr {$y - 1.2}]

    rect metal1 [expr {$x + 0.5}] [expr {$y + 1.01}] [expr {$x + 3.0}] [expr {$y + 1.25}]
    rect metal1 [expr {$x + 2.6}] [expr {$y - 2.0}] [expr {$x + 3.0}] [expr {$y + 1.25}]
    rect via1 [expr {$x + 2.6}] [expr {$y - 1.9}] [expr {$x + 3.0}] [expr {$y - 1.5}]
    rail_drop $coll [expr {$x + 2.6}] [expr {$x + 3.0}] [expr {$y - 1.5}]

    rail_ptap [expr {$x - 3.0}] [expr {$y - 5.5}] [expr {$x + 3.5}] [expr {$y - 4.7}]
    rect via1 [expr {$x - 2.9}] [expr {$y - 5.3}] [expr {$x - 2.5}] [expr {$y - 4.9}]
    rail_drop gnd [expr {$x - 2.9}] [expr {$x - 2.5}] [expr {$y - 4.9}]
    return [expr {$x + 6.0}]
}

build bandgap {
    rail_channel {gnd vdd vref base emit emit_low coll_high coll_low tail amp_diode amp_out kick} {gnd 1.0 vdd 1.0}
    set ydevice [expr {$rail_bus_top + 8.0}]

    # CORE
    # 16 high against 16 low in a common centroid, ringed by dummies
    set rows {DDDDDDDDDD DHLLHHLLHD DLHHLLHHLD DHLLHHLLHD DLHHLLHHLD DDDDDDDDDD}
    rail_hbt_array 4.0 [expr {$ydevice + 3.0}] $rows

    # AMPLIFIER
    set x 78.0
    set x [rail_pair nmos m_in $x $ydevice 8 2 ABBA tail {amp_diode amp_out} {coll_low coll_high}]
    set x [rail_fingers nmos m_kick_sense [expr {$x + 3.0}] $ydevice 2 1 {gnd kick} {vref}]
    set x [rail_fingers nmos m_kick [expr {$x + 3.0}] $ydevice 1 1 {gnd amp_out} {kick}]

    # LOADS, OUTPUT AND PULL-UP
    set x [rail_pair pmos m_load [expr {$x + 3.0}] $ydevice 8 1 AB vdd {amp_diode amp_out} {amp_diode amp_diode}]
    set x [rail_fingers pmos m_out [expr {$x + 3.0}] $ydevice 16 1 {vdd vref vdd vref vdd} {amp_out amp_out amp_out amp_out}]
    set x [rail_fingers pmos m_kick_pullup [expr {$x + 3.0}] $ydevice 0.5 20 {vdd kick} {gnd}]

    # CAPACITORS
    set x [rail_plate "" c_track [expr {$x + 3.0}] [expr {$ydevice + 6.0}] 30 vdd coll_low]
    set x [rail_plate cmim_40 c_miller $x [expr {$ydevice + 6.0}] 40 amp_out vref]

    # RESISTORS
    set rows {
        r_base {base gnd} r_ptat {emit_low emit} r_tail {tail gnd} r_load_low {coll_low vdd}
        r_load_high {coll_high vdd} r_sum {emit gnd} r_lift {base vref}
    }
    rail_resistors 2.0 -3.0 $rows

    # CHANNEL AND PINS
    rail_buses -4.0 {gnd vdd vref}
}

build gate_rail {
    set nets {rail gnd vdd vref sense fb bias_coll bias_emit bias_gate tail vref_filtered amp_out amp_diode zero pass_gate}
    rail_channel $nets {rail 4.0 gnd 2.0 vdd 2.0}
    set ydevice [expr {$rail_bus_top + 8.0}]

    # AMPLIFIER BIAS
    set x [rail_hbt q_bias 6.0 [expr {$ydevice + 3.0}] bias_coll vref bias_emit]
    set x [rail_pair pmos m_bias [expr {$x + 3.0}] $ydevice 4 1 AB vdd {bias_coll bias_gate} {bias_coll bias_coll}]
    set strips [concat [lrepeat 5 gnd tail] gnd bias_gate]
    set x [rail_fingers nmos m_tail [expr {$x + 3.0}] $ydevice 4 2 $strips [lrepeat 11 bias_gate]]

    # ERROR AMPLIFIER
    # A is the feedback side, B the reference side
    set x [rail_pair nmos m_in [expr {$x + 3.0}] $ydevice 10 0.5 ABBA tail {amp_out amp_diode} {fb vref_filtered}]
    set x [rail_pair pmos m_load [expr {$x + 3.0}] $ydevice 4 0.5 AB vdd {amp_diode amp_out} {amp_diode amp_diode}]

    # GATE DRIVER AND PASS DEVICE
    set x [rail_fingers nmos m_drive [expr {$x + 3.0}] $ydevice 5 0.45 {gnd pass_gate gnd} {amp_out amp_out}]
    set strips [concat [lrepeat 4 vdd pass_gate] [lrepeat 20 vdd rail] vdd]
    set x [rail_fingers pmos m_pass [expr {$x + 3.0}] $ydevice 5 0.45 $strips [lrepeat 48 pass_gate]]

    # FILTER AND ZERO CAPACITORS
    set x [rail_plate cmim_40 c_filter [expr {$x + 3.0}] [expr {$ydevice + 6.0}] 40 vref_filtered gnd]
    set x [rail_plate cmim_50 c_zero $x [expr {$ydevice + 6.0}] 50 zero gnd]

    # RESISTORS
    set rows {
        r_filter {vref vref_filtered} r_bias {bias_emit gnd} r_zero {amp_out zero}
        r_bottom {sense gnd} r_top {rail sense}
    }
    set ybank [expr {[rail_resistors 2.0 -3.0 $rows] - 4.0}]

    # DECOUPLING BANK
    # Five columns of four plates. Bottom plates abut into one Metal5 sheet on gnd,
    # top plates are bridged on TopMetal1 to the rail.
    set pitch 71.2
    for {set c 0} {$c < 5} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            set xb [expr {$c * $pitch}]
            set yb [expr {$ybank - 70.6 - $r * $pitch}]
            rail_place cmim_70 bank_${c}_$r $xb $yb
            if {$c < 4} {
                rect metal6 [expr {$xb + 60.0}] [expr {$yb + 30.0}] [expr {$xb + $pitch + 10.0}] [expr {$yb + 40.0}]
            }
            if {$r < 3} {
                rect metal6 [expr {$xb + 30.0}] [expr {$yb - $pitch + 60.0}] [expr {$xb + 40.0}] [expr {$yb + 10.0}]
            }
        }

        # rail strap up to the rail bus and gnd tab up to the gnd bus
        set xb [expr {$c * $pitch}]
        lassign [rail_bus_y rail] y1 y2
        rect metal6 [expr {$xb + 31.0}] [expr {$ybank - 1.5}] [expr {$xb + 59.0}] [expr {$y2 - 0.1}]
        rail_stack [expr {$xb + 32.0}] [expr {$y1 + 0.2}] [expr {$xb + 58.0}] [expr {$y2 - 0.2}] 3 5
        rail_use rail [expr {$xb + 32.0}] [expr {$xb + 58.0}]
        rect via5 [expr {$xb + 32.0}] [expr {$y1 + 0.2}] [expr {$xb + 58.0}] [expr {$y2 - 0.2}]
        lassign [rail_bus_y gnd] y1 y2
        rect metal5 [expr {$xb + 10.0}] [expr {$ybank - 0.2}] [expr {$xb + 18.0}] $y2
        rail_stack [expr {$xb + 10.0}] $y1 [expr {$xb + 18.0}] $y2 3 5
        rail_use gnd [expr {$xb + 10.0}] [expr {$xb + 18.0}]
    }

    # CHANNEL AND PINS
    rail_buses -4.0 {rail gnd vdd vref sense fb}
}

quit -noprompt
