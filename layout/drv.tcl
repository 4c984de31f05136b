# drv layout: the main driver drawn with the kit's device generators, in Magic (units: um)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/drv.tcl writes drv.gds


proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# contact centred on (x, y) with its two metals grown to the one-direction enclosures
proc via {kind x y} {
    switch $kind {
        mcon { set lo li;  set hi m1; set c 0.085; set lx 0.085; set ly 0.085; set hx 0.145; set hy 0.115 }
        via1 { set lo m1;  set hi m2; set c 0.13;  set lx 0.16;  set ly 0.13;  set hx 0.13;  set hy 0.16 }
        via2 { set lo m2;  set hi m3; set c 0.14;  set lx 0.185; set ly 0.14;  set hx 0.165; set hy 0.165 }
        via3 { set lo m3;  set hi m4; set c 0.16;  set lx 0.19;  set ly 0.16;  set hx 0.165; set hy 0.165 }
        default { error "unknown contact $kind" }
    }
    rect $lo [expr {$x-$lx}] [expr {$y-$ly}] [expr {$x+$lx}] [expr {$y+$ly}]
    rect $hi [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect $kind [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

# kit device generated and placed with its own origin (its centre) on (x, y)
proc device {name gencell x y args} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    return $cell
}

# coordinate snapped to the 5 nm grid
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

# port label on a drawn rectangle
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
    lappend ::pins([cellname list self]) $name [list $x0 $y0 $x1 $y1]
}

# drv termination: split 2 x 50 ohm with ZQ legs, centre-tap capacitor and keeper (units: um)

proc term_rect {layer x0 y0 x1 y1} {
    rect $layer [grid $x0] [grid $y0] [grid $x1] [grid $y1]
}

# ring inside the box, with its top, bottom and side widths
proc term_ring {layer x0 y0 x1 y1 top bottom side} {
    term_rect $layer $x0 [expr {$y1 - $top}] $x1 $y1
    term_rect $layer $x0 $y0 $x1 [expr {$y0 + $bottom}]
    term_rect $layer $x0 $y0 [expr {$x0 + $side}] $y1
    term_rect $layer [expr {$x1 - $side}] $y0 $x1 $y1
}

proc term_label {name layer x y} {
    set x [grid $x]
    set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Contacts are queued and painted after all metal, so that no later metal
# paint lands on a contact.  Each is a drawn contact area of any size (Magic
# arrays the cuts) with both metals grown to the enclosures; the extra
# one-direction enclosure goes to the ends of the long side.
proc term_cut {kind x0 y0 x1 y1} {
    lappend ::term_cuts [list $kind $x0 $y0 $x1 $y1]
}

proc term_cuts_paint {} {
    foreach item $::term_cuts {
        lassign $item kind x0 y0 x1 y1
        switch $kind {
            mcon { set lower li; set upper m1; set lowside 0; set lowend 0;     set upside 0.03;  set upend 0.06 }
            via1 { set lower m1; set upper m2; set lowside 0; set lowend 0.03;  set upside 0;     set upend 0.03 }
            via2 { set lower m2; set upper m3; set lowside 0; set lowend 0.045; set upside 0.025; set upend 0.025 }
            default { error "unknown contact $kind" }
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            term_rect $lower [expr {$x0-$lowend}] [expr {$y0-$lowside}] [expr {$x1+$lowend}] [expr {$y1+$lowside}]
            term_rect $upper [expr {$x0-$upend}] [expr {$y0-$upside}] [expr {$x1+$upend}] [expr {$y1+$upside}]
        } else {
            term_rect $lower [expr {$x0-$lowside}] [expr {$y0-$lowend}] [expr {$x1+$lowside}] [expr {$y1+$lowend}]
            term_rect $upper [expr {$x0-$upside}] [expr {$y0-$upend}] [expr {$x1+$upside}] [expr {$y1+$upend}]
        }
    }
    foreach item $::term_cuts {
        lassign $item kind x0 y0 x1 y1
        term_rect $kind $x0 $y0 $x1 $y1
    }
    set ::term_cuts {}
}

# ZQ switch: nfet_01v8_lvt, 5.64 um fingers, body ring on ct
# Gate contacts alternate top and bottom, so both gate bars are joined by a
# link on the outer side, which goes on up to the leg's zq track.  Drains
# go to the leg strap (upper m2 bar), sources to the ct plate (lower half).
proc term_switch {name xc yc nf side ytrack} {
    device $name sky130_fd_pr__nfet_01v8_lvt $xc $yc w 5.64 l 0.15 nf $nf
    if {$nf == 1} {
        set outer 0.22
        set stripes [list [expr {$xc-0.22}] [expr {$xc+0.22}]]
        set top [list $xc]
        set bottom [list $xc]
    } else {
        set outer [expr {$nf*0.24}]
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$xc + ($k - $nf/2.0)*0.48}]
        }
        set top {}
        set bottom {}
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$xc + ($j + 0.5 - $nf/2.0)*0.48}]
            if {$j % 2} { lappend top $x } else { lappend bottom $x }
        }
    }
    set ringl [expr {$xc - $outer - 0.57}]
    set ringr [expr {$xc + $outer + 0.57}]

    # gate bars and link
    if {$side > 0} {
        set link0 [expr {$ringr-0.3}]; set link1 $ringr
    } else {
        set link0 $ringl; set link1 [expr {$ringl+0.3}]
    }
    set x0 [expr {min([lindex $top 0]-0.145, $link0)}]
    set x1 [expr {max([lindex $top end]+0.145, $link1)}]
    term_rect m1 $x0 [expr {$yc+2.98}] $x1 [expr {$yc+3.21}]
    set x0 [expr {min([lindex $bottom 0]-0.145, $link0)}]
    set x1 [expr {max([lindex $bottom end]+0.145, $link1)}]
    term_rect m1 $x0 [expr {$yc-3.21}] $x1 [expr {$yc-2.98}]
    term_rect m1 $link0 [expr {$yc-3.21}] $link1 [expr {$ytrack+0.16}]
    set x [expr {($link0+$link1)/2.0}]
    term_cut via1 [expr {$x-0.13}] [expr {$ytrack-0.13}] [expr {$x+0.13}] [expr {$ytrack+0.13}]

    # drains up to the leg bar, sources down to the plate
    set k 0
    foreach x $stripes {
        if {$k % 2} {
            term_cut via1 [expr {$x-0.13}] [expr {$yc+1.2}] [expr {$x+0.13}] [expr {$yc+2.5}]
        } else {
            term_cut via1 [expr {$x-0.13}] [expr {$yc-2.5}] [expr {$x+0.13}] [expr {$yc-0.35}]
        }
        incr k
    }
    term_rect m2 [expr {$ringl+0.2}] [expr {$yc+0.25}] [expr {$ringr-0.2}] [expr {$yc+2.6}]

    # body ring to the plate
    term_rect m1 [expr {$ringl+0.1}] [expr {$yc-3.735}] [expr {$ringr-0.1}] [expr {$yc-3.475}]
    term_cut mcon [expr {$ringl+0.2}] [expr {$yc-3.69}] [expr {$xc-0.2}] [expr {$yc-3.52}]
    term_cut via1 [expr {$xc+0.1}] [expr {$yc-3.735}] [expr {$ringr-0.2}] [expr {$yc-3.475}]

    return [list $ringl $ringr]
}

proc draw_term {} {
    cellname create drv_term
    load drv_term -silent
    box values 0 0 0 0
    set ::term_cuts {}

    # rows (y = 0 is the top edge)
    set yres -13.0
    set yswitch -31.8
    set capw 99.9
    set capunits 10
    set ycap1 [expr {-39.6 - $capw/2.0 - 0.87}]
    set ycap2 [expr {$ycap1 - $capw - 3.74}]

    # zq tracks, zq5 on top
    for {set n 0} {$n <= 5} {incr n} {
        set track($n) [expr {-19.75 - (5-$n)*0.9}]
    }

    # resistor arrays, padp on the left, mirrored for padn
    set fixedx [list 8.64 14.85 21.06 27.27]
    set legx0 32.86
    set first {0 1 3 7 15 31}
    foreach half {-1 1} pad {p n} {
        device XRT${pad} sky130_fd_pr__res_high_po_5p73 [expr {$half*17.955}] $yres l 3.6 nx 4
        device XRZ${pad} sky130_fd_pr__res_high_po_0p35 [expr {$half*58.59}] $yres l 3.773 nx 63
    }

    # pad buses over the resistor tops
    foreach half {-1 1} {
        set xa [expr {$half*5.2}]
        set xb [expr {$half*84.65}]
        term_rect m2 [expr {min($xa,$xb)}] -11.4 [expr {max($xa,$xb)}] -6.6
        term_rect m3 [expr {min($xa,$xb)}] -11.4 [expr {max($xa,$xb)}] -6.6
        term_cut via2 [expr {min($xa,$xb)+0.3}] -8.85 [expr {max($xa,$xb)-0.3}] -6.85
        foreach x $fixedx {
            set x [expr {$half*$x}]
            term_cut via1 [expr {$x-2.7}] -10.95 [expr {$x+2.7}] -9.45
        }
        for {set i 0} {$i < 63} {incr i} {
            set x [expr {$half*($legx0 + $i*0.83)}]
            term_cut via1 [expr {$x-0.13}] -10.9 [expr {$x-0.13+0.26}] -9.35
        }
    }

    # resistor bottoms: ct strap under the fixed resistors, one strap per leg
    foreach half {-1 1} {
        set xa [expr {$half*5.5}]
        set xb [expr {$half*30.4}]
        term_rect m2 [expr {min($xa,$xb)}] -17.7 [expr {max($xa,$xb)}] -14.85
        foreach x $fixedx {
            set x [expr {$half*$x}]
            term_cut via1 [expr {$x-2.7}] -16.55 [expr {$x+2.7}] -15.05
            term_rect m3 [expr {$x-1.5}] [expr {$yswitch-3.2}] [expr {$x+1.5}] -14.95
            term_cut via2 [expr {$x-1.4}] -17.55 [expr {$x+1.4}] -16.95
            term_cut via2 [expr {$x-1.4}] [expr {$yswitch-2.9}] [expr {$x+1.4}] [expr {$yswitch-1.0}]
        }
        for {set n 0} {$n <= 5} {incr n} {
            set i0 [lindex $first $n]
            set i1 [expr {$i0 + (1 << $n) - 1}]
            set x0 [expr {$n == 0 ? 31.5 : $legx0 + $i0*0.83 - 0.3}]
            set x1 [expr {$legx0 + $i1*0.83 + 0.3}]
            if {$half < 0} {
                lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
            }
            set strap($half,$n) [list $x0 $x1]
            term_rect m2 $x0 -17.7 $x1 -14.85
            for {set i $i0} {$i <= $i1} {incr i} {
                set x [expr {$half*($legx0 + $i*0.83)}]
                term_cut via1 [expr {$x-0.13}] -16.6 [expr {$x+0.13}] -15.15
            }
        }
    }

    # switches under their legs; s0 to s2 share body rings
    set switchx {32.175 34.015 36.595 41.575 51.535 71.455}
    foreach half {-1 1} pad {p n} {
        for {set n 0} {$n <= 5} {incr n} {
            set xc [expr {$half*[lindex $switchx $n]}]
            set ring [term_switch XMZ${pad}${n} $xc $yswitch [expr {1 << $n}] $half $track($n)]

            # leg strap down to the drain bar, wider for the larger legs
            set low [expr {max([lindex $ring 0]+0.2, [lindex $strap($half,$n) 0])}]
            set high [expr {min([lindex $ring 1]-0.2, [lindex $strap($half,$n) 1])}]
            set width [expr {min($high-$low-0.2, max(0.8, (1 << $n)*0.15))}]
            set x [expr {($low+$high)/2.0}]
            set x0 [expr {$x-$width/2.0}]
            set x1 [expr {$x+$width/2.0}]
            term_rect m3 $x0 [expr {$yswitch+0.25}] $x1 -14.95
            term_cut via2 [expr {$x0+0.05}] -17.55 [expr {$x1-0.05}] -16.95
            term_cut via2 [expr {$x0+0.05}] [expr {$yswitch+0.3}] [expr {$x1-0.05}] [expr {$yswitch+0.9}]
            term_label zq${pad}$n m3 $x -22.0
        }
    }

    # ct plate: source bars of the switches, switch rings, capacitor top gates
    term_rect m2 -80.2 [expr {$yswitch-3.1}] 80.2 [expr {$yswitch-0.25}]
    term_rect m2 -111.5 [expr {$ycap1+$capw/2.0-2.12}] 111.5 [expr {$yswitch-3.1}]
    term_label ct m2 0 -38.0

    # isolated p-well of the switches, ring tied to vdd on the right
    term_rect dnwell -93.0 -37.4 93.0 -26.2
    term_ring nwell -93.4 -37.8 93.4 -25.8 1.7 1.6 1.9

    # Magic's full rules want the taps all round a ring this long, so the ring carries an
    # n-tap strip on every side, joined in li to the tap on the right.
    term_ring nsubdiff -92.9 -37.4 92.9 -26.2 0.9 0.8 0.9
    term_rect li -92.8 -26.9 92.8 -26.4
    term_rect li -92.8 -37.2 92.8 -36.8
    term_rect li -92.7 -37.2 -92.2 -26.4
    term_rect li 92.2 -37.2 92.7 -26.4
    term_rect nsubdiffcont -92.6 -26.735 92.6 -26.565
    term_rect nsubdiffcont -92.6 -37.085 92.6 -36.915
    term_rect nsubdiff 92.0 -31.0 92.9 -29.0
    term_rect li 92.2 -30.9 92.7 -28.4
    term_rect nsubdiffcont 92.365 -30.8 92.535 -30.1
    term_cut mcon 92.365 -29.585 92.535 -29.415
    term_rect m1 92.305 -29.615 92.595 -28.77
    term_cut via1 92.32 -29.03 92.58 -28.77
    term_rect m2 92.32 -29.06 92.58 -28.14
    term_cut via2 92.31 -28.44 92.59 -28.16

    # keeper between the pad halves
    device XMKEEP sky130_fd_pr__nfet_01v8_lvt 0 $yres w 10 l 0.15 nf 1
    term_rect m3 -3.0 -11.5 -2.0 -2.5
    term_rect m2 -3.0 -11.5 -0.09 -10.5
    term_cut via2 -2.64 -11.14 -2.36 -10.86
    term_cut via1 -0.35 -11.13 -0.09 -10.87
    term_rect m3 2.0 [expr {$yswitch-1.5}] 3.0 -13.5
    term_rect m2 0.09 -14.5 3.0 -13.5
    term_cut via2 2.36 -14.14 2.64 -13.86
    term_cut via2 2.36 [expr {$yswitch-1.14}] 2.64 [expr {$yswitch-0.86}]
    term_cut via1 0.09 -14.13 0.35 -13.87
    term_rect m1 -0.145 -7.84 0.145 -2.87
    term_cut via1 -0.13 -3.13 0.13 -2.87

    # The lower gate contact is unused, but alone it is under the metal 1
    # minimum area, so it gets a wider patch.
    term_rect m1 -0.3 -18.39 0.3 -18.16

    # top channel: vcmref and idle feeds, vss to the resistor and keeper rings
    term_rect m2 -15.0 -3.5 -2.0 -2.5
    term_rect m2 -0.4 -3.5 111.0 -2.5
    term_rect m2 -86.0 -6.0 104.5 -4.6
    foreach {x yring} {33.0 -8.47 84.0 -8.47 5.5 -8.555 30.4 -8.555} {
        foreach half {-1 1} {
            set xd [expr {$half*$x}]
            term_cut mcon [expr {$xd-0.085}] [expr {$yring-0.085}] [expr {$xd+0.085}] [expr {$yring+0.085}]
            term_rect m1 [expr {$xd-0.145}] [expr {$yring-0.115}] [expr {$xd+0.145}] -5.17
            term_cut via1 [expr {$xd-0.13}] -5.43 [expr {$xd+0.13}] -5.17
        }
    }
    term_cut mcon -0.685 -7.3 -0.515 -7.13
    term_rect m1 -0.745 -7.33 -0.455 -5.17
    term_cut via1 -0.73 -5.43 -0.47 -5.17
    term_cut via2 96.8 -5.9 104.2 -4.7

    # capacitor rows: gates on ct, diffusion and body on vss
    # Each row is ten 4-finger units whose shared body rings keep every part
    # of the long fingers within 15 um of a p-tap.  The vss columns sit over gates, so that their via2 cuts stay off the
    # via1 cuts of the diffusion stripes and body rings.
    set ctx {-78.05 -38.74 0 38.74 78.05}
    set vssx {-100.5 -58.395 -19.085 19.085 58.395 100.5}
    set vsscuts {-104.2 -100.75 -99.95 -96.8 -60.195 -56.595 -20.885 -17.285
                 17.285 20.885 56.595 60.195 96.8 99.95 100.75 104.2}
    set capmid [expr {$capw/2.0}]
    set pitch 22.3
    set edge [expr {$capunits*$pitch/2.0}]
    foreach yc [list $ycap1 $ycap2] row {1 2} {
        set stripes {}
        set rings [list [expr {-$edge}]]
        for {set u 0} {$u < $capunits} {incr u} {
            set xc [expr {($u - ($capunits-1)/2.0)*$pitch}]
            device XMCT${row}_$u sky130_fd_pr__nfet_01v8 $xc $yc w $capw l 5 nf 4
            lappend rings [expr {$xc + $pitch/2.0}]
            for {set k 0} {$k <= 4} {incr k} {
                lappend stripes [expr {$xc + ($k-2)*5.29}]
            }
            for {set k 0} {$k < 4} {incr k} {
                set s [expr {$xc + ($k-2)*5.29}]
                foreach sign {1 -1} {
                    set yp [expr {$yc + $sign*($capmid+0.275)}]
                    term_cut via1 [expr {$s+0.4}] [expr {$yp-0.13}] [expr {$s+4.89}] [expr {$yp+0.13}]
                }
            }
        }
        foreach dy {-40 -20 0 20 40} {
            set yb [expr {$yc+$dy}]
            term_rect m2 [expr {-$edge-0.2}] [expr {$yb-1.5}] [expr {$edge+0.2}] [expr {$yb+1.5}]
            foreach s $stripes {
                term_cut via1 [expr {$s-0.13}] [expr {$yb-1.35}] [expr {$s+0.13}] [expr {$yb+1.35}]
            }
            foreach xr $rings {
                term_rect m1 [expr {$xr-0.13}] [expr {$yb-1.36}] [expr {$xr+0.13}] [expr {$yb+1.36}]
                term_cut mcon [expr {$xr-0.085}] [expr {$yb-1.3}] [expr {$xr+0.085}] [expr {$yb-0.1}]
                term_cut via1 [expr {$xr-0.13}] [expr {$yb+0.1}] [expr {$xr+0.13}] [expr {$yb+1.3}]
            }
            foreach {x0 x1} $vsscuts {
                term_cut via2 $x0 [expr {$yb-1.3}] $x1 [expr {$yb+1.3}]
            }
        }
    }
    term_rect m2 [expr {-$edge}] [expr {$ycap2+$capmid-2.12}] $edge [expr {$ycap1-$capmid+2.12}]
    term_rect m2 [expr {-$edge}] [expr {$ycap2-$capmid-0.48}] $edge [expr {$ycap2-$capmid+2.12}]
    foreach x $ctx {
        term_rect m3 [expr {$x-2.0}] [expr {$ycap2-$capmid-0.4}] [expr {$x+2.0}] -35.0
        term_cut via2 [expr {$x-1.9}] -39.8 [expr {$x+1.9}] -36.0
        term_cut via2 [expr {$x-1.9}] [expr {$ycap2+$capmid+0.6}] [expr {$x+1.9}] [expr {$ycap1-$capmid-0.7}]
        term_cut via2 [expr {$x-1.9}] [expr {$ycap2-$capmid+0.1}] [expr {$x+1.9}] [expr {$ycap2-$capmid+1.9}]
    }
    foreach x $vssx {
        set w [expr {abs($x) > 100 ? 4.0 : 2.0}]
        set ytop [expr {$x > 100 ? 0 : $ycap1+42.0}]
        term_rect m3 [expr {$x-$w}] [expr {$ycap2-41.6}] [expr {$x+$w}] $ytop
    }

    # pins and their feeds
    for {set n 5} {$n >= 0} {incr n -1} {
        set x0 [expr {-111.5 + (5-$n)*2.0}]
        pin zq\[$n\] m3 $x0 -2.0 [expr {$x0+1.0}] 0
        term_rect m3 $x0 [expr {$track($n)-0.25}] [expr {$x0+1.0}] -2.0
        term_rect m2 $x0 [expr {$track($n)-0.25}] 79.8 [expr {$track($n)+0.25}]
        term_cut via2 [expr {$x0+0.36}] [expr {$track($n)-0.14}] [expr {$x0+0.64}] [expr {$track($n)+0.14}]
    }
    pin vcmref m3 -15.0 -2.0 -14.0 0
    term_rect m3 -15.0 -3.5 -14.0 -2.0
    term_cut via2 -14.64 -3.14 -14.36 -2.86
    term_cut via2 -2.64 -3.14 -2.36 -2.86
    pin padp m3 -12.0 -2.0 -5.0 0
    term_rect m3 -12.0 -6.6 -5.0 -2.0
    pin padn m3 5.0 -2.0 12.0 0
    term_rect m3 5.0 -6.6 12.0 -2.0
    pin vdd m3 87.0 -2.0 95.0 0
    term_rect m3 87.0 -28.5 95.0 -2.0
    pin vss m3 96.5 -2.0 104.5 0
    pin idle m3 110.0 -2.0 111.0 0
    term_rect m3 110.0 -3.5 111.0 -2.0
    term_cut via2 110.36 -3.14 110.64 -2.86

    term_cuts_paint
}

