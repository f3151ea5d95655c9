drc off
snap internal
cellname rename (UNNAMED) fossa_ota
load fossa_ota

# DEVICE SIZES
set nfam_w 10;  set nfam_l 2       ;# NMOS family finger
set in_w 7.5;   set in_l 1.5       ;# input pair finger, four per side
set load_w 7;   set load_l 1.5     ;# loads and pbias replica
set out_w 7;    set out_l 0.5      ;# second stage and xref replica
set sw_l 0.45;  set swn_w 1; set swp_w 2
set cc_side 31.6; set cdec_side 25.8
set rz_w 1; set rz_l 8

# DRAWING PRIMITIVES
# Coordinates in um, with the OTA's axis at x = 0
proc R {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A cut region of 0.2 um holds one cut; both metals get 0.05 um of end cap.
proc via {cut lower upper x y} {
    R $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v2 {x y} {via via2 metal2 metal3 $x $y}
proc v3 {x y} {via via3 metal3 metal4 $x $y}
proc v4 {x y} {via via4 metal4 metal5 $x $y}

# TopMetal1 landing: TopVia1 onto a Metal5 island, then Via4 onto the spine below
proc landing {x y} {
    R metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    R metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    R via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    v4 $x $y
}

# DEVICE PLACEMENT
# Kit generator cells are made once per size and placed by their origin.
proc place {name gen params x y} {
    global defs
    set key "$gen $params"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$gen tmp_gen {*}$params
        set defs($key) [instance list celldef tmp_gen]
        select cell tmp_gen
        delete
    }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $defs($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# One-finger MOS centred on its channel. A single gate contact shifts the
# generator's origin by 0.095 um away from that contact.
proc mos {name type w l x y {topc 1} {botc 1}} {
    set dy 0
    if {$topc && !$botc} {set dy 0.095}
    if {$botc && !$topc} {set dy -0.095}
    place $name sg13_hv_$type "w $w l $l nf 1 guard 0 topc $topc botc $botc" $x [expr {$y + $dy}]
}

# Gate contact pad, lengthened outward for Via2's end caps and for the
# Metal2 minimum area on short gates
proc gate_pad {x y w l side} {
    set hx [expr {$l / 2.0 - 0.11}]
    set ext [expr {max(0.34, 0.16 / (2.0 * $hx))}]
    set y0 [expr {$y + $side * ($w / 2.0 + 0.075)}]
    set y1 [expr {$y + $side * ($w / 2.0 + 0.075 + $ext)}]
    R metal2 [expr {$x - $hx}] [expr {min($y0, $y1)}] [expr {$x + $hx}] [expr {max($y0, $y1)}]
}

proc gate_via {x y w l side {cut 1}} {
    gate_pad $x $y $w $l $side
    set yv [expr {$y + $side * ($w / 2.0 + 0.245)}]
    if {!$cut} {return $yv}
    R via2 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
    R metal3 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
    return $yv
}

# Gate tied to the left diffusion (diode or dummy)
proc gate_strap {x y w l} {
    set sd [expr {$l / 2.0 + 0.19}]
    R metal2 [expr {$x - $sd - 0.1}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x - $sd + 0.1}] [expr {$y + $w / 2.0 + 0.365}]
    R metal2 [expr {$x - $sd - 0.1}] [expr {$y + $w / 2.0 + 0.075}] $x [expr {$y + $w / 2.0 + 0.365}]
}

# ROUTING
# Metal3 tracks run in x, Metal4 spines in y. A track reaches the nearest
# spine of its net that is not local to a CMFB, every spine with reach "all",
# or the spines listed in reach; Via3 joins them.
set tracks {}
set points {}
proc track {net y x1 x2 {width 0.3} {reach near}} {
    global tracks
    lappend tracks [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $width $reach]
}
proc spine {net x {width 0.3} {local 0}} {
    global spines
    lappend spines($net) [list $x $width $local]
}
# A spine must also reach y at x (cap plates and landings)
proc spine_point {net x y} {
    global points
    lappend points [list $net $x $y]
}

proc route {} {
    global tracks points spines
    foreach net [array names spines] {
        foreach s $spines($net) {set span($net,[lindex $s 0]) {}}
    }
    set drawn {}
    foreach t $tracks {
        lassign $t net y x1 x2 width reach
        set xs {}
        set near {}
        if {[info exists spines($net)]} {
            foreach s $spines($net) {
                lappend xs [lindex $s 0]
                if {![lindex $s 2]} {lappend near [lindex $s 0]}
            }
        }
        if {$xs eq ""} {
        } elseif {$reach eq "near"} {
            set mid [expr {($x1 + $x2) / 2.0}]
            if {$near ne ""} {set xs $near}
            set best [lindex $xs 0]
            foreach x $xs {if {abs($x - $mid) < abs($best - $mid)} {set best $x}}
            set xs [list $best]
        } elseif {$reach ne "all"} {
            set xs $reach
        }
        foreach x $xs {
            set x1 [expr {min($x1, $x - 0.15)}]
            set x2 [expr {max($x2, $x + 0.15)}]
            lappend span($net,$x) $y
            v3 $x $y
        }
        set hw [expr {$width / 2.0}]
        R metal3 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]
        lappend drawn [list $net $y $x1 $x2 $hw]
    }
    foreach p $points {
        lassign $p net x y
        lappend span($net,$x) $y
    }
    foreach net [array names spines] {
        foreach s $spines($net) {
            lassign $s x width
            set ys $span($net,$x)
            if {[llength $ys] == 0} {error "spine $net at $x reaches nothing"}
            set hw [expr {$width / 2.0}]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 1.0)}]
            R metal4 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
            if {![info exists ::spine_box($net)]} {
                set ::spine_box($net) [list [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2]
            }
        }
    }

    # Spines or tracks of different nets must never overlap
    set boxes {}
    foreach net [array names spines] {
        foreach s $spines($net) {
            lassign $s x width
            set ys $span($net,$x)
            lappend boxes [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [expr {$width / 2.0}]]
        }
    }
    foreach a $boxes {
        foreach b $boxes {
            lassign $a na xa a1 a2 ha
            lassign $b nb xb b1 b2 hb
            if {$na ne $nb && abs($xa - $xb) < $ha + $hb + 0.21 && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
                error "spine $na at $xa clashes with $nb at $xb"
            }
        }
    }

    set clash 0
    foreach a $drawn {
        foreach b $drawn {
            lassign $a na ya a1 a2 ha
            lassign $b nb yb b1 b2 hb
            if {$na eq $nb} continue
            if {abs($ya - $yb) < $ha + $hb + 0.21 && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {
                puts "CLASH $na at $ya ($a1..$a2) with $nb at $yb ($b1..$b2)"
                incr clash
            }
        }
    }
    if {$clash} {error "$clash track clashes"}
}

