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

proc rppd {name x y w l} {
    box $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l b 0 guard 0 bar 0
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

# COMMON-EMITTER STAGES
proc stage_core {units rload_l rfeed_l} {
    set pitch 5.8            ;# neighbours share a substrate ring side
    set column_pitch 1.2     ;# base resistors
    set xfirst [expr {($units - 1) * $column_pitch + 4.5}]
    set xlast [expr {$xfirst + ($units - 1) * $pitch}]
    set xright [expr {$xlast + 3.35 + 1.0}]
    set xedge [expr {$xright + 8.2}]
    set xcap [expr {$xright - 25.2}]
    set ycap 3.6
    set top [expr {$ycap + 21.2}]

    # AMPLIFIER UNITS
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$xfirst + $i * $pitch}]
        npn q[expr {$i + 1}] $x 0
        rect metal2 [expr {$x - 0.925}] -2.6 [expr {$x + 0.925}] -0.785
    }

    # EMITTER BUS
    rect metal2 [expr {$xfirst - 3.0}] -5.0 [expr {$xlast + 3.0}] -2.6
    pin emit metal2 [expr {$xfirst - 3.0}] -5.0 [expr {$xlast + 3.0}] -4.0

    # BASE BUS
    rect metal1 -0.5 -2.5 [expr {$xlast + 0.975}] -1.02
    pin base metal1 -0.5 -2.5 0.5 -1.02

    # COLLECTOR BUS
    rect metal1 [expr {$xfirst - 0.925}] 1.01 $xedge 2.5
    # stop short of rload, whose own Via1 array would clash with this one
    rect via1 [expr {$xfirst - 0.8}] 1.25 [expr {$xright - 0.3}] 2.4
    rect metal2 [expr {$xfirst - 0.8}] 1.25 $xedge 2.5
    pin coll metal2 [expr {$xedge - 1.0}] 1.25 $xedge 2.5

    # BASE RESISTORS
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$i * $column_pitch}]
        rppd rb[expr {$i + 1}] $x -1.4 0.5 11.3
        # the bare terminal is below the Metal2 minimum area
        rect metal2 [expr {$x + 0.07}] -1.8 [expr {$x + 0.43}] -1.025
    }
    rect metal2 0 10.385 [expr {($units - 1) * $column_pitch + 0.5}] 10.9
    rect metal2 0 10.385 1.0 $top
    pin bias metal2 0 [expr {$top - 1.0}] 1.0 $top

    # SUBSTRATE TAP AND BYPASS GROUND
    rect psd [expr {$xfirst - 3.15}] 4.2 [expr {$xright - 4.5}] 5.0
    rect psc [expr {$xfirst - 3.0}] 4.35 [expr {$xright - 4.65}] 4.85
    rect metal1 [expr {$xfirst - 3.15}] 4.2 [expr {$xright - 4.5}] 5.0
    rect metal5 [expr {$xfirst - 2.5}] 4.2 [expr {$xcap + 1.0}] 5.0
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$xfirst - 2.5}] 4.2 [expr {$xfirst - 0.3}] 5.0
    }

    # BYPASS CAPACITOR
    cmim cfeed $xcap $ycap 20 20
    pin gnd metal5 $xcap [expr {$top - 0.6}] [expr {$xcap + 21.2}] $top

    # LOAD DAMPING
    rppd rload $xright 2.1 1 $rload_l

    # COLLECTOR FEED
    set yfeed [expr {2.1 + $rload_l + 0.86 + 0.7}]
    set yvdd [expr {$yfeed + $rfeed_l + 0.485}]
    rppd rfeed $xright $yfeed 8 $rfeed_l
    rect metal2 [expr {$xright + 5.93}] $yvdd [expr {$xright + 7.93}] $top
    pin vdd metal2 [expr {$xright + 5.93}] [expr {$top - 1.0}] [expr {$xright + 7.93}] $top

    # FEED NODE
    set ynode [expr {2.1 + $rload_l + 0.445}]
    rect metal2 [expr {$xright - 3.3}] $ynode $xedge [expr {$yfeed + 0.375}]
    pin feed metal2 [expr {$xedge - 1.0}] $ynode $xedge [expr {$yfeed + 0.375}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$xright - 3.3}] $ynode [expr {$xright - 0.6}] [expr {$ynode + 2.6}]
    }
    rect via5 [expr {$xright - 3.3}] $ynode [expr {$xright - 0.6}] [expr {$ynode + 2.6}]
    # TopMetal1 must enclose TopVia1 by 0.42 um
    rect metal6 [expr {$xcap + 20.0}] [expr {$ynode - 0.45}] [expr {$xright - 0.15}] [expr {$ynode + 3.05}]
}

