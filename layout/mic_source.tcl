# ---- mic_source.tcl : layout of the microphone source from the kit's generators -------------------
# Units um. Rows, bottom to top: NMOS mirror and the level shift's sink; booster, level shift XMX
# and PD switch; cascodes; M1B; M1A and the preset gate; C_int. M1, its preset replica XMR and its
# copy XMQ side by side, one orientation.
# m1 inside devices, m2 straps and channel tracks (horizontal), m3 drops (vertical).
# C_int: 32 cap_mim_m3_1 units under 32 cap_mim_m3_2 units; m3 and m5 on VDD, VG on the m4 between.
# XCPC1/XCPC2 the same, one stack of 30 um units under C_int's corner, VPC on the m4 between.
# The cascode and XMX in n-wells on NC, the replica cascode XMRC in one on RS, apart from VDD's.
# VG's shapes fenced by VDD on their own metal (C_int's sheet, tracks, bus, M1's gate straps).
# NF, the loop's fast node, one short m2 strap from XMX to the sink's drain, under the booster,
# off VDD's plates; the booster's gate NFB a pin of its own above it (joined one level up).

snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "../build/layout"}]
file mkdir $out
load ms_top -silent

# ---- paint helpers (um) ----
proc u {v} { return [expr {round($v*200.0)}] }
proc R {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc SQ {layer x y h} { R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc V1 {x y} { SQ m1 $x $y 0.16;  SQ m2 $x $y 0.16;  SQ via1 $x $y 0.13 }
proc V2 {x y} { SQ m2 $x $y 0.185; SQ m3 $x $y 0.185; SQ via2 $x $y 0.14 }
proc V3 {x y} { SQ m3 $x $y 0.25;  SQ m4 $x $y 0.25;  SQ via3 $x $y 0.16 }
proc V4 {x y} { SQ m4 $x $y 0.8;   SQ m5 $x $y 0.9;   SQ via4 $x $y 0.59 }
# m3 drop between two m2 levels at x; m2 track at y
proc DROP {x y1 y2} { V2 $x $y1; V2 $x $y2; R m3 [expr {$x-0.175}] $y1 [expr {$x+0.175}] $y2 }
proc TRK {y x1 x2} { R m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc HM2 {y x1 x2} { R m2 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}] }

# place the last generated instance with its (symmetric) bbox centred at x y
proc place {name x y {flip 0} {rot 0}} {
    select cell $name
    if {$rot} { clockwise $rot }
    set b [box values]
    move to [expr {[u $x] - ([lindex $b 2]-[lindex $b 0])/2}] [expr {[u $y] - ([lindex $b 3]-[lindex $b 1])/2}]
    if {$flip} { upsidedown }
    select clear
}

# ---- one stacked MIM unit: cap_mim_m3_1 at x y, cap_mim_m3_2 above it turned a quarter ----
# the upper unit 0.3 um west, so its plate keeps 1.34 um from the lower unit's pick-up strip
proc mim_pair {lower upper w x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $lower w $w l $w
    place $lower [expr {$x + 0.73}] $y
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 $upper w $w l $w
    place $upper [expr {$x - 0.3}] [expr {$y + 1.4}] 0 270
}

# ---- one MOS, gate contacts on one side, body ring with m1 on the other ----
# x: centre; yb: diffusion edge away from the gates (s = +1 gates up, -1 gates down).
# Fills the global pins(name,S|D|G|B): S, D pads on each strip at mid-diffusion, strapped on m2
# when nf > 1 (S low, D high); G one via on finger gi; B on the ring's m1 side.
proc mos {name type w l nf x yb {s 1} {gi 0}} {
    global pins
    set wf [expr {double($w)/$nf}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $wf l $l nf $nf guard 1 topc 1 botc 0 viagb 100
    if {[string match p* $type]} { set off 0.18; set gp 0.14; set gr 0.655 } else { set off 0.155; set gp 0.12; set gr 0.63 }
    set yo [expr {$yb + $s*($wf/2.0 + $off)}]
    place $name $x $yo [expr {$s < 0}]
    set p [expr {$l + 0.29}]
    set ym [expr {$yo - $s*$off}]
    set yg [expr {$yo + $s*($wf/2.0 + $gp)}]
    set yr [expr {$yo - $s*($wf/2.0 + $gr)}]
    if {$nf == 1} { set yS $ym; set yD $ym } else {
        set yS [expr {$ym - $s*$wf/4.0}]; set yD [expr {$ym + $s*$wf/4.0}] }
    set sx {}; set dx {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + ($j - $nf/2.0)*$p}]
        if {$j % 2 == 0} { V1 $xs $yS; lappend sx $xs } else { V1 $xs $yD; lappend dx $xs }
    }
    if {$nf > 1} {
        HM2 $yS [lindex $sx 0] [lindex $sx end]
        HM2 $yD [lindex $dx 0] [lindex $dx end]
        set g0 [expr {$x + (0.5 - $nf/2.0)*$p}]; set g1 [expr {$x + ($nf - 0.5 - $nf/2.0)*$p}]
        R m1 [expr {$g0 - $l/2 + 0.02}] [expr {$yg - 0.115}] [expr {$g1 + $l/2 - 0.02}] [expr {$yg + 0.115}]
    }
    set gx [expr {$x + ($gi + 0.5 - $nf/2.0)*$p}]
    V1 $gx $yg
    set pins($name,S) [list $sx $yS]
    set pins($name,D) [list $dx $yD]
    set pins($name,G) [list $gx $yg]
    set pins($name,B) [list $x $yr]
    set pins($name,R) [list $x [expr {$yo + $s*($wf/2.0 + $gr)}]]
}
# pin coordinates: x of strip k (or of the via), and y
proc px {name t {k 0}} { global pins; return [lindex [lindex $pins($name,$t) 0] $k] }
proc py {name t} { global pins; return [lindex $pins($name,$t) 1] }