# drv output stage: switches, tails, enables and their decode logic

proc out_rect {layer x0 y0 x1 y1} {
    rect $layer [grid $x0] [grid $y0] [grid $x1] [grid $y1]
}

# m2 bar that a spine of the same net may drop a via onto
proc out_bar {net x0 y0 x1 y1} {
    out_rect m2 $x0 $y0 $x1 $y1
    dict lappend ::out_bars $net [list $x0 $y0 $x1 $y1]
    lappend ::out_log [list m2 $net $x0 $y0 $x1 $y1]
}

# vertical m3 strap, drawn once every bar is down
proc out_spine {net x y0 y1 {width 0.4}} {
    lappend ::out_spines [list $net $x $y0 $y1 $width]
}

# the strap with a via2 on every bar of its net that it crosses
proc out_spine_draw {net x y0 y1 width} {
    set half [expr {$width / 2.0}]
    out_rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    lappend ::out_log [list m3 $net [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
    if {![dict exists $::out_bars $net]} {
        return
    }
    foreach bar [dict get $::out_bars $net] {
        lassign $bar bx0 by0 bx1 by1
        if {$bx0 > $x - $half + 0.01 || $bx1 < $x + $half - 0.01} continue
        set vy0 [expr {max($by0, $y0 + 0.03)}]
        set vy1 [expr {min($by1, $y1 - 0.03)}]
        if {$vy1 - $vy0 < 0.28} continue
        out_rect via2 [expr {$x - $half + 0.06}] $vy0 [expr {$x + $half - 0.06}] $vy1
    }
}

# The switch gates keep their m1 bars and meet a spine through a small m2
# landing, because full m2 bars added to the gate load.
proc out_land_draw {net x y0 y1} {
    if {![dict exists $::out_lands $net]} {
        return
    }
    foreach land [dict get $::out_lands $net] {
        lassign $land dx0 dx1 mx0 mx1 gy
        if {$x < $dx0 || $x > $dx1 || $gy - 0.15 < $y0 + 0.03 || $gy + 0.15 > $y1 - 0.03} continue
        out_rect m1 [expr {min($x - 0.25, $mx1)}] [expr {$gy - 0.145}] [expr {max($x + 0.25, $mx0)}] [expr {$gy + 0.145}]
        out_rect via1 [expr {$x - 0.13}] [expr {$gy - 0.13}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
        out_rect m2 [expr {$x - 0.3}] [expr {$gy - 0.15}] [expr {$x + 0.3}] [expr {$gy + 0.15}]
        out_rect via2 [expr {$x - 0.14}] [expr {$gy - 0.15}] [expr {$x + 0.14}] [expr {$gy + 0.15}]
        lappend ::out_log [list m2 $net [expr {$x - 0.3}] [expr {$gy - 0.15}] [expr {$x + 0.3}] [expr {$gy + 0.15}]]
    }
}

proc out_pitch {length} {
    dict get {0.15 0.48 0.35 0.64 0.5 0.79} $length
}

proc out_width {length fingers} {
    expr {$fingers * [out_pitch $length] + 0.29}
}

# Generator instance with its left diffusion edge on xl and centre on yc.
# Every source/drain stripe takes the net of its place in stripes ("" for
# none), gates holds the nets of the lower and upper gate bars, and the m2
# bars span bx0..bx1 unless spans gives a net its own extent.
proc out_mos {name type wf length fingers xl yc stripes gates bx0 bx1 {spans {}}} {
    set pitch [out_pitch $length]
    set xc [expr {$xl + [out_width $length $fingers] / 2.0}]
    device $name sky130_fd_pr__${type}_01v8 [grid $xc] [grid $yc] w $wf l $length nf $fingers guard 0 viasrc 0 viadrn 0
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set first [expr {$xc - $fingers * $pitch / 2.0}]

    # gate bars
    foreach side {-1 1} net $gates {
        lassign [out_gate_bar $side $fingers $length $first $pitch $yc $wf $offset] cx0 cx1 gy
        if {$net eq ""} continue
        out_rect via1 [expr {$cx0 - 0.13}] [expr {$gy - 0.13}] [expr {$cx1 + 0.13}] [expr {$gy + 0.13}]
        lassign [dict get [dict merge [list $net [list $bx0 $bx1]] $spans] $net] x0 x1
        out_bar $net $x0 [expr {$gy - 0.15}] $x1 [expr {$gy + 0.15}]
    }

    # source and drain bars
    set nets {}
    foreach net $stripes {
        if {$net ne "" && $net ni $nets} {
            lappend nets $net
        }
    }
    set order $nets
    if {[llength $nets] == 2 && $wf > 9} {
        set order {}
        for {set pair 0} {$pair < ceil($wf / 8.0)} {incr pair} {
            lappend order {*}$nets
        }
    }
    set count [llength $order]
    set gap [expr {$wf >= 4 ? 1.0 : 0.3}]
    set height [expr {($wf - $gap * ($count - 1)) / $count}]
    if {$height > 2.9} {
        set height 2.9
        set gap [expr {($wf - $count * $height) / ($count - 1)}]
    }

    # Metal sits on a stripe only where the bar of its own net crosses, so
    # neighbouring stripes of the other net face each other on li alone.
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $order $k]
        set y1 [grid [expr {$yc + $wf / 2.0 - $k * ($height + $gap)}]]
        set y0 [grid [expr {$y1 - $height}]]
        set i 0
        foreach stripe $stripes {
            if {$stripe eq $net} {
                set x [expr {$first + $i * $pitch}]
                out_rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
                out_rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.01}] [expr {$x + 0.13}] [expr {$y1 - 0.01}]
                out_rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.04}] [expr {$x + 0.13}] [expr {$y1 - 0.04}]
            }
            incr i
        }
        lassign [dict get [dict merge [list $net [list $bx0 $bx1]] $spans] $net] x0 x1
        out_bar $net $x0 $y0 $x1 $y1
    }
}

# stripe nets alternating from the left end
proc out_alternate {even odd fingers} {
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$i % 2 ? $odd : $even}]
    }
    return $stripes
}

# one-finger dummy, all of it tied by m1 to the tap strip at tapy
proc out_dummy {name type wf length xl yc tapy} {
    set pitch [out_pitch $length]
    set xc [expr {$xl + [out_width $length 1] / 2.0}]
    device $name sky130_fd_pr__${type}_01v8 [grid $xc] [grid $yc] w $wf l $length nf 1 guard 0 viasrc 0 viadrn 0
    set y0 [expr {$tapy > $yc ? $yc + $wf / 2.0 - 1.0 : $tapy}]
    set y1 [expr {$tapy > $yc ? $tapy : $yc - $wf / 2.0 + 1.0}]
    out_rect m1 [expr {$xc - $pitch / 2.0 - 0.115}] $y0 [expr {$xc + $pitch / 2.0 + 0.115}] $y1
    set y0 [expr {$tapy > $yc ? $yc + $wf / 2.0 - 0.9 : $yc - $wf / 2.0 + 0.1}]
    foreach x [list [expr {$xc - $pitch / 2.0}] [expr {$xc + $pitch / 2.0}]] {
        out_rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$y0 + 0.8}]
    }

    # the far gate contact alone is under the m1 minimum area
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set gy [expr {$tapy > $yc ? $yc - $wf / 2.0 - $offset : $yc + $wf / 2.0 + $offset}]
    out_rect m1 [expr {$xc - 0.2}] [expr {$gy - 0.115}] [expr {$xc + 0.2}] [expr {$gy + 0.115}]
}

