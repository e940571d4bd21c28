# HELPERS

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {w 0.38}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.38}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via1 pads stay narrow in x so that a via fits on one stripe of a single-finger device.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc stack {x y from to} {
    set steps {1 via1 2 via2 3 via3}
    for {set level $from} {$level < $to} {incr level} {
        [dict get $steps $level] $x $y
    }
}

proc device {name gen x y args} {
    global cells
    set key [list $gen {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$gen {*}$args]
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
}

proc flipped {name gen x y args} {
    global cells
    set key [list $gen {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$gen {*}$args]
    }
    box values 0 0 0 0
    getcell $cells($key) h child 0 0 parent ${x}um ${y}um
    identify $name
}

# Substrate tap strip with li and metal1 over its contacts
proc ptap {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect psd [expr {$x1 - 0.14}] [expr {$y1 - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    rect psc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

proc ntap {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect nsd [expr {$x1 - 0.14}] [expr {$y1 - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    rect nsc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

proc ring {x1 y1 x2 y2} {
    ptap [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
    ptap [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    ptap [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
    ptap [expr {$x2 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
}

# Multi-finger device at (x, y). Its gate pads alternate top and bottom, so they are
# tied by a metal1 loop on side s (-1 left, 1 right), where the gate via sits.
proc pairdev {name gen x y s pad args} {
    if {$s < 0} {
        device $name $gen $x $y {*}$args
    } else {
        flipped $name $gen $x $y {*}$args
    }
    set extra [expr {([dict get $args nf] - 2) * 0.24}]
    set inner [expr {$x + $s * (0.82 + $extra)}]
    set outer [expr {$x + $s * (1.06 + $extra)}]
    set top [expr {$pad + 0.23}]
    rect metal1 $outer [expr {$y + $pad}] [expr {$x - $s * (0.385 + $extra)}] [expr {$y + $top}]
    rect metal1 $outer [expr {$y - $top}] [expr {$x + $s * (0.095 - $extra)}] [expr {$y - $pad}]
    rect metal1 $inner [expr {$y - $top}] $outer [expr {$y + $top}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# CELL

load scl_div2
box values 0 0 0 0
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set hipo sky130_fd_pr__res_high_po_0p35
set lopo sky130_fd_pr__res_high_po_1p41
set mim sky130_fd_pr__cap_mim_m3_1
set pair {w 4 l 0.15 nf 2 guard 0}

# BIAS ROW
device xmref $nmos 0 20 w 2 l 0.5 nf 1 guard 0
device xmbs $nmos -2 20 w 2 l 0.5 nf 1 guard 0
device xmoff $nmos 2 20 w 1 l 0.15 nf 1 guard 0
rect metal1 0.2 20.9 0.51 21.39
rect metal1 -2.23 21.16 0.23 21.39
rect metal1 -1.49 19.885 -0.51 20.115
rect metal1 0.51 19.885 1.665 20.115
rect metal1 1.855 18.7 2.145 19.34
rect metal1 1.855 20.66 2.145 21.02
vwire metal1 0 17.66 18.84 0.23
via1 -0.395 20
via1 2.22 20
hwire metal2 20 -4.75 4.75
via1 -4.75 20
via1 4.75 20

# ibias down to the slave tail
stack -3.6 17.78 1 3
vwire metal3 -3.6 -12.22 17.78
stack -3.6 -12.22 1 3

# power-down pull-down of the mirror gate
# The riser leaves metal3 below the clock bias cap, which keeps unrelated metal3 1.34 um from its plate.
via1 2.0 18.85
hwire metal2 18.85 2.0 4.3
stack 4.3 18.85 2 4
hwire metal4 18.85 4.3 5.55 0.4
vwire metal4 5.35 12.9 19.05 0.4
via3 5.35 12.9
vwire metal3 5.35 -30.5 12.9
via2 5.35 -30.5

# pb towards the clock bias pfets
via1 -2.395 20.6
hwire metal2 20.6 -2.395 -5.35
vwire metal2 -5.35 20.6 21.0

# TAILS, CLOCK PAIRS AND LATCHES
# Each latch is drawn from its outer end (y0) towards the axis in direction v, tail first,
# so the two track and hold quads meet in the middle and the links between them stay short.
proc latch {y0 v trackleft names} {
    global nmos lopo pair
    lassign $names ktL ktR dtL dtR dhL dhR tail rlL rlR

    # Drains are wired on the axis side of each pair and sources on the far side, so the
    # metal1 of each strip stops short of the metal2 rows it does not meet.
    if {$v < 0} {
        set fingers [concat $pair viadrn +55 viasrc -40]
    } else {
        set fingers [concat $pair viadrn -55 viasrc +40]
    }
    set yt [expr {$y0 + $v * 5.0}]
    set yk [expr {$y0 + $v * 11.5}]
    set yp [expr {$y0 + $v * 17.0}]

    # tail
    device $tail $nmos 0 $yt w 5 l 0.5 nf 10 guard 0
    foreach side {1 -1} {
        rect metal1 -3.785 [expr {$yt + $side * 2.66}] 3.785 [expr {$yt + $side * 2.89}]
    }
    set ys [expr {$yt + $v * 1.5}]
    hwire metal2 $ys -3.16 3.16
    foreach x {0 1.58 -1.58 3.16 -3.16} {via1 $x $ys}
    set yv [expr {$yt - $v * 1.5}]
    hwire metal2 $yv -4.75 4.75
    foreach x {0.79 -0.79 2.37 -2.37 3.95 -3.95 4.75 -4.75} {via1 $x $yv}
    via2 0 $ys
    vwire metal3 0 $ys [expr {$yk - $v * 1.5}]

    # clock pair
    pairdev $ktL $nmos -1.0 $yk -1 2.16 {*}$fingers
    pairdev $ktR $nmos 1.0 $yk 1 2.16 {*}$fingers
    set yd [expr {$yk + $v * 1.5}]
    hwire metal2 $yd -1.48 -0.52
    hwire metal2 $yd 0.52 1.48
    foreach x {-1.48 -0.52 0.52 1.48} {via1 $x $yd}
    set yc [expr {$yk - $v * 1.5}]
    hwire metal2 $yc -1.0 1.0
    foreach x {-1.0 1.0} {via1 $x $yc}
    via2 0 $yc
    via1 -1.94 $yk
    hwire metal2 $yk -1.94 -6.4
    via2 -6.4 $yk
    via1 1.94 $yk
    hwire metal2 $yk 1.94 6.4
    via2 6.4 $yk

    # track and hold pairs
    pairdev $dhL $nmos -3.0 $yp -1 2.16 {*}$fingers
    pairdev $dtL $nmos -1.0 $yp -1 2.16 {*}$fingers
    pairdev $dtR $nmos 1.0 $yp 1 2.16 {*}$fingers
    pairdev $dhR $nmos 3.0 $yp 1 2.16 {*}$fingers
    set y1 [expr {$yp + $v * 1.5}]
    hwire metal2 $y1 -3.48 -0.52
    hwire metal2 $y1 0.52 3.48
    foreach x {-3.48 -2.52 -1.48 -0.52 0.52 1.48 2.52 3.48} {via1 $x $y1}
    set y2 [expr {$yp + $v * 0.9}]
    hwire metal2 $y2 -0.52 3.94 0.26
    via1 -0.52 $y2
    via1 3.94 $y2
    set y3 [expr {$yp + $v * 0.3}]
    hwire metal2 $y3 0.52 -3.94 0.26
    via1 0.52 $y3
    via1 -3.94 $y3
    set yg [expr {$yp - $v * 0.3}]
    via1 -1.94 $yg
    via1 1.94 $yg
    set yh [expr {$yp - $v * 0.9}]
    hwire metal2 $yh -3.0 3.0 0.26
    foreach x {-3.0 3.0} {via1 $x $yh}
    set yr [expr {$yp - $v * 1.5}]
    hwire metal2 $yr -1.0 1.0 0.26
    foreach x {-1.0 1.0} {via1 $x $yr}

    # clock drains up to the pair sources
    if {$trackleft} {
        set yleft $yr
        set yright $yh
    } else {
        set yleft $yh
        set yright $yr
    }
    via2 -1.0 $yd
    vwire metal3 -1.0 $yd $yleft
    via2 -1.0 $yleft
    via2 1.0 $yd
    vwire metal3 1.0 $yd $yright
    via2 1.0 $yright

    # loads beside the quad, fed with vdd from the side rails
    set yl [expr {$y0 + $v * 15.8}]
    set yi [expr {$y0 + $v * 18.25}]
    set yo [expr {$y0 + $v * 13.35}]
    device $rlL $lopo -6.5 $yl w 1.41 l 2.9 guard 0
    device $rlR $lopo 6.5 $yl w 1.41 l 2.9 guard 0
    foreach s {-1 1} {
        set xl [expr {$s * 6.5}]
        hwire metal2 $y1 [expr {$s * 3.48}] $xl
        vwire metal2 $xl $y1 $yi
        via1 $xl $yi
        via1 $xl $yo
        hwire metal2 $yo $xl [expr {$s * 24.3}]
        via1 [expr {$s * 24.3}] $yo
    }
}

latch 20 -1 1 {xmkmt xmkmh xmdmn xmdmp xmhmn xmhmp xmtm xrlmp xrlmn}
latch -20 1 0 {xmksh xmkst xmdsp xmdsn xmhsp xmhsn xmts xrlsn xrlsp}

# guard ring round the latches, tails and mirror
ring -4.75 -19.5 4.75 23.5
ptap -4.835 -11.585 4.835 -11.415
ptap -4.835 11.415 4.835 11.585

# MASTER TO SLAVE
# mp and mn drop straight to the slave, sp and sn cross over on metal4
foreach x {-2.9 2.9} {
    via2 $x 1.5
    vwire metal3 $x -3.3 1.5 0.3
    via2 $x -3.3
}
hwire metal2 -3.3 -2.9 -1.94
hwire metal2 -3.3 2.9 1.94

# sp: slave right drains to the master left track gate
via2 1.94 -1.5
vwire metal3 1.94 -1.5 -0.6 0.3
via3 1.94 -0.6
hwire metal4 -0.6 1.94 -1.94 0.3
via3 -1.94 -0.6
vwire metal3 -1.94 -0.6 3.3 0.3
via2 -1.94 3.3

# sn: slave left drains to the master right track gate
stack -1.94 -1.5 2 4
hwire metal4 -1.5 -4.45 2.7 0.3
vwire metal4 2.7 -1.65 0.75 0.3
hwire metal4 0.6 2.85 1.94 0.3
via3 1.94 0.6
vwire metal3 1.94 0.6 3.3 0.3
via2 1.94 3.3

# slave outputs down to the converter caps
vwire metal4 -4.3 -8.15 -1.35 0.3
stack 4.3 -1.5 2 4
vwire metal4 4.3 -8.15 -1.5 0.3

# INPUT COUPLING
foreach s {-1 1} name {xccp xccn} rname {xrcp xrcn} {
    set cx [expr {$s * 12.0}]
    if {$s < 0} {
        device $name $mim $cx 0 w 10 l 10
    } else {
        flipped $name $mim $cx 0 w 10 l 10
    }
    vwire metal3 [expr {$s * 6.4}] -8.5 8.5 0.4
    hwire metal4 0 [expr {$s * 16.0}] [expr {$s * 24.5}] 0.6

    set rx [expr {$s * 19.0}]
    device $rname $hipo $rx 0 w 0.35 l 9 guard 0
    stack $rx 5.0 1 3
    hwire metal3 5.0 $rx [expr {$s * 17.0}] 0.4
    via1 $rx -5.9
}
hwire metal2 -5.9 -20.0 20.0
via2 -20.0 -5.9
vwire metal3 -20.0 -5.9 26.5
via3 -20.0 26.5
hwire metal4 26.5 -21.0 12.0 0.4

# CLOCK BIAS
device xmbm $pmos -10.0 22.5 w 4 l 0.5 nf 1 guard 0
device xmbp $pmos -8.0 22.5 w 4 l 0.5 nf 1 guard 0
rect nwell -11.2 19.6 -6.8 27.1
ntap -10.8 26.4 -7.2 26.57
rect metal1 -9.605 22.4 -8.395 22.6
vwire metal1 -9.0 22.4 26.5 0.23
rect metal1 -10.23 20.065 -7.77 20.295
rect metal1 -7.8 20.065 -7.49 20.6
vwire metal1 -9.0 26.5 28.0 0.4
hwire metal2 21.0 -5.35 -7.605
via1 -7.605 21.0
stack -10.395 23.5 1 4
vwire metal4 -10.395 23.5 26.5 0.4

device xrbc $hipo -21.0 16.0 w 0.35 l 19 guard 0
stack -21.0 26.5 1 4
device xmbd $nmos -21.0 2.5 w 1 l 0.15 nf 1 guard 0
rect metal1 -21.125 3.16 -20.875 4.6
rect metal1 -21.335 2.9 -21.1 3.39
rect metal1 -21.145 1.48 -20.855 1.84
ptap -20.085 1.8 -19.915 3.2
rect metal1 -20.665 2.3 -20.165 2.7
vwire metal1 -20.0 -15.2 1.8 0.23
hwire metal1 -15.2 -20.1 -18.2 0.33

device xcbc $mim 12.0 19.5 w 10 l 10
vwire metal4 10.0 24.0 26.5 0.4
hwire metal3 16.5 4.75 6.5 0.4
stack 4.75 16.5 1 3

# CML TO CMOS
# The self-biased inverter sits outermost, between its feedback resistor and the first
# inverter, so its output (sbp, sbn) is a few um of metal1 and one metal2 hop. That node
# sets fmax at ss. Pfets lie below the nfets with 1.15 um between the rows.
proc converter {s names out} {
    global nmos nlvt pmos hipo mim
    lassign $names cap res header spp spn park i1p i1n i2p i2n
    set xr [expr {$s * 22.85}]
    set xb [expr {$s * 21.4}]
    set xc [expr {$s * 19.9}]
    set xd [expr {$s * 18.6}]
    set xa [expr {$s * 15.7}]
    set top -21.4
    set bottom -20.25
    set ytap -15.2

    # devices
    # Gate pads are drawn only where they are used, since a spare pad is load on the node.
    # A device with one pad is centred off its diffusion, by 0.18 um (pfet) or 0.155 um (nfet).
    # Metal1 covers only the end of each strip that is wired (viadrn is the left strip, and
    # + anchors at the bottom), which keeps the drain strips apart from the supply strips.
    set right [expr {$s > 0 ? {+40 -40} : {-40 +40}}]
    set left [expr {$s > 0 ? {-40 +40} : {+40 -40}}]
    lassign $right drain source
    device $spp $pmos $xb [expr {$top - 3.0}] w 6 l 0.15 nf 1 guard 0 viadrn $drain viasrc $source
    foreach {name x w} [list $i1p $xc 4 $i2p $xd 4] {
        lassign $left drain source
        device $name $pmos $x [expr {$top - $w / 2.0 + 0.18}] w $w l 0.15 nf 1 guard 0 botc 0 viadrn $drain viasrc $source
    }
    foreach {name x w} [list $spn $xb 3 $i1n $xc 2 $i2n $xd 2] {
        lassign [expr {$x == $xb ? $left : $right}] drain source
        device $name $nlvt $x [expr {$bottom + $w / 2.0 - 0.155}] w $w l 0.15 nf 1 guard 0 topc 0 viadrn $drain viasrc $source
    }

    # The park sits on top of the self-biased nfet and shares its drain column.
    set yz [expr {$bottom + 3.75}]
    device $park $nmos $xb [expr {$yz + 0.155}] w 0.5 l 0.15 nf 1 guard 0 botc 0
    set yh [expr {$top - 3.0}]
    pairdev $header $pmos $xa $yh $s 3.205 w 6 l 0.15 nf 4 guard 0
    rect nwell [expr {$xa - $s * 1.7}] -28.8 [expr {$xb + $s * 0.65}] -20.9
    ntap [expr {$xa - $s * 1.3}] -28.385 [expr {$xb + $s * 0.3}] -28.215
    ptap [expr {$s * 21.6}] [expr {$ytap - 0.085}] [expr {$s * 5.6}] [expr {$ytap + 0.085}]
    hwire metal1 $ytap [expr {$s * 5.6}] [expr {$s * 4.75}] 0.33

    # gate bridges across the row gap
    foreach x [list $xb $xc $xd] {
        rect metal1 [expr {$x - 0.145}] [expr {$top + 0.2}] [expr {$x + 0.145}] [expr {$bottom - 0.2}]
    }

    # drain links, outer side for the self-biased inverter, inner side for the others
    # Each link stands 0.6 um off its device so that it keeps clear of the gate bridge.
    foreach x [list $xb $xc $xd] side [list $s [expr {-$s}] [expr {-$s}]] {
        set xl [expr {$x + $side * 0.6}]
        set xe [expr {$x + $side * 0.105}]
        vwire metal1 $xl [expr {$top - 0.3}] [expr {$bottom + 0.3}] 0.26
        rect metal1 $xe [expr {$top - 0.3}] $xl [expr {$top - 0.085}]
        rect metal1 $xe [expr {$bottom + 0.085}] $xl [expr {$bottom + 0.3}]
    }
    set xbl [expr {$xb + $s * 0.6}]
    set xcl [expr {$xc - $s * 0.6}]
    set xdl [expr {$xd - $s * 0.6}]

    # sbp: park drain, feedback resistor and the first inverter gate
    set xbd [expr {$xb + $s * 0.22}]
    vwire metal1 $xbd [expr {$bottom + 0.085}] [expr {$yz + 0.165}] 0.23
    # resistor placed with its lower head centred at -20.6, beside the bridge below
    set yr [expr {-20.6 + 20.985}]
    device $res $hipo $xr $yr w 0.35 l 40 guard 0
    rect metal1 $xbl -21.15 $xr -20.85
    via1 $xbl -20.95
    via1 $xc -20.95
    hwire metal2 -20.95 $xbl $xc 0.3

    # ivp
    via1 $xcl -20.95
    via1 $xd -20.95
    hwire metal2 -20.95 $xcl $xd 0.3

    # output
    pin $out metal1 $xdl -20.95

    # supplies
    foreach x [list $xc $xd] {
        set xs [expr {$x + $s * 0.22}]
        via1 $xs [expr {$bottom + 1.7}]
        vwire metal2 $xs [expr {$bottom + 1.7}] $ytap 0.2
        via1 $xs $ytap
    }
    # the self-biased nfet and the park share one source line
    set ys [expr {$bottom + 2.75}]
    set xs [expr {$xb - $s * 0.22}]
    set xj [expr {$xb - $s * 0.7}]
    via1 $xs $ys
    via1 $xs $yz
    vwire metal2 $xs $ys $yz 0.2
    hwire metal2 $ys $xs $xj
    vwire metal2 $xj $ys $ytap 0.2
    via1 $xj $ytap
    foreach x [list $xc $xd] {
        set xs [expr {$x + $s * 0.22}]
        via1 $xs [expr {$top - 3.7}]
        vwire metal2 $xs -28.5 [expr {$top - 3.7}] 0.2
        via1 $xs -28.5
    }
    foreach x [list [expr {$xa - 0.96}] $xa [expr {$xa + 0.96}]] {
        via1 $x [expr {$yh - 1.0}]
        vwire metal2 $x -28.5 [expr {$yh - 1.0}] 0.2
        via1 $x -28.5
    }

    # header to the self-biased pfet, on metal3 and low in the row, away from sbp
    set xbo [expr {$xb - $s * 0.22}]
    set yhv [expr {$top - 5.4}]
    foreach x [list [expr {$xa - 0.48}] [expr {$xa + 0.48}] $xbo] {
        stack $x $yhv 1 3
    }
    hwire metal3 $yhv [expr {$xa - $s * 0.48}] $xbo 0.3

    # power down, header gate and park gate
    set xg [expr {$xa + $s * 1.42}]
    via1 $xg $yh
    vwire metal2 $xg -30.5 $yh 0.2
    via1 $xg -30.5
    # The park gate reaches the header gate above the nfet row, so pd crosses no inverter output.
    set ypg [expr {$yz + 0.25 + 0.275}]
    set xpg [expr {$xb + $s * 0.6}]
    rect metal1 $xb [expr {$ypg - 0.115}] $xpg [expr {$ypg + 0.115}]
    stack $xpg $ypg 1 3
    hwire metal3 $ypg $xpg [expr {$xg - $s * 0.15}] 0.3
    vwire metal3 $xg -21.08 $ypg 0.3
    stack $xg -21.08 1 3

    # acp: self-biased gate, coupling cap and the far end of the resistor
    # The gate is taken from the bottom pad of the pfet and rises on metal4 past the park.
    set yb [expr {$top - 6.32}]
    stack $xb $yb 1 4
    vwire metal4 $xb $yb -10.0 0.3
    via3 $xb -10.0
    set xcap [expr {$s * 12.3}]
    if {$s < 0} {
        flipped $cap $mim $xcap -11.0 w 7 l 7
    } else {
        device $cap $mim $xcap -11.0 w 7 l 7
    }
    set xa3 [expr {$s * 23.7}]
    set ytop [expr {$yr + 20.985}]
    stack $xr $ytop 1 3
    hwire metal3 $ytop $xr $xa3 0.3
    vwire metal3 $xa3 -10.15 [expr {$ytop + 0.15}] 0.3
    hwire metal3 -10.0 $xa3 [expr {$s * 16.0}] 0.3

    # coupling from the slave
    hwire metal4 -8.0 [expr {$s * 4.15}] [expr {$s * 8.6}] 0.3
}

converter -1 {xcop xrfp xmhp xmspp xmspn xmzp xmip1p xmip1n xmip2p xmip2n} outp
converter 1 {xcon xrfn xmhn xmsnp xmsnn xmzn xmin1p xmin1n xmin2p xmin2n} outn
hwire metal2 -30.5 -17.8 17.8

# SUPPLIES AND PINS
vwire metal1 -24.3 -29.0 29.0 0.3
vwire metal1 24.3 -29.0 29.0 0.3
rect metal1 -24.5 28.0 24.5 29.0
# The lower rail stops at -28.1 to keep 0.14 um from the gate via of each self-biased pfet.
rect metal1 -24.5 -29.0 24.5 -28.1

pin inp metal4 -24.3 0
pin inn metal4 24.3 0
pin ibias metal1 1.0 20
pin pd metal2 0 -30.5
pin vdd metal1 0 28.5
pin vss metal2 -3.5 20

select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write scl_div2.gds
quit -noprompt