# ---- rows (diffusion edges) and channel tracks ----
set ybN 0.0;  set yb4 14.0;  set yb3 26.0;  set yb2 41.0;  set yb1 56.0
# the booster's top diffusion edge (gates down), and the NF strap at its gates
set yb4t 19.3; set tNF 12.98
# C0 below the NMOS row
set tVSS -1.8
# C1
set tND1 10.0;  set tVPC1 10.8;  set tPD1 11.6
# C2
set tMIC 20.2;  set tNQS 21.0;  set tVPC2 21.8;  set tVDD2 23.4
# C3
set tVPC3 38.0; set tIPR3 38.8
# C4
set tVG4 51.2;  set tIPR4 52.0; set tPRB 52.8; set tPR 53.6
# C5
set tVG5 66.2;  set tIPR5 67.0

# ---- row P1: M1A, its replica XMRA and copy XMQA, the preset gate (gates down) ----
set xA 67.155
mos xm1a pfet_01v8_lvt 128 8 16 $xA $yb1 1 4
set xB 141.29
mos xmra pfet_01v8_lvt 5.12 8 1 $xB $yb1
set xC 153.25
mos xmqa pfet_01v8_lvt 8 8 1 $xC $yb1
mos xsp pfet_01v8 2 1 1 161.71 [expr {$yb1 + 2.0}] -1
mos xsn nfet_01v8 1 1 1 167.6 [expr {$yb1 + 1.0}] -1

# ---- row P2: M1B, XMRB, XMQB, each one finger on from the device above ----
mos xm1b pfet_01v8_lvt 128 8 16 $xA $yb2 1 4
mos xmrb pfet_01v8_lvt 5.12 8 1 [expr {$xB + 8.29}] $yb2
mos xmqb pfet_01v8_lvt 8 8 1 [expr {$xC + 8.29}] $yb2

# ---- row P3: cascode XMC under M1 (its last source strip over XMX's source), replica cascode XMRC ----
mos xmc pfet_01v8_lvt 240 2 24 41.995 $yb3 1 6
mos xmrc pfet_01v8_lvt 9.6 2 2 [expr {$xB + 8.29 + 6.29}] $yb3

