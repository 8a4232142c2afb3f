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
# capacitance off the comb.
proc hilo_comb {name x y fingers gates_below low high} {
    set width [expr {$fingers * 0.51 + 0.3}]
    if {$::hilo_flip} {
        set x [expr {$::hilo_span - $x - $width}]
    }
    box $x $y $x $y
    if {$gates_below} {
        magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf $fingers topc 0 botc 1 guard 0 viagate 0 viadrn +30 viasrc -30
        set strip_low [expr {$y + 0.4}]
        set strip_high [expr {$y + 1.34}]
        set gate [expr {$y + 0.07}]
    } else {
        magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf $fingers topc 1 botc 0 guard 0 viagate 0 viadrn +30 viasrc -30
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
    hilo_stack 0 3.5 $end 5.5 3 5
    hilo_stack 0 12.5 $end 15.5 3 5
    hilo_stack 0 22.5 $end 24.5 3 5
    hilo_stack 0 3.5 2.2 24.5 3 5
    set a [hilo_x 0]
    set b [hilo_x 1.0]
    pin $side metal3 [expr {min($a, $b)}] 3.5 [expr {max($a, $b)}] 24.5

    # HIGH-PASS SWITCH
    hilo_comb x${hp}_a $xl 5.8 $first 1 5.5 7.5
    hilo_comb x${hp}_b $xl 10.8 $second 0 10.5 12.5
    hilo_stack [expr {$xl - 0.3}] 7.5 [expr {$end + 2.6}] 10.5 3 5

    # LOW-PASS SWITCH
    hilo_comb x${lp}_a $xl 15.8 $first 1 15.5 17.5
    hilo_comb x${lp}_b $xl 20.8 $second 0 20.5 22.5
    hilo_stack [expr {$xl - 0.3}] 17.5 [expr {$end + 2.6}] 20.5 3 5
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
    set xc [expr {$xm + $ph + 2.84}]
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

    # LOW-PASS CAPACITOR
    set xlp [expr {$xm + $ph + 1.42 - $pl / 2}]
    cmim xlp_cap $xlp $ylp $lp_cap $lp_cap
    set xcentre [expr {$xlp + $pl / 2}]
    rect metal6 [expr {$xcentre - 1.0}] [expr {$ylp + $pl - 1.0}] [expr {$xcentre + 1.0}] $top
    pin lp_mid metal6 [expr {$xcentre - 1.0}] [expr {$top - 1.0}] [expr {$xcentre + 1.0}] $top

    # bottom plate to the rail
    rect metal5 [expr {$xm + 2.8}] $ylp $xlp [expr {$ylp + 1.4}]
    hilo_stack [expr {$xm + 2.9}] [expr {$ylp + 0.2}] [expr {$xm + 3.9}] [expr {$ylp + 1.2}] 1 5
    rect metal1 [expr {$xm + 2.9}] 0 [expr {$xm + 3.9}] [expr {$ylp + 1.2}]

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
    hilo_core {41 41} 0.62 6.06 5.78
}

build bit90 {
    hilo_core {33 32} 0.8 8.15 5.41
}



# LOW-PASS T BITS


# SWITCH DRIVER


# GATE RAIL


quit -noprompt
