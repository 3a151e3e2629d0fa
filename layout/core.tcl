set out build/layout
file mkdir $out

# HELPERS
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# li to m1 contact, centred on x, from y1 to y2
proc mc {x y1 y2} {
    r m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
    r mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
# m1 to m2 via over a box
proc v1 {x1 y1 x2 y2} {
    r m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    r m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    r via1 $x1 $y1 $x2 $y2
}
# m1 to m2 via along a strip centred on x
proc v1s {x y1 y2} { v1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
# m2 to m3 via over a box
proc v2 {x1 y1 x2 y2} {
    r m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    r m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    r via2 $x1 $y1 $x2 $y2
}
# place generated cell c with its centre at x y (orient: 0 or h)
proc put {c x y {orient 0}} {
    box values 0 0 0 0
    getcell $c $orient child 0 0 parent ${x}um ${y}um
}
# port label on metal
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# vias on every other source/drain strip of a device centred on x0: strips at
# x0 + (i - n/2) * pitch for i = parity, parity + 2, .. n, from ya to yb
proc strips {x0 n pitch parity ya yb} {
    for {set i $parity} {$i <= $n} {incr i 2} {
        v1s [expr {$x0 + ($i - $n / 2.0) * $pitch}] $ya $yb
    }
}
# gate bar over the poly contacts at y, gates spanning x1..x2, with an m2 line
# running to xend
proc gate {x1 x2 y xend} {
    r m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    v1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
    r m2 [expr {min($x1, $xend)}] [expr {$y - 0.18}] [expr {max($x2, $xend)}] [expr {$y + 0.18}]
}

# DEVICES
# Strip pitch is l + 0.29; poly contacts sit 0.275 (nfet) or 0.32 (pfet) past
# the gate's end; guard rings are at +-6.61 x 4.465 (N), 5.41 x 3.51 (P),
# 1.065 x 3.465 (SH), 1.96 x 2.965 (PS) and 6.595 x 5.605 (R).
# xn1 and xn2 are one 12-finger nfet: its odd strips 1, 3, 5 are xn1's drain
# (in), 7, 9, 11 xn2's (com), and the even strips the shared source (mid).
set gen magic::gencell_makecell
set N  [$gen sky130::sky130_fd_pr__nfet_g5v0d10v5 w 7 l 0.7 nf 12 guard 1]
set P  [$gen sky130::sky130_fd_pr__pfet_g5v0d10v5 w 5 l 0.5 nf 12 guard 1]
set SH [$gen sky130::sky130_fd_pr__nfet_g5v0d10v5 w 5 l 0.5 nf 1 guard 1]
set PS [$gen sky130::sky130_fd_pr__nfet_g5v0d10v5 w 4 l 1 nf 2 guard 1]
set R  [$gen sky130::sky130_fd_pr__res_high_po_5p73 l 5.8 nx 2 guard 1 hv_guard 1]

# PLAN
# Throw A, x towards the axis: nfets at the origin in the deep n-well, xp1 and
# xp2 below in n-wells of their own, xsh under the mid strap. Straps: in, mid,
# com. xp1's n-well and xp2's sit on different nets and must stay 2 um apart
# (nwell.8).
set yp -15.0
set xp 6.9
set ys -23.8
set xsh 0.395
set xin -2.97
set xmid 0
set xcom 2.97
set xnw -13.5
set xend -15.3
set hw 0.8
set ytop_com 8.6
set ybus -28.3
# axis of the core: R_series and the pad shunt
set ax 17.4
set yps -9.6

# THROW
load joitap_core_throw
put $N 0 0
put $P -$xp $yp
put $P $xp $yp
put $SH $xsh $ys

# deep n-well, its n-well ring and n-tap ring on nw
box values -8.41um -6.265um 8.41um 6.265um
sky130::mvdeep_nwell_draw

# nfet sources (mid) with the p-tap ring sides, drains in and com
strips 0 12 0.99 0 -3.2 -0.3
r m2 -6.79 -3.25 6.79 -0.25
foreach x {-6.61 6.61} {
    mc $x -3.2 -0.3
    v1s $x -3.2 -0.3
}
strips 0 12 0.99 1 0.3 3.2
r m2 -5.13 0.25 -0.81 3.25
r m2 0.81 0.25 5.13 3.25
# gn: the nfets' top gate bar, out to the edge
gate -5.445 5.445 3.775 $xend

# pfet sources (mid) and drains, out to the in and com straps
foreach x [list -$xp $xp] {
    strips $x 12 0.79 0 [expr {$yp - 2.2}] [expr {$yp - 0.3}]
    strips $x 12 0.79 1 [expr {$yp + 0.3}] [expr {$yp + 2.2}]
}
r m2 [expr {-$xp - 4.13}] [expr {$yp + 0.25}] [expr {$xin + $hw}] [expr {$yp + 2.25}]
r m2 [expr {$xcom - $hw}] [expr {$yp + 0.25}] [expr {$xp + 4.13}] [expr {$yp + 2.25}]
r m2 [expr {-$xp - 4.92}] [expr {$yp - 2.25}] [expr {$xp + 4.92}] [expr {$yp - 0.25}]
# gp: xp1's top bar; gp2: xp2's bottom bar, under xp1 on m2
gate [expr {-$xp - 4.595}] [expr {-$xp + 4.595}] [expr {$yp + 2.82}] $xend
gate [expr {$xp - 4.595}] [expr {$xp + 4.595}] [expr {$yp - 2.82}] $xend

# mid shunt: left strip mid, right strip and ring vss
set xl [expr {$xsh - 0.395}]
set xr [expr {$xsh + 0.395}]
v1s $xl [expr {$ys - 2.3}] [expr {$ys + 2.3}]
r m2 [expr {$xmid - 0.4}] [expr {$ys - 2.35}] [expr {$xmid + 0.4}] [expr {$ys + 2.35}]
v1s $xr [expr {$ys - 2.3}] [expr {$ys + 2.3}]
mc $xr [expr {$ys - 3.55}] [expr {$ys - 3.38}]
v1 [expr {$xr - 0.13}] [expr {$ys - 3.595}] [expr {$xr + 0.27}] [expr {$ys - 3.335}]
r m2 [expr {$xr - 0.13}] $ybus [expr {$xr + 0.27}] [expr {$ys + 2.35}]
gate [expr {$xsh - 0.25}] [expr {$xsh + 0.25}] [expr {$ys + 2.775}] $xend

# nw: deep n-well ring and xp1's ring to the nw strap
set xdr -8.44
mc $xdr 0.8 1.8
v1s $xdr 0.8 1.8
r m2 [expr {$xnw - 0.5}] 0.75 [expr {$xdr + 0.13}] 1.85
set xpr [expr {-$xp - 5.41}]
mc $xpr [expr {$yp - 1.0}] [expr {$yp + 1.0}]
v1s $xpr [expr {$yp - 1.0}] [expr {$yp + 1.0}]
r m2 [expr {$xnw - 0.5}] [expr {$yp - 1.05}] [expr {$xpr + 0.13}] [expr {$yp + 1.05}]

# nw_c: xp2's ring up to m3, for the strap across the axis
set xcr [expr {$xp + 5.41}]
mc $xcr [expr {$yp - 1.0}] [expr {$yp + 1.0}]
v1s $xcr [expr {$yp - 1.0}] [expr {$yp + 1.0}]
r m2 [expr {$xcr - 0.13}] [expr {$yp - 1.05}] [expr {$xcr + 1.0}] [expr {$yp + 1.05}]
v2 [expr {$xcr + 0.3}] [expr {$yp - 0.95}] [expr {$xcr + 0.9}] [expr {$yp + 0.95}]

# STRAPS
# in: xn1 and xp1 drains; the signal path's straps are 2 * $hw wide
r m3 [expr {$xin - $hw}] [expr {$yp + 0.25}] [expr {$xin + $hw}] 3.25
v2 [expr {$xin - $hw + 0.1}] 0.35 [expr {$xin + $hw - 0.1}] 3.15
v2 [expr {$xin - $hw + 0.1}] [expr {$yp + 0.35}] [expr {$xin + $hw - 0.1}] [expr {$yp + 2.15}]
# mid: nfet and pfet sources, p-taps, mid shunt
r m3 [expr {$xmid - 0.4}] [expr {$ys - 2.35}] [expr {$xmid + 0.4}] -0.25
v2 [expr {$xmid - 0.3}] -3.15 [expr {$xmid + 0.3}] -0.35
v2 [expr {$xmid - 0.3}] [expr {$yp - 2.15}] [expr {$xmid + 0.3}] [expr {$yp - 0.35}]
v2 [expr {$xmid - 0.3}] [expr {$ys - 2.25}] [expr {$xmid + 0.3}] [expr {$ys + 2.25}]
# com: xn2 and xp2 drains, up to the com bus
r m3 [expr {$xcom - $hw}] [expr {$yp + 0.25}] [expr {$xcom + $hw}] $ytop_com
v2 [expr {$xcom - $hw + 0.1}] 0.35 [expr {$xcom + $hw - 0.1}] 3.15
v2 [expr {$xcom - $hw + 0.1}] [expr {$yp + 0.35}] [expr {$xcom + $hw - 0.1}] [expr {$yp + 2.15}]
# nw: from the deep n-well ring down to xp1's ring
r m3 [expr {$xnw - 0.4}] [expr {$yp - 1.05}] [expr {$xnw + 0.4}] 1.85
v2 [expr {$xnw - 0.3}] 0.85 [expr {$xnw + 0.3}] 1.75
v2 [expr {$xnw - 0.3}] [expr {$yp - 0.95}] [expr {$xnw + 0.3}] [expr {$yp + 0.95}]

# CORE
# Throw B is throw A mirrored about the axis, so both have the same fingers,
# orientation and wiring to COM.
load joitap_core
put joitap_core_throw 0 0
put joitap_core_throw [expr {2 * $ax}] 0 h
put $R $ax 0
put $PS $ax $yps

# R_series: both legs' top ends to com, bottom ends to pad
foreach {y1 y2} {3.0 4.8 -4.8 -3.0} {
    v1 [expr {$ax - 5.85}] $y1 [expr {$ax - 0.36}] $y2
    v1 [expr {$ax + 0.36}] $y1 [expr {$ax + 5.85}] $y2
    r m2 [expr {$ax - 5.85}] [expr {$y1 - 0.05}] [expr {$ax + 5.85}] [expr {$y2 + 0.05}]
    v2 [expr {$ax - $hw + 0.1}] [expr {$y1 + 0.1}] [expr {$ax + $hw - 0.1}] [expr {$y2 - 0.1}]
}
# pad shunt: middle strip pad, outer strips and ring vss, ring tied to R_series' ring
strips $ax 2 1.29 1 [expr {$yps + 0.3}] [expr {$yps + 1.8}]
r m2 [expr {$ax - 0.18}] [expr {$yps + 0.25}] [expr {$ax + 0.18}] [expr {$yps + 1.85}]
strips $ax 2 1.29 0 [expr {$yps - 1.8}] [expr {$yps - 0.3}]
r m2 [expr {$ax - 1.47}] [expr {$yps - 1.85}] [expr {$ax + 1.47}] [expr {$yps - 0.25}]
gate [expr {$ax - 1.145}] [expr {$ax + 1.145}] [expr {$yps + 2.275}] [expr {$ax + 4.5}]
mc $ax [expr {$yps - 3.05}] [expr {$yps - 2.88}]
v1 [expr {$ax - 0.4}] [expr {$yps - 3.095}] [expr {$ax + 0.4}] [expr {$yps - 2.835}]
r m2 [expr {$ax - 0.4}] [expr {$ybus - 0.8}] [expr {$ax + 0.4}] [expr {$yps - 0.25}]
foreach x [list [expr {$ax - 1.2}] [expr {$ax + 1.2}]] {
    r li [expr {$x - 0.2}] [expr {$yps + 2.9}] [expr {$x + 0.2}] -5.55
}

# COM STRAP, PAD STRAP, NW_C STRAP AND BUSES
r m3 [expr {$xcom - $hw}] [expr {$ytop_com - 2 * $hw}] [expr {2 * $ax - $xcom + $hw}] $ytop_com
r m3 [expr {$ax - $hw}] 3.0 [expr {$ax + $hw}] $ytop_com
r m3 [expr {$ax - $hw}] [expr {$yps + 0.25}] [expr {$ax + $hw}] -3.0
v2 [expr {$ax - $hw + 0.1}] [expr {$yps + 0.35}] [expr {$ax + $hw - 0.1}] [expr {$yps + 1.75}]
r m3 [expr {$xcr + 0.25}] [expr {$yp - 1.0}] [expr {2 * $ax - $xcr - 0.25}] [expr {$yp + 1.0}]
r m2 [expr {$xend}] [expr {$ybus - 0.8}] [expr {2 * $ax - $xend}] $ybus

# PORTS
# throw ports: x as drawn for throw A, mirrored for B
proc tpin {t name layer x1 y1 x2 y2} {
    if {$t eq "b"} {
        lassign [list [expr {2 * $::ax - $x2}] [expr {2 * $::ax - $x1}]] x1 x2
    }
    pin ${name}_$t $layer $x1 $y1 $x2 $y2
}
foreach t {a b} {
    tpin $t in  m3 [expr {$xin - $hw}] -6.0 [expr {$xin + $hw}] -5.0
    tpin $t mid m3 [expr {$xmid - 0.4}] -6.0 [expr {$xmid + 0.4}] -5.0
    tpin $t gn  m2 $xend 3.595 [expr {$xend + 0.6}] 3.955
    tpin $t gp  m2 $xend [expr {$yp + 2.64}] [expr {$xend + 0.6}] [expr {$yp + 3.0}]
    tpin $t gp2 m2 $xend [expr {$yp - 3.0}] [expr {$xend + 0.6}] [expr {$yp - 2.64}]
    tpin $t sh  m2 $xend [expr {$ys + 2.595}] [expr {$xend + 0.6}] [expr {$ys + 2.955}]
    tpin $t nw  m3 [expr {$xnw - 0.4}] -6.0 [expr {$xnw + 0.4}] -5.0
}
pin com   m3 [expr {$ax - $hw}] 5.6 [expr {$ax + $hw}] 6.4
pin pad   m3 [expr {$ax - $hw}] -6.0 [expr {$ax + $hw}] -5.2
pin sh_p  m2 [expr {$ax + 3.9}] [expr {$yps + 2.095}] [expr {$ax + 4.5}] [expr {$yps + 2.455}]
pin nw_c  m3 [expr {$ax - 1.0}] [expr {$yp - 1.0}] [expr {$ax + 1.0}] [expr {$yp + 1.0}]
pin vss   m2 [expr {$ax - 1.0}] [expr {$ybus - 0.8}] [expr {$ax + 1.0}] $ybus

# OUTPUT
select top cell
puts "CORE BBOX [sky130::getbox]"
gds write $out/joitap_core.gds
quit -noprompt