# ---- row P4: booster XMB (gates down, over the NF strap), PD switch XSQ (standard Vt) ----
mos xmb pfet_01v8_lvt 1.35 8 1 85.0 $yb4t -1
mos xsq pfet_01v8 8 0.5 2 125.0 $yb4
# level shift XMX in an n-well of its own (NC), left of the booster, 4.9 um off VDD's well; its
# source under the last source strip of the cascode, its gate on the NF strap
set xX 71.62
mos xmx pfet_01v8_lvt 2 4 1 $xX [expr {$tNF + 2.32}] -1

# ---- row N: level shift's sink XMNXD..XMNXA (abutted, XMNXA beside the mirror), NMOS mirror,
# the booster's load XMNOB, XMNOA abutted on the mirror (rings shared: pitch 9.43) ----
# rings of unequal heights not shared (their contacts would not line up): 0.43 um apart
set xn0 56.71
foreach n {xmnxd xmnxc xmnxb xmnxa} { mos $n nfet_01v8 1 8 1 $xn0 $ybN; set xn0 [expr {$xn0 + 9.43}] }
mos xmnd nfet_01v8 8 8 1 95.0 $ybN
mos xmnob nfet_01v8 8 8 1 104.43 $ybN
mos xmnoa nfet_01v8 8 8 1 113.86 $ybN
R m1 [px xmnxd B] [expr {[py xmnd B]-0.115}] [px xmnoa B] [expr {[py xmnd B]+0.115}]

# ---- M1's gate straps (VG) fenced by m1 on the ring beside them (VDD), for their fringe field ----
foreach n {xm1a xm1b} {
    set y [py $n R]; set xa [expr {[px xm1a S 0] + 0.3}]; set xb [expr {[px xm1a S 8] - 0.3}]
    R m1 $xa [expr {$y-0.115}] $xb [expr {$y+0.115}]
    for {set xc $xa} {$xc < $xb - 0.3} {set xc [expr {$xc + 4.0}]} { SQ mcon [expr {$xc+0.2}] $y 0.085 }
}

# ---- one nwell (VDD) under the PMOS rows and their channels (VG and VPC tracks over VDD) ----
# The cascode XMC (NC), the replica cascode XMRC (RS) and the level shift XMX (NC) keep their
# generators' wells, on their own sources, at least 1.3 um (nwell.2a: 1.27) from VDD's: below
# the cascodes from the booster on, around XMRC, and above XMC from 38.4 um
R nwell 79.5 [expr {$tNF - 0.78}] 171.7 23.9
R nwell 79.5 23.9 151.35 38.4
R nwell 160.35 23.9 171.7 38.4
R nwell -4.6 38.4 71.7 [expr {$tIPR5 + 0.6}]
R nwell 71.7 [expr {$yb3 + 11.1}] 163.19 [expr {$tIPR5 + 0.6}]

# ---- wiring ----
# VDD: M1A's sources and ring straight up into C_int's m3 plate
set yplate 68.6
foreach k {0 2 4 6 8} {
    set x [px xm1a S $k]
    V2 $x [py xm1a S]
    R m3 [expr {$x-0.175}] [py xm1a S] [expr {$x+0.175}] $yplate
}
foreach k {0 4 8} { set x [px xm1a S $k]; V1 $x [py xm1a B]; DROP $x [py xm1a B] [py xm1a S] }
# VDD for the replica, the booster and XSQ: bus in the gap beside M1
set xVDD 135.3
DROP $xVDD $tVDD2 [py xm1a S]
R m3 [expr {$xVDD-0.175}] [py xm1a S] [expr {$xVDD+0.175}] $yplate
HM2 [py xm1a S] [px xm1a S 8] [px xmra S]
R m2 [expr {[px xmra S]-0.16}] [py xm1a S] [expr {[px xmra S]+0.16}] [py xmra S]
DROP [px xmb S] [py xmb S] $tVDD2
TRK $tVDD2 [expr {[px xmb S] - 0.3}] [expr {$xVDD + 0.3}]