# TAPS
# A tap row with its Metal1 lifted to a Metal3 track 0.9 um above it
proc tap {kind net x1 x2 y} {
    if {$kind eq "p"} {
        R hvpsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        R hvpsubdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    } else {
        R hvnsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        R hvnsubdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    }
    R metal1 [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.6}]
    R via1 [expr {$x1 + 0.2}] [expr {$y + 0.35}] [expr {$x2 - 0.2}] [expr {$y + 0.55}]
    R metal2 [expr {$x1 + 0.15}] [expr {$y + 0.3}] [expr {$x2 - 0.15}] [expr {$y + 1.05}]
    R via2 [expr {$x1 + 0.2}] [expr {$y + 0.8}] [expr {$x2 - 0.2}] [expr {$y + 1.0}]
    track $net [expr {$y + 0.9}] [expr {$x1 + 0.15}] [expr {$x2 - 0.15}] 0.3 all
}

# MATCHED ROWS
# devs: left to right, each {name gate drain source}; a dummy is all supply.
# Source and drain nets get tracks across the diffusion, bottom to top in the
# order of sdnets; gates reach the bus above (topnet) or below (botnet), and a
# gate on its own drain is strapped to the left diffusion.
proc mrow {type w l yc pitch devs topnet botnet sdnets} {
    set n [llength $devs]
    set x0 [expr {-($n - 1) * $pitch / 2.0}]
    set sd [expr {$l / 2.0 + 0.19}]
    set span [expr {$w / 2.0 - 0.45}]
    set k 0
    foreach net $sdnets {
        if {[llength $sdnets] == 1} {
            set ty($net) $yc
        } else {
            set ty($net) [expr {$yc - $span + 2.0 * $span * $k / ([llength $sdnets] - 1)}]
        }
        incr k
    }
    set xl [expr {$x0 - $sd - 0.15}]
    set xr [expr {-$x0 + $sd + 0.15}]
    foreach net $sdnets {track $net $ty($net) $xl $xr}
    set ytop [expr {$yc + $w / 2.0 + 0.245}]
    set ybot [expr {$yc - $w / 2.0 - 0.245}]
    set tops {}; set bots {}
    set i 0
    foreach d $devs {
        lassign $d name gate drain source
        set x [expr {$x0 + $i * $pitch}]
        mos $name $type $w $l $x $yc
        gate_pad $x $yc $w $l 1
        gate_pad $x $yc $w $l -1
        foreach {sx net} [list [expr {$x - $sd}] $drain [expr {$x + $sd}] $source] {
            R metal2 [expr {$sx - 0.15}] [expr {$ty($net) - 0.15}] [expr {$sx + 0.15}] [expr {$ty($net) + 0.15}]
            v2 $sx $ty($net)
        }
        if {$gate eq $topnet} {
            gate_via $x $yc $w $l 1
            lappend tops $x
        } elseif {$gate eq $botnet} {
            gate_via $x $yc $w $l -1
            lappend bots $x
        } elseif {$gate eq $drain} {
            gate_strap $x $yc $w $l
        } else {
            error "$name: gate $gate has no bus"
        }
        incr i
    }
    if {[llength $tops]} {track $topnet $ytop [expr {[lindex $tops 0] - 0.15}] [expr {[lindex $tops end] + 0.15}]}
    if {[llength $bots]} {track $botnet $ybot [expr {[lindex $bots 0] - 0.15}] [expr {[lindex $bots end] + 0.15}]}
}