# well or substrate tap strip on li and m1
proc out_tap {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    out_rect $diffusion $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    out_rect li [expr {$x0 + 0.05}] [expr {$y - 0.085}] [expr {$x1 - 0.05}] [expr {$y + 0.085}]
    out_rect $contact [expr {$x0 + 0.13}] [expr {$y - 0.085}] [expr {$x1 - 0.13}] [expr {$y + 0.085}]
    out_rect m1 [expr {$x0 + 0.05}] [expr {$y - 0.145}] [expr {$x1 - 0.05}] [expr {$y + 0.145}]
    out_rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# via1 from a tap strip's m1 up to a small m2 pad for a spine
proc out_tap_drop {net x y} {
    out_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    out_bar $net [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
}

# spine x positions on a 0.8 um grid inside x0..x1, clear of the reserved ones
proc out_tracks {x0 x1 reserved} {
    set found {}
    for {set x [expr {$x0 + 0.45}]} {$x <= $x1 - 0.45 + 1e-6} {set x [expr {$x + 0.8}]} {
        set clear 1
        foreach r $reserved {
            if {abs($x - $r) < 0.8 - 1e-6} {
                set clear 0
            }
        }
        if {$clear} {
            lappend found $x
        }
    }
    return $found
}

# kinds of spine in a leg column: 1 supply, 2 leg, 3 enable gate, 4 bias
# gate, 5 tail, 0 none. Wide columns leave every other track empty, because
# long tail and leg spines side by side at minimum space added about 0.3 pF
# to the MSB tail node, and keep a tail spine 3.2 um or more from the nearest
# leg spine.
proc out_kinds {count} {
    if {$count < 4} {
        error "leg column too narrow for its spines"
    }
    if {$count < 8} {
        set kinds {}
        for {set i 0} {$i < $count} {incr i} {
            lappend kinds [lindex {1 2 3 4 1 2 1} $i]
        }
        return $kinds
    }
    set kinds {}
    for {set i 0} {$i < $count} {incr i} {
        lappend kinds [lindex {1 0 2 0 3 0 1 0 0 0 5 0 1 0 4 0} [expr {$i % 16}]]
    }
    if {4 ni $kinds} {
        lset kinds [expr {$count - 1 - ($count % 2 == 0)}] 4
    }
    return $kinds
}

proc out_half {wf type} {
    expr {$wf / 2.0 + ($type eq "pfet" ? 0.32 : 0.275) + 0.62}
}

# Generator instance without source and drain contacts, which are drawn
# here. The first net of order gets its m1 and m2 bar in a band at the top of
# the fingers, the second at the bottom (mid puts a net across the middle).
# A net in full has li and contacts along its whole stripe, less short at the
# far end; any other net has them under its band only, so its stripes face
# the other net's on li for a short length. Bars of a row that share a net
# take the band position of its narrowest finger (anchor), stay inset from
# the gate bars, and a shared gate bar reaches the contacts of the widest.
# A net in deep also has mcon and m1 along its whole stripe, and its band
# takes all the height that the other band leaves.
proc out_band {name type wf length fingers xl yc stripes gates bx0 bx1 order bands {spans {}} {anchor 0} {inset 0} {reach 0} {full {}} {mid {}} {short 0} {landing 0} {deep {}}} {
    set pitch [out_pitch $length]
    set xc [expr {$xl + [out_width $length $fingers] / 2.0}]
    set options [list w $wf l $length nf $fingers guard 0 viasrc 0 viadrn 0 diffcov 1]
    set ycell $yc
    if {[lindex $gates 0] eq ""} {
        # without the lower gate contacts the generator's origin sits above the diffusion centre
        lappend options botc 0
        set ycell [expr {$yc + ($type eq "pfet" ? 0.18 : 0.155)}]
    }
    device $name sky130_fd_pr__${type}_01v8 [grid $xc] [grid $ycell] {*}$options
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set first [expr {$xc - $fingers * $pitch / 2.0}]
    set contact [expr {$type eq "pfet" ? "pdc" : "ndc"}]

    # gate bars
    foreach side {-1 1} net $gates {
        if {$net eq ""} continue
        lassign [out_gate_bar $side $fingers $length $first $pitch $yc $wf $offset] cx0 cx1 gy
        if {$landing} {
            dict lappend ::out_lands $net [list [expr {$bx0 + 0.3}] [expr {$bx1 - 0.3}] [expr {$cx0 - 0.16}] [expr {$cx1 + 0.16}] $gy]
            continue
        }
        out_rect via1 [expr {$cx0 - 0.13}] [expr {$gy - 0.13}] [expr {$cx1 + 0.13}] [expr {$gy + 0.13}]
        lassign [dict get [dict merge [list $net [list $bx0 $bx1]] $spans] $net] x0 x1

        # a gate bar shared with wider devices reaches up to their contacts
        set far [expr {$yc + $side * (max($wf, $reach) / 2.0 + $offset + 0.03)}]
        out_bar $net $x0 [expr {min($gy, $far) - 0.15}] $x1 [expr {max($gy, $far) + 0.15}]
    }

    # source and drain bands, each no taller than the finger allows; a row of
    # devices with a bar in common anchors the bands at its narrowest finger
    if {$anchor == 0} {
        set anchor $wf
    }
    set inset [expr {max(0.0, min($inset, ($anchor - 0.4) / 2.0 - 0.34))}]

    # A drain band across the middle of the fingers halves the path its
    # current spreads through the diffusion; fingers too short for it keep
    # the bands at the ends, contacted along their whole length.
    set midband 0
    if {$mid ne ""} {
        set midband [expr {min([lindex $bands [lsearch $order $mid]], $anchor - 1.3)}]
        if {$midband < 0.34} {
            set mid ""
            lappend full {*}$order
        }
    }
    # The generator leaves one small contact at the centre of every stripe,
    # so li of a band either keeps 0.17 um clear of it or runs into it.
    set limited [lmap band $bands {expr {min($band, ($anchor - 0.4) / 2.0 - $inset)}}]
    foreach net $order band $bands side {1 -1} other [lreverse $limited] {
        set band [expr {min($band, ($anchor - 0.4) / 2.0 - $inset)}]
        if {$net in $deep && $mid eq ""} {
            set band [expr {$anchor - 0.4 - 2.0 * $inset - $other}]
        }
        if {$mid ne ""} {
            set band [expr {min($band, $anchor / 2.0 - 0.06 - $inset - $midband / 2.0 - 0.25)}]
        }
        if {$net eq $mid} {
            set y0 [grid [expr {$yc - $midband / 2.0}]]
            set y1 [grid [expr {$yc + $midband / 2.0}]]
            set li0 $y0
            set li1 $y1
        } elseif {$side > 0} {
            set y1 [grid [expr {$yc + $anchor / 2.0 - 0.06 - $inset}]]
            set y0 [grid [expr {$y1 - $band}]]
            set li0 [expr {$y0 - $yc < 0.34 ? $yc - 0.1 : $y0}]
            set li1 $y1
        } else {
            set y0 [grid [expr {$yc - $anchor / 2.0 + 0.06 + $inset}]]
            set y1 [grid [expr {$y0 + $band}]]
            set li0 $y0
            set li1 [expr {$yc - $y1 < 0.34 ? $yc + 0.1 : $y1}]
        }

        # Contacts run along the whole stripe where its current must not
        # spread through the diffusion, which is unsilicided. Short of the far
        # end by a little (short) they still keep the spreading small, and two
        # facing stripes of the two nets then overlap for less of their length.
        set c0 [expr {max($y0 + 0.08, $side > 0 ? $yc + 0.255 : -1e6)}]
        set c1 [expr {min($y1 - 0.08, $side < 0 ? $yc - 0.255 : 1e6)}]
        if {$net eq $mid} {
            set c0 [expr {$y0 + 0.08}]
            set c1 [expr {$y1 - 0.08}]
        } elseif {$net in $full} {
            set shorten [expr {$net in $deep ? 0 : $short}]
            set li0 [expr {$yc - $wf / 2.0 + 0.06 + ($side > 0 ? $shorten : 0)}]
            set li1 [expr {$yc + $wf / 2.0 - 0.06 - ($side < 0 ? $shorten : 0)}]
            set c0 [expr {$li0 + 0.08}]
            set c1 [expr {$li1 - 0.08}]
        }
        set i 0
        foreach stripe $stripes {
            if {$stripe eq $net} {
                set x [expr {$first + $i * $pitch}]
                out_rect li [expr {$x - 0.085}] $li0 [expr {$x + 0.085}] $li1
                foreach {p0 p1} [list $c0 [expr {min($c1, $yc - 0.255)}] [expr {max($c0, $yc + 0.255)}] $c1] {
                    if {$p1 - $p0 >= 0.17} {
                        out_rect $contact [expr {$x - 0.085}] $p0 [expr {$x + 0.085}] $p1
                    }
                }
                out_rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
                out_rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
                if {$net in $deep} {
                    out_rect mcon [expr {$x - 0.085}] [expr {$li0 + 0.06}] [expr {$x + 0.085}] [expr {$li1 - 0.06}]
                    out_rect m1 [expr {$x - 0.13}] $li0 [expr {$x + 0.13}] $li1
                }
                out_rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            }
            incr i
        }
        lassign [dict get [dict merge [list $net [list $bx0 $bx1]] $spans] $net] x0 x1
        out_bar $net $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    }
}

# free spine positions in the switch bank: grid points inside x0..x1 whose
# column is clear of other bank spines over y0..y1 and of the pad columns
# m1 bar over one side's gate contacts (alternate sides for short interleaved fingers)
proc out_gate_bar {side fingers length first pitch yc wf offset} {
    set contacts {}
    for {set j 0} {$j < $fingers} {incr j} {
        if {$length < 0.26 && $fingers > 1 && (($j % 2 == 0) != ($side < 0))} continue
        lappend contacts [expr {$first + ($j + 0.5) * $pitch}]
    }
    set cx0 [lindex $contacts 0]
    set cx1 [lindex $contacts end]
    set gy [expr {$yc + $side * ($wf / 2.0 + $offset + 0.03)}]
    out_rect m1 [expr {$cx0 - 0.16}] [expr {$gy - 0.145}] [expr {$cx1 + 0.16}] [expr {$gy + 0.145}]
    return [list $cx0 $cx1 $gy]
}

# tap strip from the left edge to x1, cut around the logic column where asked, tied to its trunk
proc out_tap_row {kind y x1 split cut net netx} {
    if {$split} {
        out_tap $kind 0.5 [lindex $cut 0] $y
        out_tap $kind [lindex $cut 1] $x1 $y
    } else {
        out_tap $kind 0.5 $x1 $y
    }
    out_tap_drop $net 1.0 $y
    out_rect via1 [expr {$netx - 3.8}] [expr {$y - 0.13}] [expr {$netx + 3.8}] [expr {$y + 0.13}]
    out_bar $net [expr {$netx - 4.0}] [expr {$y - 0.16}] [expr {$netx + 4.0}] [expr {$y + 0.16}]
}

proc out_pick {x0 x1 y0 y1 count} {
    set found {}
    for {set x [expr {$::out_grid + 0.7 * ceil(($x0 + 0.35 - $::out_grid) / 0.7)}]} {$x <= $x1 - 0.35 + 1e-6 && [llength $found] < $count} {set x [expr {$x + 0.7}]} {
        set clear 1
        foreach keep $::out_keepout {
            lassign $keep k0 k1
            if {$x > $k0 - 0.6 && $x < $k1 + 0.6} {
                set clear 0
            }
        }
        foreach used $::out_used {
            lassign $used ux uy0 uy1
            if {abs($ux - $x) < 0.65 && $uy0 < $y1 + 0.5 && $uy1 > $y0 - 0.5} {
                set clear 0
            }
        }
        if {$clear} {
            lappend found [grid $x]
            lappend ::out_used [list $x $y0 $y1]
        }
    }
    if {[llength $found] < $count} {
        error "bank spines: [llength $found] of $count found in $x0..$x1"
    }
    return $found
}

# Pad plate: the pad bars of the switch rows are joined through metal 3 and 4
# to a metal-5 plate over the pad's half of the bank, which the bond pad
# lands on. The metal 3 breaks around every spine, 0.4 um clear of another
# net's. Metal 3 and 4 reach past the band on the far side from the fingers,
# where the via3 and via4 cuts sit: 1.4 um at the P rows, and 4.2 um at the
# bottom row, whose N switches draw the whole current at the far end of the
# plate.
proc out_pad_plate {pad ytop centres middle} {
    set bars {}
    foreach bar [dict get $::out_bars $pad] {
        set bar [lmap value $bar {grid $value}]
        if {$bar ni $bars} {
            lappend bars $bar
        }
    }
    set x0 [tcl::mathfunc::min {*}[lmap bar $bars {lindex $bar 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 2}]]

    # the two plates keep 10 um apart, which holds their coupling near what 20 um plates had
    if {$x1 < $middle} {
        set x1 [expr {min($x1, $middle - 5.0)}]
    } else {
        set x0 [expr {max($x0, $middle + 5.0)}]
    }
    set y0 1e6
    foreach bar $bars {
        lassign $bar bx0 by0 bx1 by1

        # the band's far side from the fingers of its row
        set level [expr {($by0 + $by1) / 2.0}]
        set centre [lindex $centres 0]
        foreach c $centres {
            if {abs($c - $level) < abs($centre - $level)} {
                set centre $c
            }
        }
        set rise [expr {$centre == [tcl::mathfunc::min {*}$centres] ? 4.0 : 1.2}]
        if {$level > $centre} {
            set e0 [expr {$by1 + 0.1}]
        } else {
            set e0 [expr {$by0 - 0.1 - $rise}]
        }
        set e1 [expr {$e0 + $rise}]
        set m0 [expr {min($by0, $e0) - 0.1}]
        set m1 [expr {max($by1, $e1) + 0.1}]

        set blocked {}
        foreach spine $::out_spines {
            lassign $spine net sx sy0 sy1 size
            if {$sy1 < $m0 - 0.4 || $sy0 > $m1 + 0.4} continue
            set margin [expr {$net eq $pad ? 0.0 : 0.4}]
            lappend blocked [list [expr {$sx - $size / 2.0 - $margin}] [expr {$sx + $size / 2.0 + $margin}]]
        }
        set x [expr {$bx0 + 0.1}]
        lappend blocked [list [expr {$bx1 - 0.1}] $bx1]
        foreach span [lsort -real -index 0 $blocked] {
            lassign $span k0 k1
            set k0 [expr {min($k0, $bx1 - 0.1)}]
            if {$k0 - $x >= 0.4} {
                lappend ::out_pad_cuts [list [grid $x] [grid $k0] $by0 $by1 $e0 $e1]
            }
            set x [expr {max($x, $k1)}]
        }
        out_rect m4 $bx0 $m0 $bx1 $m1
        lappend ::out_pad_vias [list [expr {max($bx0, $x0) + 0.3}] $e0 [expr {min($bx1, $x1) - 0.3}] $e1]
        set y0 [expr {min($y0, $m0)}]
    }
    out_rect m5 $x0 $y0 $x1 $ytop
    lappend ::spots(drv_out) $pad [list $x0 [expr {$ytop - 2.0}] $x1 $ytop]
}

# Contacts of the pad plates, painted once all their metal is down. Magic
# keeps only two contacts stacked in one place, so via2 sits on the band over
# the stripes' via1 and via3 beside it, under the via4 cuts.
proc out_pad_contacts {} {
    foreach cut $::out_pad_cuts {
        lassign $cut x0 x1 by0 by1 e0 e1
        out_rect m3 $x0 [expr {min($by0, $e0) - 0.1}] $x1 [expr {max($by1, $e1) + 0.1}]
    }
    foreach cut $::out_pad_cuts {
        lassign $cut x0 x1 by0 by1 e0 e1
        out_rect via2 [expr {$x0 + 0.06}] $by0 [expr {$x1 - 0.06}] $by1
        out_rect via3 [expr {$x0 + 0.03}] $e0 [expr {$x1 - 0.03}] $e1
    }
    foreach cut $::out_pad_vias {
        out_rect via4 {*}$cut
    }
}

# Supply strap: metal 4 and 5 over a supply bus, with via3 on every supply
# spine where it meets the bus, so the leg columns draw their current from a
# sheet instead of along the bus. The via4 cuts sit on the strap beyond the bus.
proc out_supply_strap {net x0 x1 y0 y1 bus0 bus1 port} {
    out_rect m4 $x0 $y0 $x1 $y1
    out_rect m5 $x0 $y0 $x1 $y1
    foreach sx $::out_supply {
        out_rect via3 [expr {$sx - 0.16}] [expr {$bus0 + 0.1}] [expr {$sx + 0.16}] [expr {$bus1 - 0.1}]
    }
    if {$y1 - $bus1 > $bus0 - $y0} {
        out_rect via4 [expr {$x0 + 0.3}] [expr {$bus1 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    } else {
        out_rect via4 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$bus0 - 0.3}]
    }
    lappend ::spots(drv_out) $net [list [expr {$port - 1.0}] [expr {$y0 + 0.5}] [expr {$port + 1.0}] [expr {$y1 - 0.5}]]
}

proc draw_out {} {
    load drv_out -silent
    set ::out_bars {}
    set ::out_lands {}
    set ::out_log {}
    set ::out_spines {}
    set ::out_used {}
    set ::out_keepout {}
    set ::out_supply {}
    set ::out_pad_cuts {}
    set ::out_pad_vias {}
    set ::spots(drv_out) {}

    # segments from the left, MSB next to the switch bank: switch fingers a
    # pad (P, P finger width, N, N finger width), then legs
    # {name pleg nleg P gate N gate A rows wf B rows wf F rows wf G rows wf}
    set segments {
        postl {postl_ptail postl_ntail gpl gplb 11 7.5 4 3.75} {
            {POSTLK3 postl_plegk3 postl_nlegk3 post_off3 post_on3 {14 13 13} 8.0 {8 8 8 8 8 8} 7.77 {9 9} 3.94 {8 7 7} 5.55}
            {POSTLK2 postl_plegk2 postl_nlegk2 post_off2 post_on2 {7 7 6} 8.0 {4 4 4 4 4 4} 7.77 {5 5} 3.55 {4 4 4} 5.08}
            {POSTLK1 postl_plegk1 postl_nlegk1 post_off1 post_on1 {4 4 4} 6.67 {2 2 2 2 2 2} 7.77 {3 3} 2.96 {2 2 2} 5.08}
            {POSTLK0 postl_plegk0 postl_nlegk0 post_off0 post_on0 {3 3 2} 5.0 {1 1 1 1 1 1} 7.77 {2 2} 2.22 {2 1 1} 3.81}
        }
        postm {postm_ptail postm_ntail gpm gpmb 22 7.5 8 3.75} {
            {POSTMK3 postm_plegk3 postm_nlegk3 post_off3 post_on3 {27 27 26} 8.0 {16 16 16 16 15 15} 7.94 {18 18} 3.94 {14 14 14} 5.81}
            {POSTMK2 postm_plegk2 postm_nlegk2 post_off2 post_on2 {14 13 13} 8.0 {8 8 8 8 8 8} 7.77 {9 9} 3.94 {8 7 7} 5.55}
            {POSTMK1 postm_plegk1 postm_nlegk1 post_off1 post_on1 {7 7 6} 8.0 {4 4 4 4 4 4} 7.77 {5 5} 3.55 {4 4 4} 5.08}
            {POSTMK0 postm_plegk0 postm_nlegk0 post_off0 post_on0 {4 4 4} 6.67 {2 2 2 2 2 2} 7.77 {3 3} 2.96 {2 2 2} 5.08}
        }
        lsb {lsb_ptail lsb_ntail gl glb 22 8.0 8 4.0} {
            {LSBBASE lsb_plegbase lsb_nlegbase idle active {45 45 46} 7.91 {26 26 26 26 27 27} 7.93 {30 30} 3.98 {24 23 23} 5.86}
            {LSBT5 lsb_plegt5 lsb_nlegt5 trim_off5 trim_on5 {10 9 9} 7.31 {5 5 5 5 5 5} 7.96 {6 6} 3.79 {5 5 4} 5.58}
            {LSBT4 lsb_plegt4 lsb_nlegt4 trim_off4 trim_on4 {6 5 5} 6.4 {3 3 3 3 2 2} 7.46 {3 3} 3.79 {3 3 2} 4.88}
            {LSBT3 lsb_plegt3 lsb_nlegt3 trim_off3 trim_on3 {3 3 2} 6.4 {2 2 1 1 1 1} 7.46 {2 2} 2.84 {2 1 1} 4.88}
            {LSBT2 lsb_plegt2 lsb_nlegt2 trim_off2 trim_on2 {2 1 1} 6.4 {1 1 1 1 0 0} 7.46 {1 1} 2.84 {1 1 0} 4.88}
            {LSBT1 lsb_plegt1 lsb_nlegt1 trim_off1 trim_on1 {1 1 0} 6.4 {1 1 0 0 0 0} 7.46 {1 0} 2.84 {1 0 0} 4.88}
            {LSBT0 lsb_plegt0 lsb_nlegt0 trim_off0 trim_on0 {1 1 0} 3.2 {1 0 0 0 0 0} 7.46 {1 0} 1.42 {1 0 0} 2.44}
        }
        msb {msb_ptail msb_ntail gm gmb 44 8.0 16 4.0} {
            {MSB msb_pleg msb_nleg idle active {107 107 106} 8.0 {63 63 62 62 62 62} 7.98 {71 71} 4.0 {55 55 54} 5.95}
        }
    }

    # N rows from the bottom
    set top(bottom) 11.4
    set below bottom
    foreach {row wf} {G3 5.95 G2 5.95 G1 5.95 F2 4.0 F1 4.0} {
        set yc($row) [grid [expr {$top($below) + [out_half $wf nfet]}]]
        set top($row) [grid [expr {$yc($row) + [out_half $wf nfet]}]]
        set below $row
    }
    set ntaps [list $top(bottom) $top(G3) $top(G2) $top(G1) $top(F2) $top(F1)]

    # N enable gate tracks, then the N tail tracks
    set y [expr {$top(F1) + 0.75}]
    foreach net {active trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5 post_on0 post_on1 post_on2 post_on3} {
        set track($net) [grid $y]
        set y [expr {$y + 0.8}]
    }
    set edge [expr {$y - 0.8 + 1.7}]
    foreach segment {msb lsb postm postl} width {2.0 1.5 0.8 0.8} {
        set ntrack($segment) [list [grid $edge] [grid [expr {$edge + $width}]]]
        set edge [expr {$edge + $width + 2.5}]
    }

    # P tails, the P tail tracks, P enables
    set tap(B6) [grid [expr {$edge + 0.5}]]
    set ptaps [list $tap(B6)]
    set below B6
    foreach row {B6 B5 B4 B3 B2 B1} {
        if {$row ne "B6"} {
            set tap($row) $top($below)
        }
        set yc($row) [grid [expr {$tap($row) + [out_half 8.0 pfet]}]]
        set top($row) [grid [expr {$yc($row) + [out_half 8.0 pfet]}]]
        lappend ptaps $top($row)
        set below $row
    }
    set edge [expr {$top(B1) + 1.5}]
    foreach segment {msb lsb postm postl} width {2.0 1.5 0.8 0.8} {
        set ptrack($segment) [list [grid $edge] [grid [expr {$edge + $width}]]]
        set edge [expr {$edge + $width + 2.5}]
    }
    set tap(A3) [grid [expr {$edge + 0.5}]]
    lappend ptaps $tap(A3)
    set below A3
    foreach row {A3 A2 A1} {
        if {$row ne "A3"} {
            set tap($row) $top($below)
        }
        set yc($row) [grid [expr {$tap($row) + [out_half 8.0 pfet]}]]
        set top($row) [grid [expr {$yc($row) + [out_half 8.0 pfet]}]]
        lappend ptaps $top($row)
        set below $row
    }

    # supply bus and gate tracks over the P enables, pins above them
    set vddbus [list [grid [expr {$top(A1) + 0.75}]] [grid [expr {$top(A1) + 9.75}]]]
    set y [expr {[lindex $vddbus 1] + 0.6}]
    foreach net {pbias idle trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5 post_off0 post_off1 post_off2 post_off3} {
        set track($net) [grid $y]
        set y [expr {$y + 0.8}]
    }
    set ytop [grid [expr {$y + 2.6}]]
    set ypin [grid [expr {$ytop - 2.0}]]
    set vssbus {0.5 9.5}
    set track(ngate) 10.3

    # Switch gate tracks sit over the bank just above its top row and reach
    # only their own spines, 0.8 um between them, because tracks that ran side by
    # side across the region carried most of the gate load.
    set y [expr {$top(A3) + 1.1}]
    foreach net {gm gl gpm gpl gplb gpmb glb gmb} {
        set track($net) [grid $y]
        set y [expr {$y + 1.2}]
    }

    # the logic column stays at x = 19.5, so the other pins keep their places
    set pins {}
    set x 19.0

    # decode logic: one column a bit, then the two tail_en inverters
    set lx0 [expr {$x + 0.5}]
    set logic0 $lx0
    set bits {post[3] post_off3 post_on3 post[2] post_off2 post_on2 post[1] post_off1 post_on1 post[0] post_off0 post_on0
        trim[5] trim_off5 trim_on5 trim[4] trim_off4 trim_on4 trim[3] trim_off3 trim_on3
        trim[2] trim_off2 trim_on2 trim[1] trim_off1 trim_on1 trim[0] trim_off0 trim_on0}
    set bx [expr {$lx0 + 1.0}]
    set logicend [expr {$bx + [llength $bits] / 3 * 3.0 + 6.0}]
    set wide [list vdd [list [expr {$lx0 + 0.1}] [expr {$logicend - 0.1}]] vss [list [expr {$lx0 + 0.1}] [expr {$logicend - 0.1}]] \
        active [list [expr {$lx0 + 0.1}] [expr {$logicend - 0.1}]]]
    set i 0
    foreach {in off on} $bits {
        incr i
        set bx0 [expr {$bx + 0.15}]
        set bx1 [expr {$bx + 2.85}]
        out_mos XMPND$i pfet 2 0.15 2 [grid [expr {$bx + 1.5 - [out_width 0.15 2] / 2.0}]] $yc(A1) [list $off vdd $off] [list $in active] $bx0 $bx1 $wide
        out_mos XMPIV$i pfet 4 0.15 1 [grid [expr {$bx + 1.5 - [out_width 0.15 1] / 2.0}]] $yc(A3) [list vdd $on] [list $off $off] $bx0 $bx1 $wide
        out_mos XMNND$i nfet 2 0.15 2 [grid [expr {$bx + 1.5 - [out_width 0.15 2] / 2.0}]] $yc(F1) [list $off "" vss] [list $in active] $bx0 $bx1 $wide
        out_mos XMNIV$i nfet 2 0.15 1 [grid [expr {$bx + 1.5 - [out_width 0.15 1] / 2.0}]] $yc(F2) [list vss $on] [list $off $off] $bx0 $bx1 $wide
        out_spine $in [expr {$bx + 0.5}] [expr {$top(F2) + 0.2}] $ytop
        out_spine $off [expr {$bx + 1.3}] [expr {$top(G1) + 0.2}] [expr {$track($off) + 0.2}]
        out_spine $on [expr {$bx + 2.1}] [expr {$top(G1) + 0.2}] [expr {$top(A3) - 0.2}]
        lappend pins [list $in [expr {$bx + 0.5}] 1.0]
        set bx [expr {$bx + 3.0}]
    }
    set ynen $top(G2)
    set ypen $top(B3)
    foreach name {0 1} in {tail_en idle} out {idle active} {
        set bx0 [expr {$bx + 0.15}]
        set bx1 [expr {$bx + 2.85}]
        set xl [grid [expr {$bx + 1.5 - [out_width 0.15 1] / 2.0}]]
        out_mos XMPEN$name pfet 16 0.15 1 $xl $ypen [list vdd $out] [list $in $in] $bx0 $bx1 [dict remove $wide active]
        out_mos XMNEN$name nfet 8 0.15 1 $xl $ynen [list vss $out] [list $in $in] $bx0 $bx1 [dict remove $wide active]
        set bx [expr {$bx + 3.0}]
    }
    set enx [expr {$bx - 6.0}]
    out_spine tail_en [expr {$enx + 0.5}] [expr {$ynen - 4.8}] $ytop
    out_spine idle [expr {$enx + 1.3}] [expr {$ynen - 4.8}] [expr {$track(idle) + 0.2}]
    out_spine idle [expr {$enx + 3.5}] [expr {$ynen - 4.8}] [expr {$track(idle) + 0.2}]
    out_spine active [expr {$enx + 4.3}] [expr {$ynen - 4.8}] [expr {$top(A1) - 0.2}]
    lappend pins [list tail_en [expr {$enx + 0.5}] 1.0]
    out_spine vdd [expr {$lx0 + 0.4}] [expr {$ypen - 9.0}] [lindex $vddbus 1]
    out_spine vss [expr {$lx0 + 0.4}] [lindex $vssbus 0] [expr {$top(F1) - 0.2}]

    # trunks to the supply and bias pins
    set tx [expr {$logicend + 1.5}]
    set vddx [expr {$tx + 4.0}]
    set vssx [expr {$tx + 14.0}]
    set rx [expr {$tx + 19.5}]
    foreach net {active idle ngate pbias} {
        set trunk($net) $rx
        set rx [expr {$rx + 2.0}]
    }
    lappend pins [list vdd $vddx 8.0] [list vss $vssx 8.0]
    foreach net {active idle ngate pbias} {
        lappend pins [list $net $trunk($net) 1.0]
    }

    # leg columns
    set x [expr {$rx + 1.0}]
    foreach {segment shared legs} $segments {
        lassign $shared ptail ntail gate gateb
        set column($segment) $x
        set x [expr {$x + 1.8}]
        set first($segment) $x
        set spans {}
        foreach leg $legs {
            lassign $leg name pleg nleg pgate fgate arows awf brows bwf frows fwf grows gwf
            set width 3.3
            foreach rows [list $arows $brows $frows $grows] length {0.15 0.5 0.15 0.35} {
                foreach fingers $rows {
                    set width [expr {max($width, [out_width $length $fingers] + 0.4)}]
                }
            }
            set width [expr {ceil($width * 10.0) / 10.0}]
            lappend spans [list $x [expr {$x + $width}]]
            set x [expr {$x + $width}]
        }
        set last $x
        set x [expr {$x + 1.8}]
        set end($segment) $x

        # Tail and bias bars run across every leg of the segment, so a few
        # spines serve them all.
        set common [list [expr {$first($segment) + 0.2}] [expr {$last - 0.2}]]
        set ncommon $common
        foreach leg $legs span $spans {
            if {[lindex $leg 10] < 2.8} {
                set ncommon [list [lindex $common 0] [expr {[lindex $span 0] - 0.2}]]
                break
            }
        }
        set anchor(B) 8.0
        set anchor(F) 4.0
        set anchor(G) 6.0
        set reach(B) 0
        set reach(G) 0
        foreach leg $legs {
            set reach(B) [expr {max($reach(B), [lindex $leg 8])}]
            set reach(G) [expr {max($reach(G), [lindex $leg 12])}]
            set anchor(G) [expr {min($anchor(G), [lindex $leg 12])}]
            set anchor(B) [expr {min($anchor(B), [lindex $leg 8])}]
            if {[lindex $leg 10] >= 2.8} {
                set anchor(F) [expr {min($anchor(F), [lindex $leg 10])}]
            }
        }

        # legs: enables, tails, N enables, N tails
        foreach leg $legs span $spans {
            lassign $leg name pleg nleg pgate fgate arows awf brows bwf frows fwf grows gwf
            lassign $span lx0 lx1
            set bx0 [expr {$lx0 + 0.2}]
            set bx1 [expr {$lx1 - 0.2}]
            set i 0
            foreach row {A1 A2 A3} fingers $arows {
                if {$fingers} {
                    set xl [grid [expr {($lx0 + $lx1 - [out_width 0.15 $fingers]) / 2.0}]]
                    out_band XMPE${name}_[incr i] pfet $awf 0.15 $fingers $xl $yc($row) [out_alternate vdd $pleg $fingers] [list $pgate $pgate] $bx0 $bx1 [list vdd $pleg] {2.9 2.9} \
                        {} 0 0 0 [list vdd $pleg]
                }
            }
            set i 0
            foreach row {B1 B2 B3 B4 B5 B6} fingers $brows {
                if {$fingers} {
                    set xl [grid [expr {($lx0 + $lx1 - [out_width 0.5 $fingers]) / 2.0}]]
                    out_band XMPT${name}_[incr i] pfet $bwf 0.5 $fingers $xl $yc($row) [out_alternate $pleg $ptail $fingers] {"" pbias} $bx0 $bx1 [list $pleg $ptail] {2.0 1.2} \
                        [list $ptail $common pbias $common] $anchor(B) 0 $reach(B) $pleg $ptail
                }
            }
            set i 0
            foreach row {F1 F2} fingers $frows {
                if {$fingers} {
                    set xl [grid [expr {($lx0 + $lx1 - [out_width 0.15 $fingers]) / 2.0}]]
                    out_band XMNE${name}_[incr i] nfet $fwf 0.15 $fingers $xl $yc($row) [out_alternate $nleg $ntail $fingers] [list $fgate $fgate] $bx0 $bx1 [list $nleg $ntail] {0.8 1.0} \
                        [expr {$fwf < 2.8 ? {} : [list $ntail $ncommon]}] [expr {$fwf < 2.8 ? 0 : $anchor(F)}] 0 0 $nleg $ntail
                }
            }
            set i 0
            foreach row {G1 G2 G3} fingers $grows {
                if {$fingers} {
                    set xl [grid [expr {($lx0 + $lx1 - [out_width 0.35 $fingers]) / 2.0}]]
                    out_band XMNT${name}_[incr i] nfet $gwf 0.35 $fingers $xl $yc($row) [out_alternate vss $nleg $fingers] {"" ngate} $bx0 $bx1 [list vss $nleg] {2.0 2.0} \
                        [list ngate $common] $anchor(G) 0 $reach(G) [list vss $nleg]
                }
            }
        }

        # dummies at the ends of the tail rows
        foreach row {B1 B2 B3 B4 B5 B6} {
            out_dummy XDP${segment}_${row}_l pfet 7.98 0.5 [expr {$column($segment) + 0.2}] $yc($row) $top($row)
            out_dummy XDP${segment}_${row}_r pfet 7.98 0.5 [expr {$end($segment) - 0.2 - [out_width 0.5 1]}] $yc($row) $top($row)
        }
        foreach row {G1 G2 G3} {
            out_dummy XDN${segment}_${row}_l nfet 5.95 0.35 [expr {$column($segment) + 0.2}] $yc($row) $top($row)
            out_dummy XDN${segment}_${row}_r nfet 5.95 0.35 [expr {$end($segment) - 0.2 - [out_width 0.35 1]}] $yc($row) $top($row)
        }

        # spines of the legs
        set supply {}
        set bias {}
        set tails {}
        foreach leg $legs span $spans {
            lassign $leg name pleg nleg pgate fgate
            lassign $span lx0 lx1
            set xs [out_tracks $lx0 $lx1 {}]
            foreach sx $xs kind [out_kinds [llength $xs]] {
                switch $kind {
                    1 {
                        out_spine vdd $sx [expr {$tap(A3) + 0.2}] [lindex $vddbus 1]
                        out_spine vss $sx [lindex $vssbus 0] [expr {$top(G1) - 0.2}]
                        lappend supply $sx
                        lappend ::out_supply $sx
                    }
                    2 {
                        out_spine $pleg $sx $tap(B6) $top(A1)
                        out_spine $nleg $sx $top(bottom) $top(F1)
                    }
                    3 {
                        out_spine $pgate $sx [expr {$tap(A3) + 0.2}] [expr {$track($pgate) + 0.2}]
                        out_spine $fgate $sx [expr {$top(G1) + 0.2}] [expr {$track($fgate) + 0.2}]
                    }
                    4 {
                        lappend bias $sx
                    }
                    5 {
                        lappend tails $sx
                    }
                }
            }
        }

        # Only a few tail spines a segment, spread over its supply tracks:
        # each one added about 0.2 fF per um to its tail node.
        set count [expr {max(0, [dict get {msb 4 lsb 2 postm 2 postl 2} $segment] - [llength $tails])}]
        for {set i 0} {$i < $count} {incr i} {
            lappend tails [lindex $supply [expr {int(($i + 0.5) * [llength $supply] / $count)}]]
        }
        foreach sx $tails {
            out_spine $ptail $sx [expr {$tap(B6) + 0.2}] [lindex $ptrack($segment) 1]
            out_spine $ntail $sx [expr {$top(G1) + 0.2}] [lindex $ntrack($segment) 1]
        }

        # legs too small for the common N tail bar get a spine of their own
        foreach leg $legs span $spans {
            if {[lindex $leg 10] < 2.8} {
                set sx [lindex [out_tracks {*}$span {}] 0]
                out_spine $ntail $sx [expr {$top(G1) + 0.2}] [lindex $ntrack($segment) 1]
            }
        }
        foreach i {0 1} {
            set sx [lindex $bias [expr {int(($i + 0.5) * [llength $bias] / 2)}]]
            out_spine pbias $sx $tap(B6) [expr {$track(pbias) + 0.2}]
            out_spine ngate $sx [expr {$track(ngate) - 0.2}] [expr {$top(G1) - 0.2}]
        }
        set switch($segment) $shared
    }
    set colend $x

    # Switch bank: P switches in a row either side of the P tail tracks, N
    # switches in one row just above the N tail tracks, padp devices left of
    # the centre and padn devices right of it, so each pad has one bar a row.
    # A column under each plate, 40 um from the other pad's, is kept free of
    # spines and gate pins, so the plate's metal 3 runs unbroken there.
    set bank0 [expr {$colend + 2.0}]
    set ::out_grid [expr {$bank0 + 0.4}]
    set bankrows [list SA $yc(A3) pfet {lsb postm postl} SB $yc(B1) pfet {msb} SN $yc(B6) nfet {msb lsb postm postl}]
    set half 0
    foreach {row y type order} $bankrows {
        set w -1.2
        set narrow($row) 8.0
        foreach segment $order {
            lassign $switch($segment) ptail ntail gate gateb pf pwf nf nwf
            set w [expr {$w + [out_width 0.15 [expr {$type eq "pfet" ? $pf : $nf}]] + 1.2}]
            set narrow($row) [expr {min($narrow($row), $type eq "pfet" ? $pwf : $nwf)}]
        }
        set rowhalf($row) $w
        set half [expr {max($half, $w)}]
    }
    set centre [grid [expr {$bank0 + $half + 2.0}]]
    set bank1 [expr {$centre + 2.0 + $half}]
    set padcolumn(padp) [expr {$centre - 20.0}]
    set padcolumn(padn) [expr {$centre + 20.0}]
    foreach pad {padp padn} {
        lappend ::out_keepout [list [expr {$padcolumn($pad) - 1.5}] [expr {$padcolumn($pad) + 1.5}]]
    }
    set devices {}
    foreach {row y type order} $bankrows {
        set x [expr {$centre - 2.0 - $rowhalf($row)}]
        set sides {}
        foreach segment $order {
            lappend sides $segment padp
        }
        foreach segment [lreverse $order] {
            lappend sides $segment padn
        }
        foreach {segment pad} $sides {
            if {$pad eq "padn" && $x < $centre} {
                set x [expr {$centre + 2.0}]
            }
            lassign $switch($segment) ptail ntail gate gateb pf pwf nf nwf
            if {$type eq "pfet"} {
                set fingers $pf
                set wf $pwf
                set tail $ptail
            } else {
                set fingers $nf
                set wf $nwf
                set tail $ntail
            }
            set net [expr {$pad eq "padp" ? $gate : $gateb}]
            set w [out_width 0.15 $fingers]
            set x0 [grid $x]
            set x1 [grid [expr {$x + $w}]]
            if {$pad eq "padp"} {
                set padspan [list [expr {$centre - 2.0 - $rowhalf($row)}] [expr {$centre - 2.0}]]
            } else {
                set padspan [list [expr {$centre + 2.0}] [expr {$centre + 2.0 + $rowhalf($row)}]]
            }
            set bands [expr {$type eq "pfet" ? {2.5 2.5} : {1.3 1.3}}]
            set bandorder [expr {$row eq "SB" ? [list $tail $pad] : [list $pad $tail]}]
            set name [expr {$type eq "pfet" ? "XMPS" : "XMNS"}]${segment}_$pad
            out_band $name $type $wf 0.15 $fingers $x0 $y [out_alternate $tail $pad $fingers] [list $net $net] \
                [expr {$x0 - 0.015}] [expr {$x1 + 0.015}] $bandorder $bands [list $pad $padspan] $narrow($row) \
                [expr {$type eq "pfet" ? 0.5 : 0.05}] 0 [list $pad $tail] {} [expr {$type eq "pfet" ? 2.0 : 0.8}] 1 \
                [expr {$type eq "pfet" ? {} : $pad}]
            lappend devices [list $row $segment $net $tail $x0 $x1 $y $wf $type]
            set x [expr {$x + $w + 1.2}]
            set extent($tail) $x1
        }
    }

    # bank spines: gates up to their tracks, tails to their tracks, the
    # longest first
    foreach wanted {SN SB SA} {
        foreach device $devices {
            lassign $device row segment net tail x0 x1 y wf type
            if {$row ne $wanted} continue
            set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
            set y0 [expr {$y - $wf / 2.0 - $offset - 0.03 - 0.2}]
            set y1 [expr {$track($net) + 0.2}]

            # An N switch spine inside the span of its P switch serves both,
            # so the P switch needs no spine of its own.
            set served 0
            foreach spine $::out_spines {
                lassign $spine snet sx sy0 sy1
                if {$snet eq $net && $sx > $x0 + 0.3 && $sx < $x1 - 0.3 && $sy0 < $y0 && $sy1 >= $y1} {
                    set served 1
                }
            }
            if {!$served} {
                set picked {}
                foreach other $devices {
                    lassign $other orow osegment onet otail ox0 ox1
                    if {$row eq "SN" && $orow ne "SN" && $onet eq $net && min($x1, $ox1) - max($x0, $ox0) > 0.8} {
                        catch {set picked [out_pick [expr {max($x0, $ox0)}] [expr {min($x1, $ox1)}] $y0 $y1 1]}
                    }
                }
                if {$picked eq ""} {
                    set picked [out_pick $x0 $x1 $y0 $y1 1]
                }
                foreach sx $picked {
                    out_spine $net $sx $y0 $y1
                }
            }
            switch $row {
                SA {
                    set y0 [lindex $ptrack($segment) 0]
                    set y1 [expr {$y - $wf / 2.0 + 1.5}]
                    set count [dict get {lsb 3 postm 2 postl 2} $segment]
                }
                SB {
                    set y0 [expr {$y + $wf / 2.0 - 1.5}]
                    set y1 [lindex $ptrack($segment) 1]
                    set count 5
                }
                SN {
                    set y0 [lindex $ntrack($segment) 0]
                    set y1 [expr {$y - $wf / 2.0 + 1.2}]
                    set count [dict get {msb 3 lsb 2 postm 2 postl 1} $segment]
                }
            }
            foreach sx [out_pick $x0 $x1 $y0 $y1 $count] {
                out_spine $tail $sx $y0 $y1
            }
        }
    }


    # Gate pins go as near the N switch spine of their net as the pad pins
    # and the other gate pins allow, each with a spine down to its track.
    set gates {gm gmb gl glb gpm gpmb gpl gplb}
    set wanted {}
    foreach net $gates {
        foreach spine $::out_spines {
            lassign $spine snet sx sy0 sy1
            if {$snet eq $net && $sy0 < $yc(B1)} {
                lappend wanted [list $net $sx]
                break
            }
        }
    }
    set placed {}
    foreach entry [lsort -real -index 1 $wanted] {
        lassign $entry net ideal
        set y0 [expr {$track($net) - 0.2}]
        for {set k 0} {$k < 400} {incr k} {
            set px [grid [expr {$ideal + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.1}]]
            set clear 1
            foreach pad {padp padn} {
                if {abs($px - $padcolumn($pad)) < 4.5} {
                    set clear 0
                }
            }
            foreach other $placed {
                if {abs($px - $other) < 2.0} {
                    set clear 0
                }
            }
            foreach used $::out_used {
                lassign $used ux uy0 uy1
                if {abs($ux - $ideal) > 0.01 && abs($ux - $px) < 0.75 && $uy1 > $y0 - 0.5} {
                    set clear 0
                }
            }
            if {$clear} break
        }
        if {!$clear} {
            error "no pin position for $net"
        }
        lappend placed $px
        lappend ::out_used [list $px $y0 $ytop]
        out_spine $net $px $y0 $ytop
        lappend pins [list $net $px 1.0]
    }

    # tail tracks from the columns to the bank
    foreach segment {postl postm lsb msb} {
        lassign $switch($segment) ptail ntail
        out_bar $ptail [expr {$first($segment) + 0.2}] [lindex $ptrack($segment) 0] [expr {$extent($ptail) + 0.2}] [lindex $ptrack($segment) 1]
        out_bar $ntail [expr {$first($segment) + 0.2}] [lindex $ntrack($segment) 0] [expr {$extent($ntail) + 0.2}] [lindex $ntrack($segment) 1]
    }

    # N switch row taps, tied down to the vss bus at the right edge
    set right [expr {$bank1 + 2.5}]
    foreach y [list [expr {$yc(B6) - 2.895}] [expr {$yc(B6) + 2.895}]] {
        out_tap p $bank0 [expr {$bank1 + 2.0}] $y
        out_tap_drop vss [expr {$bank1 + 1.2}] $y
    }
    out_spine vss [expr {$bank1 + 1.2}] [lindex $vssbus 0] [expr {$yc(B6) + 3.2}] 0.6

    # buses and tracks
    out_bar vdd 0.5 [lindex $vddbus 0] $colend [lindex $vddbus 1]
    out_bar vss 0.5 [lindex $vssbus 0] [expr {$bank1 + 2.0}] [lindex $vssbus 1]
    foreach net [array names track] {
        if {$net in $gates} {
            set xs {}
            foreach spine $::out_spines {
                if {[lindex $spine 0] eq $net} {
                    lappend xs [lindex $spine 1]
                }
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        } else {
            set x0 [expr {$logic0 + 0.1}]
            set x1 [expr {$colend - 0.5}]
        }
        out_bar $net $x0 [expr {$track($net) - 0.2}] $x1 [expr {$track($net) + 0.2}]
    }
    out_spine vdd $vddx [expr {$tap(B6) - 0.3}] $ytop 8.0
    out_spine vss $vssx [lindex $vssbus 0] $ytop 8.0
    foreach net {active idle ngate pbias} {
        out_spine $net $trunk($net) [expr {$track($net) - 0.2}] $ytop 1.0
    }

    # taps, tied at the left edge and under the supply trunks
    set cut [list [expr {$enx - 0.5}] $logicend]
    foreach y $ptaps {
        set x1 [expr {$y in [list $top(B2) $top(B1) $tap(A3) $top(A3)] ? $bank1 : $colend}]
        out_tap_row n $y $x1 [expr {$y == $top(B3)}] $cut vdd $vddx
    }
    foreach y $ntaps {
        out_tap_row p $y $colend [expr {$y == $top(G2)}] $cut vss $vssx
    }
    out_spine vdd 1.0 [expr {$tap(B6) - 0.3}] [lindex $vddbus 1] 0.6
    out_spine vss 1.0 [lindex $vssbus 0] [expr {$top(F1) + 0.3}] 0.6
    out_rect nwell 0 [expr {$tap(B6) - 0.45}] [expr {$colend + 0.3}] [expr {$top(A1) + 0.45}]
    out_rect nwell $colend [expr {$top(B2) - 0.45}] [expr {$bank1 + 0.5}] [expr {$top(A3) + 0.45}]

    # pins in port order, the gates last
    set order {post[3] post[2] post[1] post[0] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
        tail_en vdd vss active idle ngate pbias}
    foreach entry [lsort -real -index 1 [lrange $pins end-7 end]] {
        lappend order [lindex $entry 0]
    }
    foreach name $order {
        foreach entry $pins {
            lassign $entry net px width
            if {$net eq $name} {
                pin $net m3 [grid [expr {$px - $width / 2.0}]] $ypin [grid [expr {$px + $width / 2.0}]] $ytop
            }
        }
    }

    foreach spine $::out_spines {
        out_spine_draw {*}$spine
        out_land_draw {*}[lrange $spine 0 3]
    }

    # Pad plates, and supply straps with the vdd and vss ports over the
    # MSB column's edge, where the tails' current enters. The vss strap
    # hangs below the region, which the termination's height leaves free.
    foreach pad {padp padn} {
        out_pad_plate $pad $ytop [list $yc(A3) $yc(B1) $yc(B6)] $centre
    }
    out_pad_contacts
    out_supply_strap vdd $column(postl) $colend [lindex $vddbus 0] $ytop {*}$vddbus $column(msb)
    out_supply_strap vss $column(postl) $colend [expr {[lindex $vssbus 0] - 20.0}] [lindex $vssbus 1] {*}$vssbus $column(msb)

    puts "drv_out: [grid $right] x [grid $ytop] um"
}

# drv region cmfb: common-mode detectors, replica stack, integrator, ngate driver and pbias servo

# The region is one row of small devices above a horizontal bus and one band of tall devices
# below it. Every terminal reaches its net's m2 trunk in the bus on its own m3 column, so m3 runs
# vertical, m2 horizontal, and m1 stays inside the devices. Supplies have a trunk on each side
# of the bus (vdd and vss.u above, vdd.t and vss below), joined at both ends of the region.

# bookkeeping
proc cmfb_reset {} {
    global cmfb_trk cmfb_span cmfb_cols cmfb_tv
    array unset cmfb_tv
    array unset cmfb_trk
    array unset cmfb_span
    set cmfb_cols {}
}

# m2 trunk of a net: centre y and height
proc cmfb_track {net y h} {
    global cmfb_trk
    set cmfb_trk($net) [list $y $h]
}

proc cmfb_note {net x} {
    global cmfb_span
    lappend cmfb_span($net) $x
}

# via1 with its m1 stretched along a vertical stripe
proc cmfb_v1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via1 and via2 stacked, m1 to m3
proc cmfb_stack {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.185}] [expr {$y-0.16}] [expr {$x+0.185}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    via via2 $x $y
}

# m3 column from (x, y) to the net's trunk, with via2 at both ends
proc cmfb_col {net x y {width 0.33}} {
    global cmfb_trk cmfb_cols
    set ty [lindex $cmfb_trk($net) 0]
    set hw [expr {$width/2.0}]
    via via2 $x $y
    cmfb_tvia $net $x $ty
    set y0 [expr {min($y,$ty)-0.165}]
    set y1 [expr {max($y,$ty)+0.165}]
    rect m3 [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1
    lappend cmfb_cols [list $net [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1]
    cmfb_note $net $x
}

# via2 onto a trunk, unless one of the same net already sits within a via pitch; then the two
# columns are joined in m3 over the existing via
proc cmfb_tvia {net x ty} {
    global cmfb_tv
    if {[info exists cmfb_tv($net)]} {
        foreach ox $cmfb_tv($net) {
            if {abs($ox - $x) < 0.5} {
                rect m3 [expr {min($ox,$x)-0.165}] [expr {$ty-0.165}] [expr {max($ox,$x)+0.165}] [expr {$ty+0.165}]
                return
            }
        }
    }
    lappend cmfb_tv($net) $x
    via via2 $x $ty
}

# horizontal m2 bar through via1 on each stripe, stretched to reach x0 and x1
proc cmfb_bar {xs y x0 x1 {h 0.32}} {
    foreach x $xs { cmfb_v1 $x $y }
    set lo [expr {min($x0, [tcl::mathfunc::min {*}$xs]) - 0.16}]
    set hi [expr {max($x1, [tcl::mathfunc::max {*}$xs]) + 0.16}]
    rect m2 $lo [expr {$y-$h/2.0}] $hi [expr {$y+$h/2.0}]
}

# finger pitch, gate pad offset and ring offsets of the kit generator
proc cmfb_geom {gencell w l nf} {
    set p [expr {$l < 0.185 ? 0.48 : $l + 0.29}]
    set pmos [string match *pfet* $gencell]
    set gp [expr {$pmos ? 0.32 : 0.275}]
    set rx [expr {$nf*$p/2.0 + 0.57}]
    set ry [expr {$w/2.0 + ($pmos ? 0.83 : 0.785)}]
    set edge [expr {$pmos ? 0.265 : 0.21}]
    return [list $p $gp $rx $ry $edge $pmos]
}

# MOS device with its fingers strapped. side is down (columns run down to the bus) or up.
# nets: drain gate source; cols: x offsets of the drain, gate and source columns, where the gate
# column must sit on a finger centre. A source of "rail" goes down in m2 to the vss rail at yrail,
# and cap 1 takes every stripe there. bcol ties the ring to bnet (vdd or vss by default) from that
# x offset, and a gate net of "-" gets no column of its own.
proc cmfb_mos {name gencell x y w l nf side nets cols args} {
    set opt [dict merge {bcol {} bnet {} yrail {} cap 0 bh 0.32} $args]
    set bh [dict get $opt bh]
    lassign [cmfb_geom $gencell $w $l $nf] p gp rx ry edge pmos
    device $name $gencell $x $y w $w l $l nf $nf guard 1
    lassign $nets dnet gnet snet
    lassign $cols cd cg cs
    set sgn [expr {$side eq "down" ? -1 : 1}]
    set hw [expr {$w/2.0}]

    # stripes and fingers
    set dxs {}
    set sxs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf/2.0)*$p}]
        if {$i % 2 == 0} { lappend dxs $sx } else { lappend sxs $sx }
    }
    set inter [expr {$nf > 1 && $l < 0.26}]

    # drain and source bars, drain nearer the far side
    set off [expr {min(0.3 + $bh/2.0, $hw/2.0)}]
    set yd [expr {$y - $sgn*($hw - $off)}]
    set ys [expr {$y + $sgn*($hw - $off)}]
    if {$snet eq "rail"} { set yd $ys }
    if {[dict get $opt cap]} {
        set yb [expr {$y - $ry}]
        via mcon $x $yb
        cmfb_v1 $x $yb
        foreach sx [concat $dxs $sxs] {
            set yv [expr {$y - $hw + 0.3}]
            cmfb_v1 $sx $yv
            rect m2 [expr {$sx-0.16}] [dict get $opt yrail] [expr {$sx+0.16}] $yv
        }
    } else {
        cmfb_bar $dxs $yd [expr {$x+[tcl::mathfunc::min {*}$cd]}] [expr {$x+[tcl::mathfunc::max {*}$cd]}] $bh
        foreach c $cd { cmfb_col $dnet [expr {$x+$c}] $yd }
        if {$snet eq "rail"} {
            set yb [expr {$y - $ry}]
            via mcon $x $yb
            cmfb_v1 $x $yb
            foreach sx $sxs {
                set yv [expr {$y - $hw + 0.3}]
                cmfb_v1 $sx $yv
                rect m2 [expr {$sx-0.16}] [dict get $opt yrail] [expr {$sx+0.16}] $yv
            }
        } else {
            cmfb_bar $sxs $ys [expr {$x+[tcl::mathfunc::min {*}$cs]}] [expr {$x+[tcl::mathfunc::max {*}$cs]}] $bh
            foreach c $cs { cmfb_col $snet [expr {$x+$c}] $ys }
        }
    }

    # gate straps on the near side, and on the far side for interleaved contacts
    set xg [expr {$x+$cg}]
    set near {}
    set far {}
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$x + ($i + 0.5 - $nf/2.0)*$p}]
        if {!$inter} {
            lappend near $fx
            lappend far $fx
        } elseif {($i % 2 == 0) == ($side eq "down")} {
            lappend near $fx
        } else {
            lappend far $fx
        }
    }
    set pw [expr {max($l - 0.04, 0.29)/2.0}]
    set yn [expr {$y + $sgn*($hw + $gp)}]
    set lo [expr {min([tcl::mathfunc::min {*}$near] - $pw, $xg - 0.16)}]
    set hi [expr {max([tcl::mathfunc::max {*}$near] + $pw, $xg + 0.16)}]
    rect m1 $lo [expr {$yn-0.115}] $hi [expr {$yn+0.115}]
    if {$gnet ne "-"} { cmfb_stack $xg $yn }
    set yg $yn

    # far pads are strapped too, so that none is left below the m1 minimum area
    set yf [expr {$y - $sgn*($hw + $gp)}]
    set lo [expr {[tcl::mathfunc::min {*}$far] - max($pw, 0.25)}]
    set hi [expr {[tcl::mathfunc::max {*}$far] + max($pw, 0.25)}]
    if {$inter} {
        set lo [expr {min($lo, $xg - 0.16)}]
        set hi [expr {max($hi, $xg + 0.16)}]
        cmfb_stack $xg $yf
        set yg $yf
    }
    rect m1 $lo [expr {$yf-0.115}] $hi [expr {$yf+0.115}]
    if {$gnet ne "-"} { cmfb_col $gnet $xg $yg }

    # ring tie
    if {[dict get $opt bcol] ne ""} {
        set xb [expr {$x + [dict get $opt bcol]}]
        set yb [expr {$y + $sgn*$ry}]
        via mcon $xb $yb
        cmfb_stack $xb $yb
        set bnet [dict get $opt bnet]
        if {$bnet eq ""} { set bnet [expr {$pmos ? "vdd" : "vss"}] }
        cmfb_col $bnet $xb $yb
    }
    return [list $rx $ry $edge]
}