# N1: M1A drains down to M1B sources; NC: M1B drains down to XMC sources
foreach k {4 5 6 7} { DROP [px xm1a D $k] [py xm1a D] [py xm1b S] }
foreach k {1 2 3} { DROP [px xm1b D $k] [py xm1b D] [py xmc S] }
# RS1, NQ1, RS: each replica's drain down to the next one's source
DROP [px xmra D] [py xmra D] [py xmrb S]
DROP [px xmqa D] [py xmqa D] [py xmqb S]
DROP [px xmrb D] [py xmrb D] [py xmrc S]
# XMRC's well on RS: its ring up to its source
# (at the x of RS's drop from XMRB, which lands on XMRC's source strap)
V1 [px xmrb D] [py xmrc B]; V2 [px xmrb D] [py xmrc B]
R m3 [expr {[px xmrb D]-0.175}] [py xmrc B] [expr {[px xmrb D]+0.175}] [py xmrc S]

# VG: C_int's exit on the left, bus down to C5 and C4, gates of M1A, XMQA, M1B, XMQB, preset drains
set xVG -3.0
DROP $xVG $tVG5 $tVG4
DROP [px xm1a G] [py xm1a G] $tVG5
DROP [px xmqa G] [py xmqa G] $tVG5
DROP [px xm1b G] [py xm1b G] $tVG4
DROP [px xmqb G] [py xmqb G] $tVG4
DROP [px xsp D] [py xsp D] $tVG5
DROP [px xsn D] [py xsn D] $tVG5
TRK $tVG5 [expr {$xVG - 0.3}] [expr {[px xsn D] + 0.3}]
TRK $tVG4 [expr {$xVG - 0.3}] [expr {[px xmqb G] + 0.3}]
# VDD fences beside VG's tracks and bus: a neighbour on the same metal takes the edges' fringe
# field, which the extraction otherwise sends to the substrate
set xFL -3.8; set xFR -2.125
R m3 [expr {$xFL-0.175}] [expr {$tVG4-1.0}] [expr {$xFL+0.175}] 73.6
R m3 [expr {$xFR-0.175}] [expr {$tVG4-1.0}] [expr {$xFR+0.175}] [expr {$tIPR5+0.6}]
foreach {y x2} [list [expr {$tVG4-0.8}] [expr {[px xmqb G]+0.6}] [expr {$tVG4+0.8}] 139.2 \
                     [expr {$tVG5-0.8}] [expr {[px xsn D]+0.6}] [expr {$tVG5+0.8}] 140.49] {
    TRK $y [expr {$xFL-0.185}] $x2
    V2 $xFL $y; V2 $xFR $y; V2 $xVDD $y
}
foreach k {0 2 4 6 8} { foreach y [list [expr {$tVG5-0.8}] [expr {$tVG5+0.8}]] { V2 [px xm1a S $k] $y } }

# IPR: replica gates, XMRC's drain, preset sources; C5 - C4 in the gap before XMQA, C4 - C3 beside M1B
DROP [px xmra G] [py xmra G] $tIPR5
DROP [px xsp S] [py xsp S] $tIPR5
DROP [px xsn S] [py xsn S] $tIPR5
TRK $tIPR5 [expr {[px xmra G] - 0.3}] 169.5
DROP 147.27 $tIPR5 $tIPR4
DROP [px xmrb G] [py xmrb G] $tIPR4
TRK $tIPR4 139.7 [expr {[px xmrb G] + 0.3}]
DROP 140.0 $tIPR4 $tIPR3
DROP [px xmrc D] [py xmrc D] $tIPR3
TRK $tIPR3 139.7 [expr {[px xmrc D] + 0.3}]

# PRESET, PRESET_B: gates of the preset pair, out to the right in C4, away from VG
DROP [px xsp G] [py xsp G] $tPRB
DROP [px xsn G] [py xsn G] $tPR
TRK $tPRB [expr {[px xsp G] - 0.3}] 168.6
TRK $tPR  [expr {[px xsn G] - 0.3}] 168.6