# Mirror a half row about the centre and name the fingers
proc symmetric {half centre} {
    set seq $half
    if {$centre ne ""} {lappend seq $centre}
    return [concat $seq [lreverse $half]]
}

proc fingers {seq table dummy} {
    global count
    set devs {}
    foreach c [concat D $seq D] {
        if {$c eq "D"} {
            lappend devs [list dummy_[incr count(dummy)] $dummy $dummy $dummy]
        } else {
            lassign [dict get $table $c] name gate drain source
            lappend devs [list ${name}_[incr count($name)] $gate $drain $source]
        }
    }
    return $devs
}

# CMFB
# One fossa_cmfb per side, drawn in u (distance from the axis, x = side * u)
# so that the two cells and their capacitors mirror each other.
set tg_columns {
    {ref ap_l 1} {ref an_l 1} {ref bp_l 2} {ref bn_l 2}
    {bias ap_r 1} {bias an_r 1} {bias bp_r 2} {bias bn_r 2}
    {sp ap_l 2} {sn an_l 2} {sp bp_l 1} {sn bn_l 1}
    {ctl ap_r 2} {ctl an_r 2} {ctl bp_r 1} {ctl bn_r 1}
}
set channel_nets {ap_l sp ref ctl bias sn an_l bp_l bn_l ap_r an_r bp_r bn_r}
# name, top, bottom, plate corner (u, y), width, height, top plate tab u, bottom plate spine u
set cmfb_caps {
    {Cr3 ap_r ap_l 4.0 92.8 7.05 14.1 10.5 5.5}
    {Cr1 bp_r bp_l 13.5 92.8 7.05 14.1 20.0 15.0}
    {Cr2 an_r an_l 23.0 92.8 7.05 14.1 29.5 24.5}
    {Cr0 bn_r bn_l 32.5 92.8 7.05 14.1 39.0 34.0}
    {Cs1 ctl sp 4.0 109.35 14.1 14.1 12.5 8.0}
    {Cs0 ctl sn 21.0 109.35 14.1 14.1 30.0 27.0}
}