build vga_input {
    stage_core 4 1.42 4.35
}

build vga_output {
    stage_core 5 1.5 3.2
}

# CASCODE
# via stack over one rectangle
proc vga_tune_stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

build vga_tune {
    set pitch 6.7    ;# pSD rings abut
    set rowcb 7.11   ;# CB row origin, pSD rings abut
    set last [expr {7 * $pitch}]    ;# last unit origin

    # AMPLIFIER UNITS
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$k * $pitch}]
        npn ce[expr {$k + 1}] $x 0
        npn cb[expr {$k + 1}] $x $rowcb

        # mid, CE collector up to CB emitter; its Metal2 starts 0.24 um above
        # the CE emitter's (top at 0.77), the kit's M2.e space for two 1.85 um
        # wide lines side by side over 1.85 um
        rect metal1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 2.6
        rect metal2 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 6.5
        rect via1 [expr {$x - 0.8}] 1.06 [expr {$x + 0.8}] 2.5

        # emit, CE emitter down to the bus
        rect metal2 [expr {$x - 0.925}] -3.9 [expr {$x + 0.925}] -0.785
    }

    # MID BUS
    rect metal2 -0.925 1.2 [expr {$last + 0.925}] 2.6

    # BASE BUS
    rect metal1 -9.5 -2.2 [expr {$last + 0.975}] -1.02
    pin base metal1 -9.5 -2.2 -8.9 -1.02

    # EMITTER BUS
    pin emit metal2 -3.35 -5.8 [expr {$last + 3.35}] -3.8

    # CB BASE BUS
    rect metal1 -5.5 5.49 [expr {$last + 0.975}] 6.09

    # COLLECTOR BUS
    rect metal1 -3.0 8.12 [expr {$last + 6.1}] 9.6
    rect metal2 -3.0 8.12 [expr {$last + 6.1}] 9.6
    rect via1 -2.9 8.3 [expr {$last + 5.9}] 9.4
    pin coll metal2 [expr {$last + 5.5}] 8.12 [expr {$last + 6.1}] 9.6

    # CX AND DAMPING RESISTOR
    # The top plate is reached from a stack beside the bottom plate, because Via4
    # must stay 0.81 um clear of the MIM.
    cmim cx -9.2 3.8 2.2 2.2
    vga_tune_stack -5.5 5.09 -4.68 5.91 2 5
    rect via1 -5.29 5.3 -4.89 5.7
    rect via5 -5.4 5.19 -4.78 5.81
    rect metal6 -8.4 4.68 -4.4 6.32
    rppd rdamp -5.35 6.6 0.5 1.65
    rect metal2 -5.28 5.5 -4.92 6.975
    rect metal2 -5.28 8.735 -4.92 32.0
    pin vcas metal2 -5.5 31.0 -4.7 32.0

    # SUBSTRATE TAP
    rect metal1 -9.2 0.6 -6.0 2.9
    rect ptap -9.2 0.6 -6.0 1.4
    rect ptapc -9.0 0.8 -6.2 1.2
    vga_tune_stack -9.2 1.9 -6.0 2.9 1 5
    rect metal5 -9.2 1.9 -6.0 3.8

    # GROUND
    rect metal5 -9.2 7.2 -7.6 32.0
    rect metal5 -9.2 30.8 33.2 32.0
    pin gnd metal5 -9.2 30.8 -7.6 32.0

    # BASE RESISTORS
    for {set k 0} {$k < 8} {incr k} {
        rppd rb[expr {$k + 1}] [expr {2.0 + 1.3 * $k}] 13.0 0.5 11.3
    }
    rect metal2 2.07 12.6 11.53 13.375
    rect metal2 2.07 24.785 11.53 25.6
    rect metal2 6.0 25.6 7.0 32.0
    pin bias metal2 6.0 31.0 7.5 32.0
    rect metal2 -4.2 12.6 2.5 13.1
    rect metal2 -4.2 -2.2 -3.7 13.1
    rect via1 -4.15 -2.15 -3.75 -1.07

    # LOAD DAMPING AND COLLECTOR FEED
    rppd rload 51.8 11.6 1 1.31
    rect metal2 51.87 9.5 52.73 11.975
    rppd rfeed 35.0 11.6 16 1
    rect metal2 33.6 13.085 52.73 14.0
    rect metal3 38.0 11.605 43.0 11.975
    rect via2 38.05 11.61 42.95 11.97
    rect metal3 40.0 11.605 41.6 32.0
    pin vdd metal3 40.0 31.0 41.6 32.0

    # FEED CAPACITOR
    cmim cfeed 12.0 10.3 20 20
    vga_tune_stack 33.6 12.3 34.6 14.4 2 5
    rect via5 33.7 12.4 34.5 14.3
    rect metal6 31.0 11.9 35.0 14.8
    pin feed metal6 20.0 30.0 22.0 32.0
}