# VPC: cascode gates (C3), the booster's drain (C2), XMNOA's drain (C1); bus on the right, beside
# XMQB's drain, up to XCPC
set xVPC 166.7
DROP [px xmc G] [py xmc G] $tVPC3
DROP [px xmrc G] [py xmrc G] $tVPC3
TRK $tVPC3 [expr {[px xmc G] - 0.3}] [expr {$xVPC + 0.3}]
DROP [px xmb D] [py xmb D] $tVPC2
TRK $tVPC2 [expr {[px xmb D] - 0.3}] [expr {$xVPC + 0.3}]
DROP [px xmnoa D] [py xmnoa D] $tVPC1
TRK $tVPC1 [expr {[px xmnoa D] - 0.3}] [expr {$xVPC + 0.3}]
DROP $xVPC $tVPC1 $tVPC3
V2 $xVPC $tVPC2

# NO1: XMNOB's drain to XMNOA's source, m2 across the abutment
HM2 [py xmnob D] [px xmnob D] [px xmnoa S]

# NF: one m2 strap from XMX's gate to XMNXA's drain, which comes up to it on m3 (crossing only
# the ND track), XMX's drain on it; NFB: the booster's gate, an m2 pad 4.3 um above the strap
HM2 $tNF [px xmx G] [px xmnxa D]
HM2 [py xmb G] [expr {[px xmb G] - 1.0}] [expr {[px xmb G] + 1.0}]
R m2 [expr {[px xmx D]-0.16}] $tNF [expr {[px xmx D]+0.16}] [py xmx D]
DROP [px xmnxa D] [py xmnxa D] $tNF
# NC: XMX's source and its well's ring up to the cascode's last source strip, picking up the
# cascode's own ring (its well, on NC) on the way
DROP [px xmx S] [py xmx S] [py xmc S]
V1 [px xmx S] [py xmx B]; V2 [px xmx S] [py xmx B]
V1 [px xmx S] [py xmc B]; V2 [px xmx S] [py xmc B]
# NX1..NX3: the sink's drains to the next sources, m2 across the abutment
foreach {a b} {xmnxd xmnxc xmnxc xmnxb xmnxb xmnxa} { HM2 [py $a D] [px $a D] [px $b S] }

# XSQ's sources up to the VDD track in C2
set xq [expr {[px xsq S] - 1.0}]
HM2 [py xsq S] $xq [px xsq S]
DROP $xq [py xsq S] $tVDD2
# NQS: XSQ's drain up to C2, beside XMRB and over the VG track up to XMQA's source
set xd [expr {[px xsq D] + 1.0}]
set xn 151.5
HM2 [py xsq D] [px xsq D] $xd
DROP $xd [py xsq D] $tNQS
TRK $tNQS [expr {$xd - 0.3}] [expr {$xn + 0.3}]
DROP $xn $tNQS [py xmqa S]
HM2 [py xmqa S] [px xmqa S] $xn
# PD: XSQ's gate out to the right
DROP [px xsq G] [py xsq G] $tPD1
TRK $tPD1 [expr {[px xsq G] - 0.3}] 168.6
# ND: XMQB's drain, XMND's drain and gate, the gates of XMNOA, XMNOB and the sink (C1)
DROP [px xmqb D] [py xmqb D] $tND1
DROP [px xmnd D] [py xmnd D] $tND1
DROP [px xmnd G] [py xmnd G] $tND1
DROP [px xmnob G] [py xmnob G] $tND1
DROP [px xmnoa G] [py xmnoa G] $tND1
foreach n {xmnxa xmnxb xmnxc xmnxd} { DROP [px $n G] [py $n G] $tND1 }

# MIC: XMC's drains down to C2
# (clear of NC's drops from M1B at its drain strips 1 to 3)
foreach k {0 3 5 8 11} { DROP [px xmc D $k] [py xmc D] $tMIC }
TRK $tMIC -4.0 [expr {[px xmc D 11] + 0.3}]