# high-resistance poly resistor, its heads taken to columns at x offsets cnear and cfar (lists)
proc cmfb_res {name gencell x y l side nnear nfar cnear cfar} {
    device $name $gencell $x $y l $l
    set w [expr {[string range $gencell end-3 end-3] + [string range $gencell end-1 end]/100.0}]
    set sgn [expr {$side eq "down" ? -1 : 1}]
    set vx {}
    set n [expr {max(1, int(($w - 0.2)/0.6))}]
    for {set i 0} {$i < $n} {incr i} { lappend vx [expr {$x + ($i - ($n-1)/2.0)*0.6}] }
    foreach yh [list [expr {$y + $sgn*($l/2.0 + 1.0)}] [expr {$y - $sgn*($l/2.0 + 1.0)}]] \
            net [list $nnear $nfar] cs [list $cnear $cfar] {
        cmfb_bar $vx $yh [expr {$x+[tcl::mathfunc::min {*}$cs]}] [expr {$x+[tcl::mathfunc::max {*}$cs]}]
        foreach c $cs { cmfb_col $net [expr {$x+$c}] $yh }
    }
}

# ring centre offsets of a resistor
proc cmfb_rgeom {w l} {
    return [list [expr {$w/2.0 + 0.565}] [expr {$l/2.0 + 2.645}]]
}