proc cmfb {inst side netmap} {
    global tg_columns channel_nets cmfb_caps sw_l swn_w swp_w outer
    set yt 71.5
    set yn [expr {$yt + 3.2}]
    set yp [expr {$yn + 10.0}]
    foreach net $channel_nets {
        if {[dict exists $netmap $net]} {
            set nm($net) [dict get $netmap $net]
        } else {
            set nm($net) ${inst}_$net
        }
    }

    # local spines under the capacitors
    foreach c $cmfb_caps {
        lassign $c name top bottom u0 y0 width height tab_u spine_u
        set local($bottom) [expr {$side * $spine_u}]
        if {$name ne "Cs0"} {set local($top) [expr {$side * $tab_u}]}
    }
    foreach net [array names local] {spine $nm($net) $local($net) 0.3 1}

    # channel tracks
    set k 0
    foreach net $channel_nets {
        set ty($net) [expr {$yn + 1.1 + 0.6 * $k}]
        set reach {}
        if {[info exists local($net)]} {lappend reach $local($net)}
        if {[info exists outer($nm($net),$side)]} {lappend reach $outer($nm($net),$side)}
        track $nm($net) $ty($net) [expr {$side * 4.0}] [expr {$side * 29.5}] 0.3 $reach
        incr k
    }

    # transmission gates
    set sd [expr {$sw_l / 2.0 + 0.19}]
    set i 0
    foreach col $tg_columns {
        lassign $col a b phase
        set u [expr {4.8 + 1.6 * $i}]
        set x [expr {$side * $u}]
        mos ${inst}_Mn$i nmos $swn_w $sw_l $x $yn 0 1
        mos ${inst}_Mp$i pmos $swp_w $sw_l $x $yp 1 0
        foreach {sx net} [list [expr {$side * ($u - $sd)}] $a [expr {$side * ($u + $sd)}] $b] {
            R metal2 [expr {$sx - 0.1}] $yn [expr {$sx + 0.1}] $yp
            R metal2 [expr {$sx - 0.15}] [expr {$ty($net) - 0.15}] [expr {$sx + 0.15}] [expr {$ty($net) + 0.15}]
            v2 $sx $ty($net)
        }
        set yv [gate_via $x $yn $swn_w $sw_l -1 [expr {$phase == 1}]]
        if {$phase == 2} {
            set hx [expr {$sw_l / 2.0 - 0.11}]
            R metal2 [expr {$x - $hx}] [expr {$yv - 0.85}] [expr {$x + $hx}] $yv
            v2 $x [expr {$yv - 0.7}]
        }
        set yv [gate_via $x $yp $swp_w $sw_l 1 [expr {$phase == 1}]]
        if {$phase == 2} {
            R metal2 [expr {$x - $hx}] $yv [expr {$x + $hx}] [expr {$yv + 0.85}]
            v2 $x [expr {$yv + 0.7}]
        }
        incr i
    }
    set u1 [expr {$side * 4.5}]
    set u2 [expr {$side * (4.8 + 1.6 * ($i - 1) + 0.5)}]
    set ybn [expr {$yn - $swn_w / 2.0 - 0.245}]
    set ybp [expr {$yp + $swp_w / 2.0 + 0.245}]
    track ph1 $ybn $u1 $u2 0.3 all
    track ph2 [expr {$ybn - 0.7}] $u1 $u2 0.3 all
    track ph1b $ybp $u1 $u2 0.3 all
    track ph2b [expr {$ybp + 0.7}] $u1 $u2 0.3 all

    # taps and well
    tap p vss [expr {min($side * 3.0, $side * 42.0)}] [expr {max($side * 3.0, $side * 42.0)}] $yt
    tap n vdd [expr {min($side * 3.0, $side * 30.0)}] [expr {max($side * 3.0, $side * 30.0)}] [expr {$yp + 3.0}]
    R nwell [expr {min($side * 2.0, $side * 31.0)}] [expr {$yp - 2.2}] [expr {max($side * 2.0, $side * 31.0)}] [expr {$yp + 4.0}]

    # capacitors: Cr top plates reach down to landings, Cs top plates up
    foreach c $cmfb_caps {
        lassign $c name top bottom u0 y0 width height tab_u spine_u
        set xc [expr {$side * ($u0 + ($width + 1.2) / 2.0)}]
        set yc [expr {$y0 + ($height + 1.2) / 2.0}]
        place ${inst}_$name cap_cmim "w $width l $height" $xc $yc
        set xb [expr {$side * $spine_u}]
        v4 $xb $yc
        spine_point $nm($bottom) $xb $yc
        set xt [expr {$side * $tab_u}]
        if {[string match Cr* $name]} {
            set yl 90.8
            R metal6 [expr {$xt - 1.0}] $yl [expr {$xt + 1.0}] [expr {$yc - 1.0}]
        } else {
            set yl 127.35
            R metal6 [expr {$xt - 1.0}] [expr {$yc + 1.0}] [expr {$xt + 1.0}] $yl
        }
        if {$name eq "Cs0"} {
            set xl [expr {$side * 12.5}]
            R metal6 [expr {min($xl, $xt) - 1.0}] [expr {$yl - 1.0}] [expr {max($xl, $xt) + 1.0}] [expr {$yl + 1.0}]
        } else {
            landing $xt $yl
            spine_point $nm($top) $xt $yl
        }
    }
}