# VSS: mirror and sink sources and rings down to C0
foreach n {xmnd xmnob xmnxd} {
    DROP [px $n S] [py $n S] $tVSS
    V1 [px $n S] [py $n B]
    R m2 [expr {[px $n S]-0.16}] $tVSS [expr {[px $n S]+0.16}] [py $n B]
}
TRK $tVSS 38.7 [expr {[px xmnob S] + 0.3}]

# ---- C_int: 8 x 4 stacks; unit capm centres X, Y ----
# cap_mim_m3_1 (VG top on m4, VDD bottom on m3, its m3-m4 pick-up strip east);
# cap_mim_m3_2 above it turned a quarter (pick-up strip north), 0.3 um west to keep 1.34 um from
# the VDD strip; joined m3 plate and m5 bands on VDD, one m4 sheet on VG.
set X0 13.0; set Y0 81.0; set PX 29.0; set PY 30.0; set NX 8; set NY 4
set XL [expr {$X0 + ($NX-1)*$PX}]; set YT [expr {$Y0 + ($NY-1)*$PY}]
for {set i 0} {$i < $NX} {incr i} {
    for {set j 0} {$j < $NY} {incr j} {
        set X [expr {$X0 + $i*$PX}]; set Y [expr {$Y0 + $j*$PY}]
        mim_pair xci1_$i$j xci2_$i$j 24.86 $X $Y
        # VG: sheet joined up the column and across the column gaps
        if {$j < $NY-1} { R m4 [expr {$X-13.13}] [expr {$Y+15.4}] [expr {$X+12.53}] [expr {$Y+17.3}] }
        if {$i < $NX-1} { R m4 [expr {$X+12.4}] [expr {$Y+14.6}] [expr {$X+$PX-13.0}] [expr {$Y+15.9}] }
    }
    # VDD m5 and m3 joined
}
# the VDD m3 plate reaches past every VG shape above it: VG sees no substrate
R m3 -2.3 [expr {$Y0-13.4}] [expr {$XL+14.09}] [expr {$YT+18.0}]
# and the PMOS rows' nwell (VDD) runs on under the whole stack, tapped up to the plate
R nwell -4.6 [expr {$tIPR5 + 0.6}] [expr {$XL+17.5}] [expr {$YT+19.0}]
for {set i 0} {$i < $NX} {incr i} {
    set x [expr {$X0 + $i*$PX}]; set y [expr {$YT+16.8}]
    SQ nsubdiff $x $y 0.3; SQ nsubdiffcont $x $y 0.085; SQ li $x $y 0.2
    SQ mcon $x $y 0.085; V1 $x $y; V2 $x $y
}
for {set j 0} {$j < $NY} {incr j} {
    set Y [expr {$Y0 + $j*$PY}]
    R m5 [expr {$X0-12.65}] [expr {$Y-12.35}] [expr {$XL+16.5}] [expr {$Y+12.35}]
    R m4 [expr {$XL+13.59}] [expr {$Y-3.0}] [expr {$XL+16.4}] [expr {$Y+3.0}]
    V4 [expr {$XL+15.4}] $Y
}
R m5 [expr {$XL+14.5}] [expr {$Y0-12.35}] [expr {$XL+16.5}] [expr {$YT+12.35}]
# VG's m5 pick-up strips joined along each row, between the VDD m5 bands
for {set j 0} {$j < $NY} {incr j} {
    set Y [expr {$Y0 + $j*$PY}]
    R m5 [expr {$X0-13.135}] [expr {$Y+14.03}] [expr {$XL+12.535}] [expr {$Y+15.63}]
}
# VDD fences around VG's m4 sheet and m5 strips: a neighbour on the same metal takes the
# edges' fringe field, which the extraction otherwise sends to the substrate
set yF0 [expr {$Y0-14.6}]; set yF1 [expr {$YT+16.3}]; set yF2 [expr {$YT+17.6}]; set yF3 [expr {$YT+18.9}]
R m4 -2.3 $yF0 [expr {$XL+16.4}] [expr {$yF0+0.8}]
R m4 -2.3 $yF0 -1.2 [expr {$Y0-10.6}]
R m4 -2.3 [expr {$Y0-7.4}] -1.2 $yF2
R m4 -2.3 $yF1 [expr {$XL+16.4}] $yF2
R m4 [expr {$XL+13.59}] $yF0 [expr {$XL+16.4}] $yF2
foreach y {80 110 140 170} { V3 -1.75 $y }
foreach i {0 2 4 6} { V3 [expr {$X0 + $i*$PX + 14.5}] [expr {$yF1+0.65}] }
R m5 -3.6 [expr {$yF2-0.3}] [expr {$XL+16.5}] $yF3
R m5 [expr {$XL+14.5}] [expr {$YT+12.0}] [expr {$XL+16.5}] $yF3
R m5 -3.6 [expr {$Y0-12.35}] -2.0 $yF3
# VG out of the sheet at the lower left, through a gap in the fence, down the VG bus
R m4 [expr {$xVG-0.5}] [expr {$Y0-10.0}] [expr {$X0-13.0}] [expr {$Y0-8.0}]
V3 $xVG [expr {$Y0-9.0}]
R m3 [expr {$xVG-0.175}] $tVG5 [expr {$xVG+0.175}] [expr {$Y0-9.0}]