# trunks over the span of their columns
proc cmfb_trunks {} {
    global cmfb_trk cmfb_span
    foreach net [array names cmfb_span] {
        if {![info exists cmfb_trk($net)]} { error "no trunk for $net" }
        lassign $cmfb_trk($net) y h
        set xs $cmfb_span($net)
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m2 $x0 [expr {$y-$h/2.0}] $x1 [expr {$y+$h/2.0}]
    }
}

# m3 columns of different nets that come too close, and trunks that share a track
proc cmfb_check {} {
    global cmfb_cols cmfb_trk cmfb_span
    set bad 0
    set n [llength $cmfb_cols]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cmfb_cols $i] na ax0 ay0 ax1 ay1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $cmfb_cols $j] nb bx0 by0 bx1 by1
            if {[lindex [split $na .] 0] eq [lindex [split $nb .] 0]} continue
            set sp [expr {($ax1 - $ax0 > 3.0 || $bx1 - $bx0 > 3.0) ? 0.4 : 0.3}]
            if {$ax0 < $bx1 + $sp && $bx0 < $ax1 + $sp && $ay0 < $by1 + $sp && $by0 < $ay1 + $sp} {
                puts "CMFB CLASH m3 $na [format "%.2f %.2f-%.2f" $ax0 $ay0 $ay1] $nb [format "%.2f %.2f-%.2f" $bx0 $by0 $by1]"
                incr bad
            }
        }
    }
    set nets [array names cmfb_span]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0} continue
            if {[lindex [split $a .] 0] eq [lindex [split $b .] 0]} continue
            lassign $cmfb_trk($a) ya ha
            lassign $cmfb_trk($b) yb hb
            if {abs($ya-$yb) >= ($ha+$hb)/2.0 + 0.14} continue
            set a0 [tcl::mathfunc::min {*}$cmfb_span($a)]
            set a1 [tcl::mathfunc::max {*}$cmfb_span($a)]
            set b0 [tcl::mathfunc::min {*}$cmfb_span($b)]
            set b1 [tcl::mathfunc::max {*}$cmfb_span($b)]
            if {$a0 - 0.3 < $b1 + 0.5 && $b0 - 0.3 < $a1 + 0.5} {
                puts "CMFB CLASH trunk $a $b"
                incr bad
            }
        }
    }
    puts "CMFB CHECK $bad clashes, [llength $cmfb_cols] columns"
}

