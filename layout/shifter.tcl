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
    magic::gencell sg13g2::$kind $name w $w l $l nf $fingers topc 1 botc 0 guard 0 viagate 0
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
    set cb [expr {$bypass_side + 1.2}]
    set cs [expr {$shunt_side + 1.2}]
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
    lowpass_core 6.46 15 {0.5 1.09} 4.66 21 {0.5 0.74}
}

build bit45 {
    lowpass_core 5.15 22 {0.5 0.7} 5.33 35 {1 1}
}

build bit11p25 {
    lowpass_core 9.11 20 {0.5 0.78} 2.49 41 {1 0.84}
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


quit -noprompt