# ---- XCPC1 / XCPC2: one C_int-like stack of 30 um units under C_int's corner ----
# cap_mim_m3_1 (VPC top on m4, VDD bottom on m3, pick-up strip east), cap_mim_m3_2 above it turned
# a quarter (VPC bottom on m4, its m5 pick-up strip north), VDD m5 band over it; C_int's
# offsets, 2.57 um more at the outer edges for 30 um units; 0.3 um below C_int's m4 fence, the
# plate 1.2 um from the preset gate's drops (capm.2b).
set XPW 184.9; set YP1 47.9
mim_pair xcpc1 xcpc2 30 $XPW $YP1
# VDD: the m3 plate up to C_int's; the m5 band down to the pick-up strip east on m4
R m3 [expr {$XPW-10.0}] [expr {$YP1+15.0}] [expr {$XPW+10.0}] [expr {$Y0-12.0}]
R m5 [expr {$XPW-15.22}] [expr {$YP1-14.92}] [expr {$XPW+19.07}] [expr {$YP1+14.92}]
R m4 [expr {$XPW+16.16}] [expr {$YP1-3.0}] [expr {$XPW+18.97}] [expr {$YP1+3.0}]
V4 [expr {$XPW+17.97}] $YP1
# VPC bus up to the stack
R m4 [expr {$xVPC-0.25}] 44.0 [expr {$XPW-15.0}] 46.0
V3 $xVPC 45.0
R m3 [expr {$xVPC-0.175}] $tVPC3 [expr {$xVPC+0.175}] 45.0
# ---- XCND (ND top, VSS bottom), left of the level shift's sink ----
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcnd w 10 l 10
place xcnd 40.0 6.0
R m3 38.0 $tVSS 42.0 2.0
V2 39.0 $tVSS; V2 41.0 $tVSS
R m4 29.25 5.0 35.5 7.0
V3 29.5 6.0
DROP 29.5 $tND1 6.0
TRK $tND1 29.2 [expr {[px xmqb D] + 0.3}]

# ---- ports, on metal ----
proc pin {name layer x y} {
    box values [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $name c $layer
    port make
}
pin MIC      m2 -3.5 $tMIC
pin VG       m3 $xVG 60.0
pin VPC      m3 $xVPC 30.0
pin NF       m2 80.0 $tNF
pin NFB      m2 [px xmb G] [py xmb G]
pin PRESET   m2 168.3 $tPR
pin PRESET_B m2 168.3 $tPRB
pin IPR      m2 169.0 $tIPR5
pin PD       m2 168.3 $tPD1
pin VDD      m3 $xVDD 30.0
pin VSS      m2 39.5 $tVSS

select top cell
cellname rename ms_top mic_source
gds write $out/mic_source.gds
quit -noprompt