# One detector. The upper part (loads, quad, input resistors) sits on ring line yu, the lower
# part (load and degeneration resistors, sinks) hangs from ring line yt. net keys: pa pb ref
# sa sb ra rb mir out a1 a2 b1 b2 s1 s2, and tag prefixes the instance names.
proc cmfb_detector {tag x0 yu yt yrail net} {
    set pl sky130_fd_pr__pfet_01v8_lvt
    set nl sky130_fd_pr__nfet_01v8_lvt

    # loads, L1 L2 L2 L1, with the well tied at both ends
    set x [expr {$x0 + 0.265 + 1.36}]
    set i 0
    foreach {dev d s} [list 1 mir s1 2 out s2 2 out s2 1 mir s1] {
        set cols {1.03 -0.395 0.33}
        set b {}
        if {$i == 0} { set b -1.1 }
        if {$i == 3} { set cols {-1.05 0.395 -0.35}; set b 1.1 }
        cmfb_mos ${tag}L$dev$i $pl $x [expr {$yu + 5.33}] 9 0.5 2 down \
            [list [dict get $net $d] [dict get $net mir] [dict get $net $s]] $cols bcol $b
        set x [expr {$x + 2.72}]
        incr i
    }

    # quad, A1 A2 B2 B1 B1 B2 A2 A1
    set x [expr {$x - 1.36 + 0.265 + 1.5 + 0.21 + 1.86}]
    set i 0
    foreach {dev d g s} [list A1 mir sa a1 A2 out ra a2 B2 out rb b2 B1 mir sb b1 \
                             B1 mir sb b1 B2 out rb b2 A2 out ra a2 A1 mir sa a1] {
        set b [expr {$i == 0 ? -1.4 : ($i == 7 ? 1.45 : "")}]
        cmfb_mos ${tag}$dev$i $nl $x [expr {$yu + 9.785}] 18 1 2 down \
            [list [dict get $net $d] [dict get $net $g] [dict get $net $s]] {0.75 -0.645 0.0} \
            bcol $b bnet vss.u
        set x [expr {$x + 3.72}]
        incr i
    }

    # input resistors, sense and reference interleaved
    set x [expr {$x - 3.72 + 1.86 + 0.6 + 0.74}]
    rect li [expr {$x - 0.74 - 0.6}] [expr {$yu - 0.085}] [expr {$x - 0.74}] [expr {$yu + 0.085}]
    foreach {dev a b} [list SP sa pa RA ra ref RB rb ref SN sb pb] {
        cmfb_res ${tag}R$dev sky130_fd_pr__res_high_po_0p35 $x [expr {$yu + 5.42}] 5.55 down \
            [dict get $net $a] [dict get $net $b] -0.35 0.35
        set x [expr {$x + 1.48}]
    }
    set xu [expr {$x - 1.48 + 0.74 + 0.21}]

    # load resistors and degeneration resistors
    set x [expr {$x0 + 0.21 + 1.27}]
    foreach {dev s} {L1 s1 L2 s2} {
        cmfb_res ${tag}R$dev sky130_fd_pr__res_high_po_1p41 $x [expr {$yt - 19.73}] 34.17 up \
            [dict get $net $s] vdd.t -0.5 0.5
        set x [expr {$x + 2.54}]
    }
    set x [expr {$x - 1.27 + 0.6 + 0.74}]
    rect li [expr {$x - 0.74 - 0.6}] [expr {$yt - 0.085}] [expr {$x - 0.74}] [expr {$yt + 0.085}]
    foreach {dev a b length} {A a2 a1 39.15 B b2 b1 39.15} {
        cmfb_res ${tag}RD$dev sky130_fd_pr__res_high_po_0p35 $x [expr {$yt - 22.22}] $length up \
            [dict get $net $a] [dict get $net $b] -0.35 0.35
        set x [expr {$x + 1.48}]
    }

    # sinks, A1 B2 B1 A2
    set x [expr {$x - 1.48 + 0.74 + 0.6 + 2.715}]
    rect li [expr {$x - 2.715 - 0.6}] [expr {$yt - 0.085}] [expr {$x - 2.715}] [expr {$yt + 0.085}]
    foreach {dev d} {A1 a1 B2 b2 B1 b1 A2 a2} {
        cmfb_mos ${tag}S$dev sky130_fd_pr__nfet_01v8 $x [expr {$yt - 40.785}] 80 4 1 up \
            [list [dict get $net $d] det_bias rail] {-2.145 0 0} yrail $yrail
        set x [expr {$x + 5.43}]
    }
    set xt [expr {$x - 5.43 + 2.715 + 0.21}]
    return [list $xu $xt]
}