# BIAS
# The generator puts the cell's lower-left corner at the box, so the box is
# offset to centre the unit on x.
proc vga_bias_pmos {name x} {
    box [expr {$x - 0.9}] -2.405 [expr {$x - 0.9}] -2.405
    magic::gencell sg13g2::sg13_lv_pmos $name w 4 l 0.5 nf 1 topc 1 botc 0 guard 0 viagate 0
    select clear
}

proc vga_bias_via {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

build vga_bias {
    # MIRROR ROWS
    # d dummy, r Xp0, i Xpin, o Xpout, b Xpbl, v Xpv, x Xpt
    set row "doioioiooioiooioioirrboioiooioiooioioiod"
    append row "dxxxxxxvvxxxxxxd"
    set pitch 1.6
    set first 2.0
    set bus [dict create t -3.3 x -3.3 i -4.3 o -5.3 r -6.3 v -7.3 b -8.3]
    set right 95.0

    rect nwell 0.8 -2.9 [expr {$first + 55 * $pitch + 1.2}] 4.3
    for {set k 0} {$k < [string length $row]} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set unit [string index $row $k]
        vga_bias_pmos p$k $x

        # source up to the vdd rail
        rect metal2 [expr {$x + 0.34}] 1.8 [expr {$x + 0.54}] 3.0

        if {$unit eq "d"} {
            # dummy tied to vdd
            rect metal2 [expr {$x - 0.54}] 1.8 [expr {$x - 0.34}] 3.0
            rect metal1 [expr {$x - 0.215}] 2.02 [expr {$x + 0.59}] 2.23
            rect metal1 [expr {$x + 0.29}] 1.8 [expr {$x + 0.59}] 2.23
            continue
        }

        # drain down to its bus
        set y [dict get $bus $unit]
        rect metal2 [expr {$x - 0.54}] [expr {$y - 0.2}] [expr {$x - 0.34}] -2.0
        vga_bias_via via2 [expr {$x - 0.64}] [expr {$y - 0.2}] [expr {$x - 0.24}] [expr {$y + 0.2}]

        if {$unit eq "r" || $unit eq "v"} {
            rect metal1 [expr {$x - 0.59}] 1.8 [expr {$x - 0.29}] 2.23
        }
    }

    # GATE LINES
    rect metal1 [expr {$first + $pitch - 0.215}] 2.02 [expr {$first + 38 * $pitch + 0.215}] 2.23
    rect metal1 [expr {$first + 41 * $pitch - 0.215}] 2.02 [expr {$first + 54 * $pitch + 0.215}] 2.23

    # VDD RAIL AND WELL TAPS
    rect metal2 0.5 2.6 $right 3.6
    rect metal1 0.5 2.6 [expr {$first + 55 * $pitch + 0.8}] 3.6
    rect ntapc 1.2 2.9 [expr {$first + 55 * $pitch + 0.4}] 3.3
    rect via1 1.2 2.9 [expr {$first + 55 * $pitch + 0.4}] 3.3
    pin vdd metal2 0.5 3.2 $right 3.6

    # DRAIN BUSES
    foreach {name y} {bias_tune -3.3 bias_in -4.3 bias_out -5.3} {
        rect metal3 0.5 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        pin $name metal3 [expr {$right - 1}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    rect metal3 0.5 -6.55 70 -6.05
    rect metal3 70.0 -7.55 [expr {$first + 55 * $pitch}] -7.05
    rect metal3 34.5 -8.55 85.5 -8.05

    # CASCODE TOP RESISTOR
    rppd rcas 93.0 -1.0 0.5 2.6
    rect metal2 93.0 2.0 93.5 3.6
    vga_bias_via {via2 via3} 92.9 -1.1 93.6 -0.5
    rect metal4 92.9 -22.0 93.6 -0.5

    # HBT ROW
    # Every riser from this row sits 0.3 um right of a PMOS drain strip on the
    # 1.6 um pitch, so it clears the drain extensions on metal2.
    set yn -13.0
    set mirror {q1 5.5 q0 13.5 qcas 21.5}
    set reference {qin 32.7 i qout 43.9 o qtune 55.1 t}
    foreach {name x} $mirror {
        npn $name $x $yn
    }
    foreach {name x unit} $reference {
        npn $name $x $yn
    }

    # emitters to ground, on to the bleed mirror
    rect metal2 1.0 [expr {$yn - 0.7}] 89.6 [expr {$yn + 0.7}]

    # collector stubs on metal2
    foreach x {5.5 21.5 32.7 43.9 55.1} {
        rect metal1 [expr {$x - 0.3}] [expr {$yn + 1.0}] [expr {$x + 0.3}] [expr {$yn + 1.7}]
        vga_bias_via via1 [expr {$x - 0.3}] [expr {$yn + 1.2}] [expr {$x + 0.3}] [expr {$yn + 1.7}]
    }

    # q0 diode and iref line
    rect metal1 14.4 [expr {$yn - 1.26}] 15.0 [expr {$yn + 1.25}]
    foreach {name x} $mirror {
        rect metal1 [expr {$x - 0.3}] [expr {$yn - 4.0}] [expr {$x + 0.3}] [expr {$yn - 1.1}]
    }
    rect metal1 0 [expr {$yn - 4.0}] 21.8 [expr {$yn - 3.6}]
    pin iref metal1 0 [expr {$yn - 4.0}] 1.0 [expr {$yn - 3.6}]

    # q1 collector to pgate
    rect metal2 5.2 [expr {$yn + 1.2}] 5.8 -6.1
    vga_bias_via via2 5.2 -6.5 5.8 -6.1

    # REFERENCE UNITS
    foreach {name x unit} $reference {
        set y [dict get $bus $unit]
        rect metal2 [expr {$x - 0.2}] [expr {$yn + 1.2}] [expr {$x + 0.2}] $y
        vga_bias_via via2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]

        set xr [expr {$x + 4.5}]
        rppd rb$name $xr -21.5 0.5 11.3
        rect metal2 [expr {$xr + 0.07}] -9.8 [expr {$xr + 0.43}] $y
        vga_bias_via via2 $xr [expr {$y - 0.2}] [expr {$xr + 0.5}] [expr {$y + 0.2}]
        rect metal2 [expr {$x - 0.3}] -21.5 [expr {$xr + 0.43}] -21.1
        vga_bias_via via1 [expr {$x - 0.3}] -21.5 [expr {$x + 0.3}] -21.0
        rect metal1 [expr {$x - 0.3}] -21.5 [expr {$x + 0.3}] [expr {$yn - 1.1}]
    }

    # CASCODE SINK
    rppd rsink 26.0 -21.5 0.5 9.35
    rect metal2 21.2 -11.7 26.43 -11.3
    rect metal2 21.2 [expr {$yn + 1.2}] 21.8 -11.3
    vga_bias_via via2 25.95 -21.55 26.55 -21.05
    rect metal3 25.95 -21.55 $right -21.05
    vga_bias_via via3 92.9 -21.55 93.6 -21.05
    pin vcas metal3 [expr {$right - 1}] -21.55 $right -21.05

    # VCTRL TO CURRENT
    box 2.97 -23.275 2.97 -23.275
    magic::gencell sg13g2::sg13_lv_nmos mv w 4 l 0.5 nf 2 topc 1 botc 0 guard 0 viagate 0
    select clear
    rect metal1 3.345 -18.98 4.655 -18.77
    rect metal1 0 -18.98 3.345 -18.77
    pin vctrl metal1 0 -18.98 1.0 -18.77
    rect metal2 3.02 -23.7 3.22 -23.0
    rect metal2 4.78 -23.7 4.98 -23.0
    rect metal2 3.02 -23.7 4.98 -23.3
    vga_bias_via {via2 via3} 2.9 -23.8 3.5 -23.2
    rect metal4 2.9 -23.8 3.5 -20.0
    vga_bias_via via3 2.9 -20.5 3.5 -20.0
    rect metal3 2.9 -20.5 76.0 -20.0
    rhigh rv 8.0 -24.23 1 5.6
    rect metal2 3.9 -19.2 4.1 -17.8
    rect metal2 3.9 -18.4 8.93 -17.8

    # VCTRL CASCODE
    box 69.0 -19.9 69.0 -19.9
    magic::gencell sg13g2::sg13_hv_nmos mc w 4 l 0.45 nf 8 topc 1 botc 0 guard 0 viagate 0
    select clear
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {69.0 + 0.83 * $k}]
        if {$k % 2} {
            rect metal2 [expr {$x + 0.05}] -15.8 [expr {$x + 0.25}] -14.3
            rect via2 [expr {$x - 0.1}] -14.9 [expr {$x + 0.4}] -14.3
        } else {
            rect metal2 [expr {$x + 0.05}] -20.0 [expr {$x + 0.25}] -19.6
        }
    }
    rect via2 69.05 -20.5 75.89 -20.0
    rect metal3 69.73 -14.9 75.21 -14.3
    vga_bias_via via3 72.2 -14.9 72.8 -14.3
    rect metal4 72.2 -14.9 72.8 -7.05
    vga_bias_via via3 72.2 -7.55 72.8 -7.05
    rect metal1 69.36 -15.58 92.2 -15.42
    vga_bias_via via1 91.7 -15.8 92.2 -15.3
    rect metal2 91.7 -15.8 92.2 3.0

    # BLEED MIRROR
    box 63.0 -11.6 63.0 -11.6
    magic::gencell sg13g2::sg13_lv_nmos nbl w 0.5 l 4 nf 6 topc 1 botc 0 guard 0 viagate 0
    select clear
    rect metal1 63.36 -10.78 89.22 -10.38
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {63.0 + 4.38 * $k}]
        if {$k % 2} {
            rect metal2 [expr {$x + 0.05}] -11.0 [expr {$x + 0.25}] -8.05
            rect via1 [expr {$x - 0.05}] -10.78 [expr {$x + 0.35}] -10.38
            rect via2 [expr {$x - 0.15}] -8.55 [expr {$x + 0.45}] -8.05
        } else {
            rect metal2 [expr {$x + 0.05}] -12.4 [expr {$x + 0.25}] -11.3
        }
    }
    box 62.5 -16.5 62.5 -16.5
    magic::gencell sg13g2::sg13_lv_nmos nbo w 0.5 l 4 nf 1 topc 1 botc 0 guard 0 viagate 0
    select clear
    rect metal2 62.55 -15.9 62.75 -12.4
    rect metal2 66.93 -20.0 67.13 -16.2
    rect via2 66.78 -20.5 67.28 -20.0
    rect metal1 64.35 -15.68 64.85 -15.1
    vga_bias_via {via1 via2} 64.35 -15.6 64.85 -15.1
    rect metal3 64.35 -15.6 64.85 -8.05
    rect ptap 62.0 -13.5 89.0 -12.5
    rect ptapc 62.3 -13.2 88.7 -12.8
    foreach x {65 75 85} {
        vga_bias_via via1 $x -13.2 [expr {$x + 1}] -12.8
    }

    # CAPACITORS
    set yc -35.4
    foreach {name x y} [list cin 12.0 -4.3 cout 35.0 -5.3 ctune 58.0 -3.3 ccas 81.0 {}] {
        cmim $name [expr {$x - 10.6}] [expr {$yc - 10.6}] 20 20
        rect metal6 [expr {$x - 1}] [expr {$yc + 9}] [expr {$x + 1}] [expr {$yc + 13.0}]
        vga_bias_via {via5 via4 via3} [expr {$x - 0.5}] [expr {$yc + 11.6}] [expr {$x + 0.5}] [expr {$yc + 12.4}]
        if {$y eq ""} {
            rect metal3 [expr {$x - 0.5}] [expr {$yc + 11.6}] [expr {$x + 0.5}] -21.05
        } else {
            rect metal4 [expr {$x - 0.5}] [expr {$yc + 11.6}] [expr {$x + 0.5}] [expr {$y + 0.25}]
            vga_bias_via via3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
        }
    }
    rect metal5 1.0 [expr {$yc - 12.5}] 92.0 [expr {$yc - 10.4}]

    # GROUND AND SUBSTRATE TAPS
    rect metal1 0.5 -48.2 $right -46.6
    rect metal2 0.5 -48.2 $right -46.6
    rect ptapc 1.0 -47.6 [expr {$right - 0.5}] -47.2
    foreach x {5 30 55 80} {
        vga_bias_via {via1 via2 via3 via4} $x -47.9 [expr {$x + 2}] -47.0
    }
    pin gnd metal2 0.5 -48.2 $right -47.8
    rect metal2 1.0 -46.6 2.0 [expr {$yn + 0.7}]
    rect ptap 0.9 -22.3 2.1 -19.7
    rect ptapc 1.2 -22.0 1.8 -20.0
    vga_bias_via via1 1.2 -22.0 1.8 -20.0
    rect metal2 8.07 -46.6 8.93 -23.855
}

quit -noprompt
