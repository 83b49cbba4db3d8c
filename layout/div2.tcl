# MEELO div2: the drawn divide-by-two (blocks/div2.sp, 29 devices), from the kit's own device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/div2.tcl
# Writes build/layout/div2.gds (layout/gds_fix.py then adds the rppd EXTBlock that Magic leaves out).
#
# Plan (x right, y up, um). The master latch (I) is drawn at x < 0, the slave (Q) is its mirror at x > 0,
# so every net of one latch has its twin at the same length: I and Q see the same wiring.
#   rows, bottom up: bias bank (rppd legs, vb cap) | clock coupling caps | vss tap and vss/vs buses |
#   tails (and the enable switch at the centre) | clock pairs | data and cross pairs | loads.
# Wiring is straight: metal2 runs horizontal (device rails and buses), metal3 vertical (stubs from a
# rail to its bus); a via only where a stub meets its own net. gp and gn rise either side of the
# mirror axis (x = -/+1.2, 2.4 um apart, each under its own coupling cap's plate) and run as buses
# 1 um apart over both latches: each latch has one clock device at
# 3.6 um and one at 6.4 um from the axis, so both clock lines reach both latches alike.
# The Q dummy (mmd_cml's clock load, which I carries outside) sits beyond the slave's outer edge.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
drc off
snap internal
load div2
cellname rename div2 div2

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# horizontal and vertical wires, width w centred on the line
proc hw {layer x1 x2 y {w 0.26}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $w/2.0}] [expr {$x2 + 0.15}] [expr {$y + $w/2.0}]
}
proc vw {layer x y1 y2 {w 0.26}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $w/2.0}] [expr {$y1 - 0.15}] [expr {$x + $w/2.0}] [expr {$y2 + 0.15}]
}
# via1 on a vertical metal1 strip (dir v), a horizontal bar (dir h) or a resistor head (dir r); metal2
# runs horizontal (a rail or bus gives it the 0.144 um2 least area of Metal2; a resistor head's pad
# has the 0.09 um2 of Metal1)
proc v1 {x y {dir v}} {
    if {$dir eq "r"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
    } elseif {$dir eq "v"} {
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# via2: metal2 horizontal, metal3 vertical; its metal2 pad alone meets the least area (hw 0.3),
# or, with hw 0.145, it lands on a wire that does
proc v2 {x y {hw 0.3}} {
    rect metal2 [expr {$x - $hw}] [expr {$y - 0.13}] [expr {$x + $hw}] [expr {$y + 0.13}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# metal2 up to metal5 at one point (a MIM's bottom plate down to the wiring)
# (pads 0.42 um square: the 0.144 um2 least area of Metal2 to Metal4)
proc stack25 {x y} {
    v2 $x $y
    foreach m {metal2 metal3 metal4} {
        rect $m [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# place a generated device with its origin (the centre of its drawing) at cx cy
proc place {gen name cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# ---- nets: bus height (metal2) and the x of every stub that lands on it ----
array set bus {}
array set busx {}
proc stub {net x y} {
    # metal3 from a rail point (x, y) to the net's bus
    global bus busx
    v2 $x $y
    v2 $x $bus($net)
    vw metal3 $x $y $bus($net)
    lappend busx($net) $x
}

# ---- an nMOS with nf fingers of w each: even strips to net e, odd strips to net o, gates to net g ----
# strips at pitch l + 0.38 about cx; strip centre 0.095 below cy (top gate contact); gate bar at
# cy + w/2 + 0.125. Rails: e at w/4 below the strip centre, o at w/4 above, g on the gate bar.
# sx: {ex ox gx} stub x offsets from cx ("" = no stub: the rail is itself the bus, or is labelled)
proc nmos {name cx cy w l nf e o g sx {rw 0.26}} {
    global bus busx
    place sg13_lv_nmos $name $cx $cy w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 1 gate_ring 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
    set p [expr {$l + 0.38}]
    set y0 [expr {$cy - 0.095}]
    set q [expr {$w >= 1.5 ? $w / 4.0 : 0.25}]
    set ye [expr {$y0 - $q}]
    set yo [expr {$y0 + $q}]
    set yg [expr {$cy + $w / 2.0 + 0.125}]
    lassign $sx sxe sxo sxg
    foreach {net yr par sxx} [list $e $ye 0 $sxe $o $yo 1 $sxo] {
        set xs {}
        for {set k $par} {$k <= $nf} {incr k 2} {
            set x [expr {$cx + ($k - $nf / 2.0) * $p}]
            v1 $x $yr v
            lappend xs $x
        }
        if {$sxx ne ""} {lappend xs [expr {$cx + $sxx}]}
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        if {$xb - $xa < 0.4} {set xa [expr {($xa + $xb) / 2.0 - 0.2}]; set xb [expr {$xa + 0.4}]}
        hw metal2 $xa $xb $yr $rw
        if {$sxx ne ""} {stub $net [expr {$cx + $sxx}] $yr}
    }
    # one via on the gate bar (the generator joins the fingers' gates on it)
    set xg [expr {$sxg ne "" ? $cx + $sxg : $cx}]
    if {$nf == 1} {set xg $cx}
    v1 $xg $yg h
    hw metal2 [expr {$xg - 0.2}] [expr {$xg + 0.2}] $yg $rw
    if {$sxg ne ""} {stub $g [expr {$cx + $sxg}] $yg}
    return [list $ye $yo $yg]
}

# ---- an rppd leg, w x l, vertical; returns the y of its top and bottom contacts ----
proc rppd {name cx cy w l {guard 0}} {
    place rppd $name $cx $cy w $w l $l bar 0 guard $guard vias 0
    set d [expr {$l / 2.0 + 0.28}]
    return [list [expr {$cy + $d}] [expr {$cy - $d}]]
}

# ======================= buses =======================
set bus(vss) 0.0
set bus(vs)  0.8
set bus(tm)  8.455 ;# the master tail's drain rail, extended under its clock pair
set bus(ts)  8.455
set bus(ib)  10.925 ;# the tails' gate rail, run across the block
set bus(mt)  14.705 ;# the clock pair's drain rails, extended under the pairs they feed
set bus(mh)  14.705
set bus(st)  14.705
set bus(sh)  14.705
set bus(gp)  16.5 ;# gp and gn 1 um apart: their coupling loads the tank twice over (differential)
set bus(gn)  17.5
set bus(ip)  23.0
set bus(in)  23.6
set bus(qp)  24.2
set bus(qn)  24.8
set bus(vdd) 28.13 ;# the loads' top contacts
set bus(vb)  -19.4

# ======================= tails, enable, bias diode =======================
# tails: 8 x 9 um at pitch 0.64, centred under their latch; 72 x the diode, which sits between them
nmos xmtm -5.0 6.3 9 0.26 8 vs tm ib {-0.3 "" ""}
nmos xmts  5.0 6.3 9 0.26 8 vs ts ib {0.3 "" ""}
# enable switch on the axis: its source strips go down to the vss tap row, drains to vs
nmos xmen  0.0 6.3 5 0.13 6 vss vs en {-0.3 0.3 ""}
# diode beside the axis, its gate on the ib rail; its drain joins the rail by a stub
nmos xmb   1.6 10.3 1 0.26 1 vs ib ib {0.1 0.65 ""} 0.24

# ======================= clock pairs =======================
# one clock device of each latch at 3.6 um from the axis, the other at 6.4 um (mirror pairs)
nmos xm1  -3.6 13.8 4 0.13 4 tm mt gp {-0.5 "" 0}
nmos xm2  -6.4 13.8 4 0.13 4 tm mh gn {-0.5 "" 0}
nmos xm9   3.6 13.8 4 0.13 4 ts st gn {0.5 "" 0}
nmos xm10  6.4 13.8 4 0.13 4 ts sh gp {0.5 "" 0}

# ======================= data and cross pairs =======================
# the data pair above its clock device (mt), the cross pair above the other (mh)
nmos xm4  -2.4 20.0 4 0.13 2 mt ip qp {-0.5 0 0.5}
nmos xm3  -4.2 20.0 4 0.13 2 mt in qn {-0.5 0 0.5}
nmos xm5  -6.6 20.0 4 0.13 4 mh ip in {-0.5 0 0.5}
nmos xm6  -9.2 20.0 4 0.13 4 mh in ip {-0.5 0 0.5}
nmos xm12  2.4 20.0 4 0.13 2 st qp in {0.5 0 -0.5}
nmos xm11  4.2 20.0 4 0.13 2 st qn ip {0.5 0 -0.5}
nmos xm13  6.6 20.0 4 0.13 4 sh qp qn {0.5 0 -0.5}
nmos xm14  9.2 20.0 4 0.13 4 sh qn qp {0.5 0 -0.5}
# (the clock pairs' drain rails, extended by the bus drawing below, carry mt/mh and st/sh out under
# the pairs above them; mt ends 0.38 um short of mh)

# ======================= Q dummy =======================
# 2 x 6.5 um gates on qp and qn, every strip on ib: beyond the slave, so that its ib stub runs clear
nmos xmdp 11.8 19.5 6.5 0.13 2 ib ib qp {0.5 0 -0.5}
nmos xmdn 13.6 19.5 6.5 0.13 2 ib ib qn {0.5 0 -0.5}

# ======================= loads =======================
# rppd 1 x 1.7 um with the generator's tap ring; I's pair over the master, Q's over the slave
foreach {name cx net} {xr1 -3.0 ip  xr2 -6.0 in  xr3 3.0 qp  xr4 6.0 qn} {
    lassign [rppd $name $cx 27.0 1 1.7 1] yt yb
    v1 $cx $yt r
    v1 $cx $yb r
    stub $net $cx $yb
}
hw metal2 -6.0 6.0 $bus(vdd)

# ======================= clock coupling =======================
# 14 x 14 um MIMs either side of the axis: top plates (TopMetal1) are inp and inn, bottom plates
# (Metal5) gp and gn, brought to the axis by a Metal5 tab and down a via stack to the pair of stubs
place cap_cmim xccp -8.5 -9.5 w 14 l 14
place cap_cmim xccn  8.5 -9.5 w 14 l 14
# (a Metal5 tab from each plate's corner by the axis up to a stack just above the plate)
rect metal5 -1.45 -2.2 -0.95 -1.25
rect metal5  0.95 -2.2 1.45 -1.25
stack25 -1.2 -1.5
stack25  1.2 -1.5
vw metal3 -1.2 -1.5 $bus(gp)
vw metal3  1.2 -1.5 $bus(gn)
v2 -1.2 $bus(gp)
v2  1.2 $bus(gn)
lappend busx(gp) -1.2
lappend busx(gn) 1.2

# ======================= bias bank =======================
# rppd legs 0.5 um wide, 19-20 um long, side by side under the caps at a 1.3 um pitch (the EXTBlock
# space), each resistor a serpentine of equal legs: the vb ratio (xrvt 3 legs : xrvb 6 legs) is a
# ratio of like legs, heads included. Gate resistors next to the axis, where gp and gn come down;
# the divider outward.
set ybank -30.5
# returns x y of the first leg's top head, then x y of the last leg's free head
proc chain {name xs l} {
    set n [llength $xs]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        lassign [rppd ${name}_$i $x $::ybank 0.5 $l] yt yb
        v1 $x $yt r
        v1 $x $yb r
        lappend tops $x $yt
        lappend bots $x $yb
    }
    # serpentine: legs i, i+1 joined at the bottom for even i, at the top for odd i
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        set y [expr {$i % 2 == 0 ? [lindex $bots 1] : [lindex $tops 1]}]
        hw metal2 $xa $xb $y
    }
    set xl [lindex $xs end]
    set yl [expr {$n % 2 == 1 ? [lindex $bots 1] : [lindex $tops 1]}]
    return [list [lindex $xs 0] [lindex $tops 1] $xl $yl]
}
lassign [chain xrgp {-0.9 -2.2} 19] ga gay gb gby
lassign [chain xrgn {0.9 2.2} 19] na nay nb nby
lassign [chain xrvt {-3.5 -4.8 -6.1} 20] ta tay tb tby
lassign [chain xrvb {3.5 4.8 6.1 7.4 8.7 10.0} 20] ba bay bb bby
# gp, gn: the axis stubs continue down to the gate resistors' first legs
vw metal3 -1.2 -1.5 $gay
vw metal3  1.2 -1.5 $nay
v2 -1.2 $gay 0.145
v2  1.2 $nay 0.145
hw metal2 -1.2 $ga $gay
hw metal2  1.2 $na $nay
# vb: the gate resistors' far ends and the divider's tap, joined on the vb bus just above the bank
foreach {x y} [list $gb $gby $nb $nby $ta $tay $ba $bay] {
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $bus(vb)
}
hw metal2 -6.6 $ba $bus(vb)
# vb holding cap, 10 x 10 um, left of the bank: its top plate (TopMetal1) reaches the vb bus
# through a TopVia1 stack beside it, its bottom plate (vss) climbs the left edge to the vss bus
place cap_cmim xcvb -13.0 -30.0 w 10 l 10
rect metal6 -10.0 -27.0 -5.6 -18.4
rect metal5 -7.01 -19.81 -6.19 -18.99
rect via5 -6.91 -19.71 -6.29 -19.09
stack25 -6.6 -19.4
rect metal5 -18.1 -24.6 -17.5 -23.6
stack25 -17.8 -23.8
vw metal3 -17.8 -23.8 $bus(vss)
v2 -17.8 $bus(vss)
lappend busx(vss) -17.8
# vdd down the left edge to the divider's top end; vs up the right edge from the divider's bottom end
vw metal3 -17.0 $tby $bus(vdd)
v2 -17.0 $tby
v2 -17.0 $bus(vdd)
hw metal2 -17.0 $tb $tby
hw metal2 -17.0 -6.0 $bus(vdd)
vw metal3 17.2 $bby $bus(vs)
v2 17.2 $bby
v2 17.2 $bus(vs)
hw metal2 $bb 17.2 $bby
lappend busx(vs) 17.2

# ======================= substrate tap under the vss bus =======================
rect psubdiff -18.2 -0.3 17.6 0.3
rect psubdiffcont -18.0 -0.15 17.4 0.15
for {set x -17.0} {$x <= 17.0} {set x [expr {$x + 2.0}]} {v1 $x 0.0 h}
lappend busx(vss) -18.0 17.4

# ======================= buses =======================
lappend busx(ib) -5.0 5.0
# I's buses run out to the mirror of the Q dummy's gate stubs: there mmd_cml's clock pair joins I, so
# I and Q carry the same bus length to the load that each has beside the LO buffer's
lappend busx(ip) -11.3
lappend busx(in) -13.1
foreach net [array names busx] {
    set xs $busx($net)
    hw metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $bus($net)
}

# ======================= ports, labelled on metal in the top cell =======================
proc pin {name layer x y} {
    # a patch of the label's metal in the top cell (the caps' TopMetal1 is the generator's)
    if {$layer eq "metal6"} {rect $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]}
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin inp metal6 -8.5 -9.5
pin inn metal6  8.5 -9.5
# I's labels at the master's end of its buses, Q's at the slave's end
pin ip  metal2 [tcl::mathfunc::min {*}$busx(ip)] $bus(ip)
pin in  metal2 [tcl::mathfunc::min {*}$busx(in)] $bus(in)
pin qp  metal2 [tcl::mathfunc::max {*}$busx(qp)] $bus(qp)
pin qn  metal2 [tcl::mathfunc::max {*}$busx(qn)] $bus(qn)
pin ib  metal2  0.8 $bus(ib)
pin en  metal2  0.0 [expr {6.3 + 2.5 + 0.125}]
pin vdd metal2  0.0 $bus(vdd)
pin vss metal2  0.0 $bus(vss)

select top cell
file mkdir $root/build/layout
gds write $root/build/layout/div2.gds
quit -noprompt