# trunks stacked upwards from ybase in the order given ({net height} pairs); returns the top
proc cmfb_bus {ybase tracks} {
    set y $ybase
    foreach {nets h} $tracks {
        foreach net [split $nets |] { cmfb_track $net [expr {$y + $h/2.0}] $h }
        set y [expr {$y + $h + 0.4}]
    }
    return $y
}

# port pin on the top edge with its m3 drop through every trunk of the net (net, net.t, ...)
proc cmfb_pin {net x0 x1 ytop} {
    global cmfb_trk cmfb_cols
    set ys {}
    foreach t [array names cmfb_trk] {
        if {$t eq $net || [string match $net.* $t]} { lappend ys [list $t [lindex $cmfb_trk($t) 0]] }
    }
    pin $net m3 $x0 [expr {$ytop - 2.0}] $x1 $ytop
    set low [tcl::mathfunc::min {*}[lmap t $ys {lindex $t 1}]]
    rect m3 $x0 [expr {$low - 0.165}] $x1 [expr {$ytop - 2.0}]
    set n [expr {max(1, int(($x1 - $x0 - 0.1)/0.6))}]
    set step [expr {($x1 - $x0)/double($n)}]
    foreach t $ys {
        lassign $t tn ty
        for {set i 0} {$i < $n} {incr i} {
            via via2 [expr {$x0 + ($i + 0.5)*$step}] $ty
            cmfb_note $tn [expr {$x0 + ($i + 0.5)*$step}]
        }
    }
    lappend cmfb_cols [list $net $x0 [expr {$low - 0.165}] $x1 $ytop]
}

# Row placement: devices go left to right from the cursor, bboxes touching, and far enough
# apart that the columns of neighbours keep 0.7 um. row is u (above the bus) or t (below).
proc cmfb_put {row name gencell w l nf nets cols args} {
    global cmfb_cur cmfb_last cmfb_yu cmfb_yt cmfb_well
    lassign [cmfb_geom $gencell $w $l $nf] p gp rx ry edge pmos
    set offs [concat {*}$cols]
    if {[dict exists $args bcol] && [dict get $args bcol] ne ""} { lappend offs [dict get $args bcol] }
    set lo [tcl::mathfunc::min {*}$offs]
    set hi [tcl::mathfunc::max {*}$offs]
    if {!$pmos} { set edge 0.24 }
    set x [expr {max($cmfb_cur($row) + $edge + $rx, $cmfb_last($row) + 0.7 - $lo)}]
    cmfb_well $row $pmos [expr {$x - $rx - $edge}] [expr {2*$ry + 0.53}]
    if {$row eq "u"} {
        cmfb_mos $name $gencell $x [expr {$cmfb_yu + $ry}] $w $l $nf down $nets $cols {*}$args
    } else {
        cmfb_mos $name $gencell $x [expr {$cmfb_yt - $ry}] $w $l $nf up $nets $cols {*}$args
    }
    set cmfb_cur($row) [expr {$x + $rx + $edge}]
    set cmfb_last($row) [expr {$x + $hi}]
    if {$pmos} { set cmfb_well($row) [list $cmfb_cur($row) [expr {2*$ry + 0.53}]] }
    return $x
}

# n-well filled between two PMOS neighbours closer than the well spacing (the kit's rings sit a
# little off the computed ones for single narrow fingers, so touching wells are filled too)
proc cmfb_well {row pmos x0 h} {
    global cmfb_well cmfb_yu cmfb_yt
    if {$pmos && [info exists cmfb_well($row)] && [llength $cmfb_well($row)]} {
        lassign $cmfb_well($row) x1 h1
        set hh [expr {min($h, $h1)}]
        if {$x0 - $x1 < 1.27} {
            set x0 [expr {$x0 + 0.1}]
            set x1 [expr {$x1 - 0.1}]
            if {$row eq "u"} {
                rect nwell $x1 [expr {$cmfb_yu - 0.265}] $x0 [expr {$cmfb_yu - 0.265 + $hh}]
            } else {
                rect nwell $x1 [expr {$cmfb_yt + 0.265 - $hh}] $x0 [expr {$cmfb_yt + 0.265}]
            }
        }
    }
    if {!$pmos} { set cmfb_well($row) {} }
}

proc cmfb_rput {row name gencell l nnear nfar cnear cfar} {
    global cmfb_cur cmfb_last cmfb_yu cmfb_yt
    set w [expr {[string range $gencell end-3 end-3] + [string range $gencell end-1 end]/100.0}]
    lassign [cmfb_rgeom $w $l] rx ry
    set offs [concat $cnear $cfar]
    set lo [tcl::mathfunc::min {*}$offs]
    set hi [tcl::mathfunc::max {*}$offs]
    set x [expr {max($cmfb_cur($row) + 0.24 + $rx, $cmfb_last($row) + 0.7 - $lo)}]
    cmfb_well $row 0 0 0
    if {$row eq "u"} {
        cmfb_res $name $gencell $x [expr {$cmfb_yu + $ry}] $l down $nnear $nfar $cnear $cfar
    } else {
        cmfb_res $name $gencell $x [expr {$cmfb_yt - $ry}] $l up $nnear $nfar $cnear $cfar
    }
    set cmfb_cur($row) [expr {$x + $rx + 0.21}]
    set cmfb_last($row) [expr {$x + $hi}]
    return $x
}

proc cmfb_skip {row d} {
    global cmfb_cur cmfb_last cmfb_well
    set cmfb_well($row) {}
    set cmfb_cur($row) [expr {$cmfb_cur($row) + $d}]
    set cmfb_last($row) [expr {max($cmfb_last($row), $cmfb_cur($row) - 0.7)}]
}

# supply link from the rail or a lower trunk up to an upper trunk, at the region's sides
proc cmfb_link {net x0 x1 ylow yhigh vias} {
    global cmfb_cols
    rect m3 $x0 [expr {$ylow - 0.165}] $x1 [expr {$yhigh + 0.165}]
    foreach y $vias {
        for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.25} {set x [expr {$x + 0.6}]} { via via2 $x $y }
    }
    lappend cmfb_cols [list $net $x0 [expr {$ylow - 0.165}] $x1 [expr {$yhigh + 0.165}]]
}

