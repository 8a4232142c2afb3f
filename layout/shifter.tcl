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


# SWITCH DRIVER


# GATE RAIL


quit -noprompt