# OUTER SPINES
# Left serves xcmx, the first stage, Rz and the bias decoupling; right serves
# xcmo, the outputs and Cc. Each pair is kept apart by a quiet net, and each
# input or output runs beside its own device's other terminal, never the
# opposite side's. zp and zn cross once each, in the band below, with vss
# between them.
set left {
    vss -48.5 1.0 vdd -50.0 1.0 ph1 -51.2 0.3 ph1b -51.9 0.3 ph2 -52.6 0.3
    ph2b -53.3 0.3 pbias -54.0 0.3 inn -54.7 0.3 xp -55.4 0.3 xref -56.1 0.3
    xn -56.8 0.3 inp -57.5 0.3 pctl -58.2 0.3 zp -58.9 0.3 zn -59.6 0.3
}
set right {
    vss 48.5 1.0 vdd 50.0 1.0 ph1 51.2 0.3 ph1b 51.9 0.3 ph2 52.6 0.3
    ph2b 53.3 0.3 nbias 54.0 0.3 vcm 54.7 0.3 outn 55.4 0.3 zn 56.1 0.3
    zp 56.8 0.3 outp 57.5 0.3 nctl 58.2 0.3
}
foreach {net x width} $left {spine $net $x $width; set outer($net,-1) $x}
foreach {net x width} $right {spine $net $x $width; set outer($net,1) $x}
spine tail 0.0
spine pcas -1.6
foreach {net y} {zp -0.7 vss -1.3 zn -1.9} {
    track $net $y $outer($net,-1) $outer($net,1) 0.3 all
}

# NMOS FAMILY
# Ms[1:0] (A, B), tail (T), replica sources (P, X) and the xref cascode (C),
# mirrored about x = 0
set nfam {
    A {Ms1 nctl outp vss} B {Ms0 nctl outn vss} T {Mt nbias tail vss}
    P {Mps nbias pcas vss} X {Mxs nbias xcas vss} C {Mxc xref xref xcas}
}
set seq [symmetric {A B A B X A B P A B C A B T} X]
mrow nmos $nfam_w $nfam_l 8.0 3.2 [fingers $seq $nfam vss] nbias nctl {vss outp tail pcas xcas outn xref}
tap p vss -47.0 47.0 0.8
tap p vss -47.0 47.0 14.5

# INPUT QUAD
# ABBA over BAAB, A = M1[1] (inp), B = M1[0] (inn)
set quad {A {M1_1 inp xn tail} B {M1_0 inn xp tail}}
mrow nmos $in_w $in_l 20.2 2.8 [fingers {B A A B} $quad vss] inp inn {xp tail vss xn}
mrow nmos $in_w $in_l 29.0 2.8 [fingers {A B B A} $quad vss] inp inn {xp tail vss xn}