proc draw_cmfb {} {
    global cmfb_cur cmfb_last cmfb_yu cmfb_yt
    cellname create drv_cmfb
    load drv_cmfb -silent
    cmfb_reset
    set n01 sky130_fd_pr__nfet_01v8
    set nlv sky130_fd_pr__nfet_01v8_lvt
    set p01 sky130_fd_pr__pfet_01v8
    set r035 sky130_fd_pr__res_high_po_0p35
    set r141 sky130_fd_pr__res_high_po_1p41
    set r285 sky130_fd_pr__res_high_po_2p85

    # bus, lowest trunk first: lower band only, both, upper row only
    set cmfb_yt 0.0
    set yrail -81.3
    set top [cmfb_bus 1.0 {
        vss 2.0 vdd.t 2.0 det_bias 0.4 btail 0.4 qtail 0.4 qmir 0.4 qgate 0.4 bmir 0.4
        det_b2|rdet_b2 0.4 det_a2|rdet_a2 0.4 det_a1|rdet_a1 0.4 det_b1|rdet_b1 0.4
        det_src1|rdet_src1 0.4 det_src2|rdet_src2 0.4 ibias 0.4
        det_leg 0.4 pbias 2.5 pbias_ref 0.4 hold 0.4 hold_copy 0.4 zero 0.4 rep 0.4
        det_out 0.4 rdet_out 0.4 det_mirror|rdet_mirror 0.4
        sense_p|pref_top|rep_ptail|act_src|rsense_a 0.4
        sense_n|pref|rep_pleg|act_mirror|rsense_b 0.4
        ref_a|det_top|rep_ntail|act_out|rref_a 0.4 ref_b|rep_nleg|ngate_x|rref_b 0.4
        padp|vgl 0.4 padn|vgh 0.4 active 0.4 idle 0.4 ngate 0.4 vcmref 0.4 vss.u 1.5 vdd 2.5
    }]
    set cmfb_yu [expr {$top + 0.8}]
    set ytop [expr {$cmfb_yu + 21.0}]
    set pins {}

    # pad detector
    lappend pins ibias -1.6 -0.6 vcmref 0.4 1.4
    lassign [cmfb_detector D 2.5 $cmfb_yu $cmfb_yt $yrail {pa padp pb padn ref vcmref
        sa sense_p sb sense_n ra ref_a rb ref_b mir det_mirror out det_out
        a1 det_a1 a2 det_a2 b1 det_b1 b2 det_b2 s1 det_src1 s2 det_src2}] xu xt
    set cmfb_cur(u) $xu
    set cmfb_last(u) [expr {$xu - 0.5}]
    set cmfb_cur(t) [expr {$xt - 0.42}]
    set cmfb_last(t) [expr {$xt - 0.21 - 2.715}]
    lappend pins padp [expr {$xu + 0.8}] [expr {$xu + 6.8}] padn [expr {$xu + 7.8}] [expr {$xu + 13.8}]
    cmfb_skip u 14.6

    # pbias reference
    cmfb_put u MPRE $p01 8 0.15 8 {pref_top vss.u vdd} {-1.75 -0.72 0.35} bcol 1.4
    cmfb_put u MPR1 $p01 9.325 0.5 8 {pref pbias_ref pref_top} {-2.4 -0.395 1.2} bcol 2.8
    cmfb_put u MPR2 $p01 9.325 0.5 16 {pbias_ref ibias pref} {-4.0 -0.395 2.5} bcol 5.5
    cmfb_skip u 1.2
    cmfb_rput u RREF $r141 9.63 ibias pbias_ref -0.5 0.5

    # detector bias leg
    cmfb_skip u 1.2
    cmfb_put u MDBE $p01 5.76 0.15 2 {det_top vss.u vdd} {1.16 -0.24 0.46} bcol -0.95
    cmfb_put u MDB3 $p01 13.428 0.5 1 {det_leg pbias det_top} {-1.6 0 0.7} bcol -0.9

    # replica stack
    set c [expr {$cmfb_cur(u) + 0.6}]
    lappend pins vgl $c [expr {$c + 1.0}] vgh [expr {$c + 2.0}] [expr {$c + 3.0}]
    cmfb_skip u 3.8
    cmfb_put u MPER $p01 8 0.15 8 {rep_pleg vss.u vdd} {-1.75 -0.72 0.35} bcol 1.4
    cmfb_put u MPTR $p01 9.325 0.5 8 {rep_ptail pbias rep_pleg} {-2.4 -0.395 1.2} bcol 2.8
    cmfb_put u MPSR $p01 8.8 0.15 1 {rep vgl rep_ptail} {-1.4 0 0.7} bcol -0.7
    cmfb_skip u 1.2
    cmfb_put u MNSR $n01 1.6 0.15 1 {rep vgh rep_ntail} {-1.4 0 0.7} bcol -0.7 bnet vss.u
    cmfb_put u MNER $n01 3.55 0.15 4 {rep_ntail vdd rep_nleg} {0.7 -0.72 0.0} bcol -1.4 bnet vss.u
    cmfb_put u MNTR $n01 6.1 0.35 4 {rep_nleg ngate vss.u} {0.4 -0.32 1.1} bcol -1.4 bnet vss.u

    # supply pins
    set c [expr {$cmfb_cur(u) + 0.9}]
    lappend pins vdd $c [expr {$c + 8.0}] vss [expr {$c + 9.5}] [expr {$c + 17.5}]
    cmfb_skip u 19.0

    # hold switches and integrator, after the control and output pins
    set c [expr {$cmfb_cur(u) + 0.4}]
    lappend pins active $c [expr {$c + 1.0}] idle [expr {$c + 2.0}] [expr {$c + 3.0}]
    lappend pins ngate [expr {$c + 4.0}] [expr {$c + 5.0}] pbias [expr {$c + 6.0}] [expr {$c + 12.0}]
    cmfb_skip u 12.8
    foreach {name d g s} {MHN det_out active hold MHR rdet_out idle hold
                          MHNI det_out idle hold_copy MHRA rdet_out active hold_copy} {
        cmfb_put u $name $nlv 4 0.15 2 [list $d $g $s] {1.16 -0.24 0.46} bcol -0.95 bnet vss.u
    }
    cmfb_rput u RZERO $r035 14.8 hold zero -0.35 0.35
    cmfb_put u MCPOLE $nlv 6.8 6.8 1 {vss.u hold vss.u} {-3.0 0 3.0} bcol -2.0 bnet vss.u

    # act stage and ngate driver
    cmfb_rput u RACT $r285 7.51 act_src vss.u {-0.6 0.1} {0.8 1.5}
    cmfb_put u MACT $n01 10 0.5 10 {act_mirror hold act_src} {-1.5 -0.395 1.0} bcol -3.0 bnet vss.u
    cmfb_skip u 1.2
    cmfb_put u MAM1 $p01 10 0.5 10 {act_mirror act_mirror vdd} {-1.5 -0.395 1.0} bcol -3.0
    cmfb_put u MAM2 $p01 10 0.5 10 {act_out act_mirror vdd} {-1.5 -0.395 1.0} bcol -3.0
    cmfb_skip u 1.2
    cmfb_rput u RNG $r285 7.51 act_out ngate -0.7 0.7
    cmfb_put u MNGC $n01 12.2 0.35 8 {ngate act_out ngate_x} {-1.3 -0.32 0.8} bcol -2.5 bnet vss.u
    cmfb_put u MNGD $n01 6.1 0.35 8 {ngate_x ngate vss.u} {-1.3 -0.32 0.8} bcol -2.5 bnet vss.u

    # bias sinks beside the pad detector's, sharing their rings
    foreach {name d} {MDBD det_bias MBT btail MQT qtail} {
        cmfb_put t $name $n01 80 4 1 [list $d det_bias rail] {-2.145 0 0} yrail $yrail
    }

    # servo and hold-copy buffer, with MQC and MCREP below them on the rail
    cmfb_skip t 1.2
    set xs [cmfb_put t MDB4 $p01 26.856 0.5 1 {det_bias ibias det_leg} {-1.6 0 0.7} bcol -0.9 bnet vdd.t]
    cmfb_put t MQLA $p01 16 4 1 {qmir qmir vdd.t} {-1.4 0 1.4} bcol 2.4 bnet vdd.t
    set xl [cmfb_put t MQLB $p01 16 4 1 {qgate qmir vdd.t} {-1.4 0 1.4} bcol 2.4 bnet vdd.t]
    cmfb_skip t 1.2
    foreach {name w d g} {MQA0 16 qmir pbias_ref MQB0 14.75 qgate pbias
                          MQB1 14.75 qgate pbias MQA1 16 qmir pbias_ref} {
        cmfb_put t $name $nlv $w 4 1 [list $d $g qtail] {-1.4 0 1.4} bcol 2.4 bnet vss
    }
    set xf [cmfb_put t MQF $nlv 10 0.15 40 {vdd.t qgate pbias} {{-9.0 -7.5 -6.0 -4.5} -0.24 {3.0 4.5 6.0 7.5}} \
        bcol 9.3 bnet vss bh 1.0]
    cmfb_rput t RQS $r285 5.6 pbias vss {-1.3 -0.6} {0.6 1.3}
    cmfb_skip t 1.2
    cmfb_put t MBLA $p01 16 4 1 {bmir bmir vdd.t} {-1.4 0 1.4} bcol 2.4 bnet vdd.t
    cmfb_put t MBLB $p01 16 4 1 {hold_copy bmir vdd.t} {-1.4 0 1.4} bcol 2.4 bnet vdd.t
    cmfb_skip t 1.2
    cmfb_put t MBA $nlv 8 1 1 {bmir hold btail} {-1.4 0 0.7} bcol -0.7 bnet vss
    cmfb_put t MBB $nlv 8 1 1 {hold_copy hold_copy btail} {-1.4 0 0.7} bcol -0.7 bnet vss
    set ybot [expr {$cmfb_yt - 81.57}]
    set xq [expr {$xl - 1.4}]
    cmfb_mos MQC $n01 $xq [expr {$ybot + 25.785}] 50 10 1 up {vss qgate vss} {0 0 0} cap 1 yrail $yrail
    set xr [expr {$xf + 7.92}]
    cmfb_mos MCREP $n01 $xr [expr {$ybot + 24.12}] 46.67 10 3 up {vss rep vss} {0 -10.29 0} cap 1 yrail $yrail

    # integrator capacitor
    cmfb_skip t 1.2
    # integrator capacitor, one ring per finger, with the gates strapped across and taken up at
    # the right end, clear of the supply pins above
    for {set i 0} {$i < 7} {incr i} {
        set xc [cmfb_put t MCINT$i $nlv 80 10 1 {vss - vss} {0 0 0} cap 1 yrail $yrail]
        if {$i == 0} { set xc0 $xc }
        set cmfb_cur(t) [expr {$cmfb_cur(t) - 0.48}]
    }
    set cmfb_cur(t) [expr {$cmfb_cur(t) + 0.48}]
    set yg [expr {$cmfb_yt - 40.785 + 40.275}]
    rect m1 $xc0 [expr {$yg - 0.115}] $xc [expr {$yg + 0.115}]
    cmfb_stack $xc $yg
    cmfb_col zero $xc $yg

    # replica detector, drawn exactly as the pad detector
    set x0 [expr {max($cmfb_cur(u), $cmfb_cur(t)) + 1.0}]
    lassign [cmfb_detector R $x0 $cmfb_yu $cmfb_yt $yrail {pa rep pb rep ref vcmref
        sa rsense_a sb rsense_b ra rref_a rb rref_b mir rdet_mirror out rdet_out
        a1 rdet_a1 a2 rdet_a2 b1 rdet_b1 b2 rdet_b2 s1 rdet_src1 s2 rdet_src2}] xu xt

    # vss rail under the lower band, and supply links at both sides
    set xe [expr {$xu + 1.0}]
    rect m2 -7.0 -83.0 [expr {$xe + 4.6}] $yrail
    lassign [cmfb_trk_y vss vdd.t vss.u vdd] yv yd yvu ydu
    cmfb_link vss -7.0 -5.0 -82.15 $yvu [list -82.15 $yv $yvu]
    cmfb_link vdd -4.4 -2.4 $yd $ydu [list $yd $ydu]
    cmfb_link vdd $xe [expr {$xe + 2.0}] $yd $ydu [list $yd $ydu]
    cmfb_link vss [expr {$xe + 2.6}] [expr {$xe + 4.6}] -82.15 $yvu [list -82.15 $yv $yvu]
    foreach net {vss vdd.t vss.u vdd} { cmfb_note $net -6.7; cmfb_note $net [expr {$xe + 4.3}] }

    # pins
    foreach {net x0 x1} $pins { cmfb_pin $net $x0 $x1 $ytop }

    cmfb_trunks
    cmfb_check
    puts "CMFB SIZE [format %.2f [expr {$xe + 4.6 + 7.0}]] x [format %.2f [expr {$ytop + 83.0}]] upper [format %.1f $cmfb_cur(u)] lower [format %.1f $cmfb_cur(t)]"
}

proc cmfb_trk_y {args} {
    global cmfb_trk
    return [lmap n $args {lindex $cmfb_trk($n) 0}]
}

# Pad straps above the regions. Each pad's plate rises on metal 5 to a band
# that runs to the termination's pad pin: padn's band lies next to the regions
# and padp's above it, so padp drops to the termination on metal 3 under padn's
# band. The detector's sense taps are thin metal-4 branches to the plates.
proc drv_pads {plates term cmfb height} {
    set gap 2.0
    set top [expr {2 * $height + $gap}]
    foreach pad {padn padp} y0 [list 0 [expr {$height + $gap}]] {
        lassign [dict get $plates $pad] px0 px1
        lassign [dict get $term $pad] tx0 tx1
        set y1 [expr {$y0 + $height}]
        rect m5 $px0 0 $px1 $y1
        rect m5 $px0 $y0 [expr {$tx1 + 0.5}] $y1

        # drop to the termination's pin
        set ym [expr {$y0 + $height / 2.0}]
        rect m3 $tx0 -1.0 $tx1 [expr {$y1 - 0.3}]
        rect m4 $tx0 [expr {$y0 + 0.2}] $tx1 [expr {$y1 - 0.3}]
        rect via3 [expr {$tx0 + 0.03}] [expr {$y0 + 0.3}] [expr {$tx1 - 0.03}] [expr {$ym - 0.3}]
        rect via4 [expr {$tx0 + 0.3}] [expr {$ym + 0.3}] [expr {$tx1 - 0.3}] [expr {$y1 - 0.6}]

        # sense tap from the detector's pin
        lassign [dict get $cmfb $pad] cx0 cx1
        set yt [expr {$y0 + $height / 2.0 - 0.5}]
        rect m3 $cx0 0 $cx1 [expr {$yt + 1.0}]
        rect m4 $cx0 $yt [expr {$px0 + 2.0}] [expr {$yt + 1.0}]
        rect m4 $px0 [expr {$yt - 0.3}] [expr {$px0 + 2.0}] [expr {$yt + 1.3}]
        rect via3 [expr {$cx0 + 0.06}] [expr {$yt + 0.06}] [expr {$cx1 - 0.06}] [expr {$yt + 0.94}]
        rect via4 [expr {$px0 + 0.4}] [expr {$yt - 0.1}] [expr {$px0 + 1.6}] [expr {$yt + 1.1}]
    }
    return $top
}

# top level: regions in a row, tops aligned at y = 0, the pad straps and every other shared net's metal-4 track above them
set ports {gm gmb gl glb gpm gpmb gpl gplb zq[5] zq[4] zq[3] zq[2] zq[1] zq[0] post[3] post[2] post[1]
    post[0] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] tail_en ibias vcmref padp padn vgl vgh vdd vss}
set track_width {vdd 12 vss 12 pbias 3 ngate 2}
set pad_height 10.0
set region_gap 10
set track_gap 1.5

proc track_width {net} {
    expr {[dict exists $::track_width $net] ? [dict get $::track_width $net] : 1.5}
}

proc draw_drv {} {
    global ports region_gap track_gap pins spots pad_height
    foreach region {cmfb out term} { draw_$region }

    # regions side by side
    load drv -silent
    set x 0
    foreach region {cmfb out term} {
        load drv_$region -silent
        select top cell
        lassign [box values] llx lly urx ury
        set w [expr {($urx - $llx) / 200.0}]
        set h [expr {($ury - $lly) / 200.0}]
        load drv -silent
        box ${x}um [expr {-$h}]um ${x}um [expr {-$h}]um
        getcell drv_$region child ll
        set origin($region) [list [expr {$x - $llx / 200.0}] [expr {-$ury / 200.0}]]
        set x [expr {$x + $w + $region_gap}]
    }

    # pins in drv coordinates, grouped by net
    foreach region {cmfb out term} {
        lassign $origin($region) ox oy
        foreach {net rectangle} $pins(drv_$region) {
            lassign $rectangle x0 y0 x1 y1
            lappend net_pins($net) [list [expr {$x0 + $ox}] [expr {$x1 + $ox}] $region]
        }
    }

    # port spots that the output stage left on its metal 5
    lassign $origin(out) ox oy
    foreach {net rectangle} $spots(drv_out) {
        lassign $rectangle x0 y0 x1 y1
        dict set spot $net [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    }

    # pad straps
    foreach pad {padp padn} {
        lassign [dict get $spot $pad] x0 y0 x1 y1
        dict set plates $pad [list $x0 $x1]
        foreach entry $net_pins($pad) {
            lassign $entry x0 x1 region
            if {$region ne "out"} {
                dict set $region $pad [list $x0 $x1]
            }
        }
        unset net_pins($pad)
    }
    set y [expr {[drv_pads $plates $term $cmfb $pad_height] + 2.0}]

    # nets of one region leave straight up on their own metal-3 pin, the shared ones get a track
    set single {}
    foreach net [array names net_pins] {
        if {[llength $net_pins($net)] == 1} { lappend single $net [lindex $net_pins($net) 0]; unset net_pins($net) }
    }

    # one track per shared net, the widest first
    set order {}
    foreach net [array names net_pins] {
        lappend order [list $net [track_width $net]]
    }
    set nets [lmap entry [lsort -real -decreasing -index 1 [lsort -index 0 $order]] {lindex $entry 0}]
    foreach net $nets {
        set w [track_width $net]
        set spans $net_pins($net)
        set left [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
        set right [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]
        rect m4 $left $y $right [expr {$y + $w}]
        foreach span $spans {
            lassign $span x0 x1
            rect m3 $x0 0 $x1 [expr {$y + $w}]
            rect via3 [expr {$x0 + 0.06}] [expr {$y + 0.06}] [expr {$x1 - 0.06}] [expr {$y + $w - 0.06}]
        }
        if {$net in $ports && ![dict exists $spot $net]} {
            box ${left}um ${y}um [expr {$left + 1}]um [expr {$y + $w}]um
            label $net FreeSans 0.5um 0 0 0 c m4
            port make
        }
        set y [expr {$y + $w + $track_gap}]
    }
    foreach {net span} $single {
        lassign $span x0 x1
        rect m3 $x0 0 $x1 $y
        if {$net in $ports} {
            box ${x0}um [expr {$y - 1}]um ${x1}um ${y}um
            label $net FreeSans 0.5um 0 0 0 c m3
            port make
        }
    }

    # ports on the metal-5 spots: the pads on their plates, vdd and vss on their straps
    foreach net {padp padn vdd vss} {
        lassign [dict get $spot $net] x0 y0 x1 y1
        rect m5 $x0 $y0 $x1 $y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $net FreeSans 0.5um 0 0 0 c m5
        port make
    }
}

# build
foreach stale [glob -nocomplain *.mag] { file delete $stale }
drc off
if {[catch {
    draw_drv
    load drv
    select top cell
    gds write drv.gds
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