# PBIAS CASCODE
# Mpc copies the input device at vcm
set casc {C {Mpc vcm pbias pcas}}
mrow nmos $in_w $in_l 37.8 2.8 [fingers {C C C C C C C C} $casc vss] vcm none {vss pcas pbias}
tap p vss -47.0 47.0 43.1

# PMOS LOADS AND PBIAS REPLICA
set loads {L1 {Ml1 pctl xn vdd} L0 {Ml0 pctl xp vdd} P {Mpb pbias pbias vdd}}
mrow pmos $load_w $load_l 52.8 2.8 [fingers [symmetric {P L1 L0 P} ""] $loads vdd] pctl pbias {pbias xn vdd xp}

# SECOND STAGE AND XREF REPLICA
set stage2 {A {M2_1 xn outp vdd} B {M2_0 xp outn vdd} X {Mx xref xref vdd}}
mrow pmos $out_w $out_l 62.2 1.8 [fingers [symmetric {A B A B A X B A B A B} X] $stage2 vdd] xn xp {outn vdd xref outp}
tap n vdd -24.0 24.0 46.8
tap n vdd -24.0 24.0 67.2
R nwell -25.5 45.3 25.5 69.1

# CMFB CELLS
cmfb xcmx -1 {sp xp sn xn ref xref bias pbias ctl pctl}
cmfb xcmo 1 {sp outp sn outn ref vcm bias nbias ctl nctl}

# COMPENSATION
# Rz[1:0] on the left. The generator stops at 30 um, so each Cc is two plates
# of half its area, stacked on the right as Cc1, Cc0, Cc0, Cc1.
foreach {name y res_a res_b} {R1 10.0 xn zp R0 25.0 xp zn} {
    place $name rppd "w $rz_w l $rz_l bar 0 guard 0" -61.9 $y
    foreach {dy net} [list 4.24 $res_a -4.24 $res_b] {
        v2 -61.9 [expr {$y + $dy}]
        track $net [expr {$y + $dy}] -61.9 -61.9
    }
}

set cc_half [expr {round($cc_side / sqrt(2.0) * 200) / 200.0}]
set plate [expr {$cc_half + 1.2}]
set xc [expr {64.2 + $plate / 2.0}]
foreach {name y0 top bottom} {Cc1_a 0.0 zp outp Cc0_a 24.2 zn outn Cc0_b 48.4 zn outn Cc1_b 72.6 zp outp} {
    place $name cap_cmim "w $cc_half l $cc_half" $xc [expr {$y0 + $plate / 2.0}]
    set xt $outer($top,1)
    set yt [expr {$y0 + 16.0}]
    R metal6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] $xc [expr {$yt + 1.0}]
    landing $xt $yt
    spine_point $top $xt $yt
    set xb $outer($bottom,1)
    set yb [expr {$y0 + 4.0}]
    R metal5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] $xc [expr {$yb + 0.5}]
    v4 $xb $yb
    spine_point $bottom $xb $yb
}

# BIAS DECOUPLING
# Top plates on vdd
set plate [expr {$cdec_side + 1.2}]
set xc [expr {-64.2 - $plate / 2.0}]
foreach {name y0 net} {Cpb 0.0 pbias Cxr 28.2 xref} {
    place $name cap_cmim "w $cdec_side l $cdec_side" $xc [expr {$y0 + $plate / 2.0}]
    set xt $outer(vdd,-1)
    set yt [expr {$y0 + 20.0}]
    R metal6 $xc [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
    landing $xt $yt
    spine_point vdd $xt $yt
    set xb $outer($net,-1)
    set yb [expr {$y0 + 6.0}]
    R metal5 $xc [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    v4 $xb $yb
    spine_point $net $xb $yb
}

route

# PORTS
# The inner nets that benches set or probe are labelled too.
foreach net {inp inn vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn xp xn pctl nctl xref pbias tail pcas zp zn} {
    lassign $spine_box($net) x1 y1 x2 y2
    R metal4 $x1 $y1 $x2 $y2
    label $net c metal4
}

select top cell
gds write build/gds/fossa_ota.gds
quit -noprompt
