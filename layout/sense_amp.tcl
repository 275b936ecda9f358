# ---- sense_amp.tcl : layout of the sense amplifier from the kit's generators ----------------------
# Units are Magic's internal 5 nm. Rows, bottom to top: NMOS; input pair (two rows, common
# centroid); PMOS bias; PMOS output; MIM caps (CB1, CB2, CC; CT above CB1 and CB2).
# m1 inside devices, m2 horizontal, m3 vertical.
# Each MOS: S strap on its S side (guard ring's m1 side), D strap and gate row on the other.
# Supply rejection: IB2 is one short strap from MB2 through the XM7 gap to CB2, over VDD metal
# or wells; OUT keeps clear of IB1, IB2 and VDD; IB1 reaches CB1 past the left end.
# Tail supply VTF: MS1, MB1 and MT in an n-well of their own, on a source strap of their own
# below the VDD strap; one column up at the left to CB1's plate; RT above CB1, to CB2's VDD
# strip; CT above CB1 and CB2, its top plates from CB1's plate, its bottom plate on a VSS column
# up the left edge.

snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "../build/layout"}]
file mkdir $out
# drawn as sa_top: the kit's SRAM library on Magic's path holds a cell named sense_amp
load sa_top -silent

# ---- paint helpers ----
proc R {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc V1 {x y} { R m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
                R m2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
                R via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] }
proc V2 {x y} { R m2 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
                R m3 [expr {$x-35}] [expr {$y-35}] [expr {$x+35}] [expr {$y+35}]
                R via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}] }
proc V3 {x y} { R m3 [expr {$x-45}] [expr {$y-45}] [expr {$x+45}] [expr {$y+45}]
                R m4 [expr {$x-45}] [expr {$y-45}] [expr {$x+45}] [expr {$y+45}]
                R via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] }
# m3 drop from (x,y1) to (x,y2), via2 at both ends
proc DROP {x y1 y2} { V2 $x $y1; V2 $x $y2; R m3 [expr {$x-35}] $y1 [expr {$x+35}] $y2 }
# m2 track
proc TRK {y x1 x2} { R m2 $x1 [expr {$y-40}] $x2 [expr {$y+40}] }

proc place {name cx cy flip} {
    select cell $name
    set b [box values]
    move to [expr {$cx - ([lindex $b 2]-[lindex $b 0])/2}] [expr {$cy - ([lindex $b 3]-[lindex $b 1])/2}]
    if {$flip} { upsidedown }
    select clear
}

# ---- one MOS from the generator, strapped ----
# s = +1: gate row and D side up; -1: flipped. sy, dy: S and D strap centres.
# sd, dd: x of the S and D drops (relative); gi: finger of the gate via stack.
# Returns the gate stack's absolute (x y). tie: body ring tied to S. dummy: D and G to S.
proc mos {name type w l nf cx cy s sy dy sd dd gi {tie 1} {dummy 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
        topc 1 botc 0 viagb 100
    place $name $cx $cy [expr {$s < 0}]
    set W [expr {round($w*200)}]; set L [expr {round($l*200)}]; set p [expr {$L + 58}]
    if {[string match p* $type]} { set off -36; set gpo 64 } else { set off -31; set gpo 60 }
    set yc [expr {$cy + $s*$off}]
    set yg [expr {$cy + $s*($off + $W/2 + $gpo)}]
    set yr [expr {$cy + $s*($off - $W/2 - 95)}]
    set sx {}; set dx {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + round(($j - $nf/2.0)*$p)}]
        if {$j % 2 == 0 || $dummy} { lappend sx $x } else { lappend dx $x }
    }
    # gate row: one m1 bar over the pads, via stack on finger gi
    set g0 [expr {$cx + round((0 - ($nf-1)/2.0)*$p)}]
    set g1 [expr {$cx + round(($nf-1 - ($nf-1)/2.0)*$p)}]
    R m1 [expr {$g0 - $L/2 + 4}] [expr {$yg - 23}] [expr {$g1 + $L/2 - 4}] [expr {$yg + 23}]
    set gx [expr {$cx + round(($gi - ($nf-1)/2.0)*$p)}]
    V1 $gx $yg; V2 $gx $yg
    # S stubs and strap, body tie on the guard ring
    foreach x $sx {
        V1 $x $yc
        R m2 [expr {$x-14}] $yc [expr {$x+14}] $sy
        if {$tie} { V1 $x $yr }
    }
    set xs [concat $sx [expr {$cx + $sd}]]
    R m2 [expr {[tcl::mathfunc::min {*}$xs]-60}] [expr {$sy-40}] [expr {[tcl::mathfunc::max {*}$xs]+60}] [expr {$sy+40}]
    if {$dummy} { DROP $gx $yg $sy; return }
    foreach x $dx {
        V1 $x $yc
        R m2 [expr {$x-14}] $yc [expr {$x+14}] $dy
    }
    set xd [concat $dx [expr {$cx + $dd}]]
    R m2 [expr {[tcl::mathfunc::min {*}$xd]-60}] [expr {$dy-40}] [expr {[tcl::mathfunc::max {*}$xd]+60}] [expr {$dy+40}]
    return [list $gx $yg]
}

# ---- channel tracks (y) ----
# C1, above the NMOS row
set VSS 780;  set N2 940;  set N1 1100; set OUT1 1260
set PD1 1420; set PDB1 1580; set INN 1740; set VREFQ 1900
# C2, above the input pair
set TAIL2 6396; set PD2 6556; set PDB2 6716; set IB12 6876
# row straps
set NS -579; set ND 579;  set PAD 2060; set PTAIL 4128; set PBD 6196
set P1D 7196; set VTFS 8520; set VDDS 8800; set P2D 10400
# columns: PD and OUT at the right; VSS, IB1 and VTF at the left (VTF on MS1's source);
# IB2 in the XM7 gap; VDD up to CB2 on an XM7 source finger
set bx {PD 28600 OUT 29400 VSS -1006 IB1 -400 VTF 1145 VDD 8831 IB2 13575}

# ---- NMOS row (cy 0) ----
# name type w l nf cx cy s sy dy sd dd gi
set g [mos xmi2 nfet_01v8 0.42 0.5 1 400 0 -1 $ND $NS -279 279 0]
DROP [lindex $g 0] [lindex $g 1] $PD1;  DROP 121 $ND $VSS;  DROP 679 $NS $PDB1
set g [mos xms3 nfet_01v8 0.42 0.5 1 1424 0 -1 $ND $NS -279 279 0]
DROP [lindex $g 0] [lindex $g 1] $PD1;  DROP 1145 $ND $VSS; DROP 1703 $NS $OUT1
# M6: lvt, 2/8 um x 3 fingers (6 x the load's W/L); D drop at the right finger, clear of the pair's N1 drop at 4562
set g [mos xm6 nfet_01v8_lvt 2 8 3 5390 0 -1 $ND $NS -2487 2487 1]
DROP [lindex $g 0] [lindex $g 1] $N1;   DROP 2903 $ND $VSS; DROP 7877 $NS $OUT1
# NMOS load: two stacks of four lvt 4/8 um, mirrored about the centre (3D 3C 3B 3A 4A 4B 4C 4D).
# S left, D right in each; flips alternate so that each join is one m2 track on a strap line.
set np 2392
set nx0 10056
set hp 829
foreach {name k s join} {xm3d 0 -1 VSS xm3c 1 1 - xm3b 2 -1 - xm3a 3 1 N2
                         xm4a 4 1 N1 xm4b 5 -1 - xm4c 6 1 - xm4d 7 -1 VSS} {
    set cx [expr {$nx0 + $k*$np}]
    set nx($name) $cx
    if {$s < 0} { set sy $ND; set dy $NS } else { set sy $NS; set dy $ND }
    set tie [expr {$join eq "VSS"}]
    set g [mos $name nfet_01v8_lvt 4 8 1 $cx 0 $s $sy $dy -$hp $hp 0 $tie]
    DROP [lindex $g 0] [lindex $g 1] $N2
    if {$join eq "VSS"} { DROP [expr {$cx - $hp}] $ND $VSS }
    if {$join eq "N2"}  { DROP [expr {$cx + $hp}] $ND $N2 }
    if {$join eq "N1"}  { DROP [expr {$cx + $hp}] $ND $N1 }
}
# stack joins: D of one to S of the next (N3C N3B N3A; N4A N4B N4C)
TRK $NS [expr {$nx(xm3d) + $hp}] [expr {$nx(xm3c) - $hp}]
TRK $ND [expr {$nx(xm3c) + $hp}] [expr {$nx(xm3b) - $hp}]
TRK $NS [expr {$nx(xm3b) + $hp}] [expr {$nx(xm3a) - $hp}]
TRK $NS [expr {$nx(xm4a) - $hp}] [expr {$nx(xm4b) + $hp}]
TRK $ND [expr {$nx(xm4b) - $hp}] [expr {$nx(xm4c) + $hp}]
TRK $NS [expr {$nx(xm4c) - $hp}] [expr {$nx(xm4d) + $hp}]

# ---- input pair: two rows, dummy A B B A dummy / dummy B A A B dummy ----
# A = XM1 (INN, N2), B = XM2 (VREFQ, N1); sources and wells on TAIL
set ya [expr {$PTAIL - 984}]; set yb [expr {$PTAIL + 984}]
set x0 2000
set ux {}
lappend ux [expr {$x0 + 396}]
for {set k 0} {$k < 4} {incr k} { lappend ux [expr {$x0 + 792 + 1083 + $k*2166}] }
lappend ux [expr {$x0 + 792 + 4*2166 + 396}]
foreach {row s y dstrap gd dd} [list a -1 $ya $PAD 1 229 b 1 $yb $PBD 0 687] {
    set seq [expr {$row eq "a" ? {A B B A} : {B A A B}}]
    mos xd${row}0 pfet_01v8_lvt 8 2 1 [lindex $ux 0] $y $s $PTAIL $dstrap 0 0 0 1 1
    mos xd${row}1 pfet_01v8_lvt 8 2 1 [lindex $ux 5] $y $s $PTAIL $dstrap 0 0 0 1 1
    for {set k 0} {$k < 4} {incr k} {
        set u [lindex $seq $k]; set cx [lindex $ux [expr {$k+1}]]
        set g [mos x${row}$k$u pfet_01v8_lvt 8 2 4 $cx $y $s $PTAIL $dstrap 0 $dd $gd]
        set gt [expr {$u eq "A" ? $INN : $VREFQ}]
        set dt [expr {$u eq "A" ? $N2 : $N1}]
        DROP [lindex $g 0] [lindex $g 1] $gt
        DROP [expr {$cx + $dd}] $dstrap $dt
    }
}
TRK $PTAIL [expr {[lindex $ux 0] - 400}] [expr {[lindex $ux 5] + 400}]
# TAIL up to C2 at the middle source of two units
DROP [lindex $ux 2] $PTAIL $TAIL2
DROP [lindex $ux 3] $PTAIL $TAIL2

# ---- PMOS bias row (flipped: D and gates face C2), sources on the VDD strap; ----
# the tail group (MS1, MB1, MT) on the VTF strap below it
set cyp1 7880
set g [mos xmi1 pfet_01v8 0.42 0.5 1 400 $cyp1 -1 $VDDS $P1D -279 279 0]
DROP [lindex $g 0] [lindex $g 1] $PD2;   DROP 679 $P1D $PDB2
set g [mos xms1 pfet_01v8 0.42 0.5 1 1424 $cyp1 -1 $VTFS $P1D -279 279 0]
DROP [lindex $g 0] [lindex $g 1] $PDB2;  DROP 1703 $P1D $IB12
set g [mos xmb1 pfet_01v8 4 4 1 3756 $cyp1 -1 $VTFS $P1D -429 429 0]
DROP [lindex $g 0] [lindex $g 1] $IB12;  DROP 4185 $P1D $IB12
set g [mos xmt pfet_01v8 4 4 8 8351 $cyp1 -1 $VTFS $P1D 0 858 3]
DROP [lindex $g 0] [lindex $g 1] $IB12;  DROP 9209 $P1D $TAIL2
# MB2 and MS2 beside the XM7 gap; their drains share one short IB2 strap
set g [mos xmb2 pfet_01v8 1 5 1 13046 $cyp1 -1 $VDDS $P1D -529 529 0]
DROP [lindex $g 0] [lindex $g 1] $P1D
set g [mos xms2 pfet_01v8 0.42 0.5 1 14488 $cyp1 -1 $VDDS $P1D -279 279 0]
DROP [lindex $g 0] [lindex $g 1] $PDB2
TRK $P1D 12980 14830

# ---- PMOS output row: XM7 as two 12-finger devices, flipped: gates face the VDD strap, ----
# drains go up to the OUT strap; S stubs run on to the far ring (body tie)
set cyp2 9308
set ga [mos xm7a pfet_01v8 1 5 12 6715 $cyp2 -1 $VDDS $P2D 0 1058 11]
set gb [mos xm7b pfet_01v8 1 5 12 20145 $cyp2 -1 $VDDS $P2D 0 1058 0]
set yg7 [lindex $ga 1]
foreach cx {6715 20145} {
    for {set j 0} {$j <= 12} {incr j 2} {
        set x [expr {$cx + round(($j - 6)*1058)}]
        R m2 [expr {$x-14}] [expr {$cyp2 + 36}] [expr {$x+14}] [expr {$cyp2 + 231}]
    }
}
# gate stacks on the fingers next to the gap, joined on m3 to the IB2 column
R m3 [expr {[lindex $ga 0] - 35}] [expr {$yg7 - 35}] [expr {[lindex $gb 0] + 35}] [expr {$yg7 + 35}]
TRK $VDDS 0 26800
TRK $VTFS 1085 11843
# n-wells: the tail group's on VTF; MB2, MS2 and XM7 on VDD (IB2's gates and strap sit over it),
# 1.5 um from the VTF well beside and 1.3 um above it (nwell spacing 1.27 um), with XM7's gate
# rows 2.2 um above that edge; MI1 in its own
R nwell 1178 7296 11950 8464
R nwell 12250 7600 26700 8724
R nwell 200 8724 26660 9024
R nwell 12900 6900 26700 7600
R nwell 13200 9024 13660 9592

# ---- resistors: Rz from N1 (C1) up to the CC top-plate bus, Rf from OUT (C3) down to MIC ----
proc res {name type l cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name l $l
    place $name $cx $cy 0
}
set rzx 30000; set rfx 31000
# contact centres: body half-length + 215
set rzl 36.5
set rz_c [expr {round($rzl*100) - 16 + 215}]
set rzy [expr {$N1 + $rz_c}]
res xrz res_high_po_0p35 $rzl $rzx $rzy
V1 $rzx $N1
V1 $rzx [expr {$rzy + $rz_c}]
set rf_c [expr {round(10.88*100) - 16 + 215}]
set rfy [expr {$P2D - $rf_c}]
res xrf res_xhigh_po_0p35 10.88 $rfx $rfy
V1 $rfx $P2D
V1 $rfx [expr {$rfy - $rf_c}]
set micy [expr {$rfy - $rf_c}]
TRK $micy $rfx [expr {$rfx + 600}]

# ---- MIM caps: units from the generator, bottom plates joined on m3, top plates on m4 ----
# units on a grid: name, unit w and l (um), columns, rows, lower-left corner
set capy 12200
proc mimarray {name w l nx ny x0 y0 {gap 500}} {
    set A [expr {round($w*200)}]; set B [expr {round($l*200)}]
    set px [expr {$A + $gap}]; set py [expr {$B + 500}]
    set tops {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x0 + $A/2 + 186 + $i*$px}]
            set cy [expr {$y0 + $B/2 + 40 + $j*$py}]
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$i$j w $w l $l nx 1 ny 1
            place ${name}_$i$j $cx $cy 0
            set tx [expr {$cx - 146}]
            set hw [expr {min(1000, $A/2 - 100)}]
            # top plate down to the next unit or to the bus
            set ylow [expr {$j == 0 ? $y0 - 340 : $cy - $py}]
            R m4 [expr {$tx - $hw}] $ylow [expr {$tx + $hw}] $cy
            lappend tops $tx
        }
    }
    set x1 [expr {$x0 + ($nx-1)*$px + $A + 372}]
    R m3 $x0 $y0 $x1 [expr {$y0 + ($ny-1)*$py + $B + 80}]
    return [list $x1 $tops]
}
# CB1 2 pF: 4 x 16 x 16; CB2 6 pF: 4 x 27.5 x 27.5; CC 14.5 pF: 9 x 28.33 x 28.34
set r [mimarray xcb1 16 16 2 2 0 $capy]
set cb1x [lindex $r 0]
set r [mimarray xcb2 27.5 27.5 2 2 [expr {$cb1x + 600}] $capy]
set cb2x [lindex $r 0]
# CC's OUT plate more than the 8 um coupling halo from CB2's VDD plate
set r [mimarray xcc 28.33 28.34 3 3 [expr {$cb2x + 2040}] $capy]
set ccx [lindex $r 0]
# top-plate buses (m4) and drops
set tb [expr {$capy - 340}]
set tbc [expr {$tb - 40}]
set ib1x [dict get $bx IB1]; set vtfx [dict get $bx VTF]; set vddx [dict get $bx VDD]
set ib2x [dict get $bx IB2]; set vssx [dict get $bx VSS]
R m4 [expr {$ib1x - 45}] [expr {$tb-80}] [expr {$cb1x}] [expr {$tb}]
R m4 [expr {$cb1x + 600}] [expr {$tb-80}] [expr {$cb2x}] [expr {$tb}]
R m4 [expr {$cb2x + 2040}] [expr {$tb-80}] $ccx [expr {$tb}]
# aprons: each bottom plate carried down under its top-plate bus, CB1's on VTF, CB2's on VDD,
# 1.5 um apart; VDD also around CB2 (its top plate's fringe lands on VDD)
set apy [expr {$capy - 1000}]
R m3 -185 $apy $cb1x $capy
R m3 [expr {$cb1x + 300}] $apy [expr {$cb2x + 400}] $capy
R m3 [expr {$cb1x + 300}] $capy [expr {$cb1x + 600}] [expr {$capy + 12000}]
R m3 [expr {$cb1x + 300}] [expr {$capy + 11580}] [expr {$cb2x + 400}] [expr {$capy + 12400}]
R m3 $cb2x $capy [expr {$cb2x + 400}] [expr {$capy + 12400}]
# VTF up from MS1's source past the left end of the output row; VDD up an XM7 source finger,
# across the OUT strap once
V2 $vtfx $VTFS; R m3 [expr {$vtfx - 35}] $VTFS [expr {$vtfx + 35}] $apy
V2 $vddx $VDDS; R m3 [expr {$vddx - 35}] $VDDS [expr {$vddx + 35}] $apy
# RT 5k, VDD to VTF: above CB1, 16 um from its top plate and 6 um from CB2's behind the VDD
# strip (its guard ring is on the substrate); down to CB1's plate, across to CB2's strip
set rt_c [expr {round(5*100) - 16 + 215}]
set rtx 6500; set rty [expr {$capy + 11990 - $rt_c}]
res xrt res_high_po_0p35 5 $rtx $rty
set y [expr {$rty - $rt_c}]
V1 $rtx $y; V2 $rtx $y; R m3 [expr {$rtx - 35}] [expr {$capy + 6900}] [expr {$rtx + 35}] $y
set y [expr {$rty + $rt_c}]
V1 $rtx $y; V2 $rtx $y; R m3 $rtx [expr {$y - 35}] [expr {$cb1x + 400}] [expr {$y + 35}]
# CT 10 pF: 8 x 25 x 25 above CB1 and CB2, its top plates (VTF) 8 um from CC's OUT plate,
# its bus 2 um above CB2's VDD apron; bottom plate on a VSS column up the left edge
set cty [expr {$capy + 13220}]
set r [mimarray xct 25 25 4 2 [expr {$vssx - 50}] $cty 400]
set ctt [lindex $r 1]
set ctb [expr {$cty - 380}]
R m4 [expr {[lindex $ctt 0] - 45}] [expr {$ctb - 40}] [expr {[lindex $ctt end] + 45}] [expr {$ctb + 40}]
# CT's top plates from CB1's plate by one m3 strip
set vtx [lindex $ctt 0]
R m3 [expr {$vtx - 300}] [expr {$capy + 6900}] [expr {$vtx + 300}] $ctb; V3 $vtx $ctb
V2 $vssx $VSS; R m3 [expr {$vssx - 50}] $VSS [expr {$vssx + 50}] [expr {$cty + 100}]
# IB1: up past the left end to CB1's bus
V2 $ib1x $IB12; R m3 [expr {$ib1x - 35}] $IB12 [expr {$ib1x + 35}] $tbc; V3 $ib1x $tbc
# IB2: MB2's drain, the XM7 gates, then up to CB2's bus over the apron
set ib2v [expr {$apy - 140}]
V2 $ib2x $P1D; R m3 [expr {$ib2x - 35}] $P1D [expr {$ib2x + 35}] $ib2v; V3 $ib2x $ib2v
R m4 [expr {$ib2x - 40}] $ib2v [expr {$ib2x + 40}] $tb
# NZ top (CC), OUT bottom (CC)
V3 $rzx $tbc;  R m3 [expr {$rzx-35}] [expr {$rzy + $rz_c}] [expr {$rzx+35}] $tbc
V2 $rzx [expr {$rzy + $rz_c}]
R m3 25000 $P2D 25070 $capy; V2 25035 $P2D

# ---- channel tracks ----
TRK $VSS [expr {$vssx - 50}] 27700
TRK $N2 2600 26900
TRK $N1 3000 [expr {$rzx + 60}]
TRK $OUT1 1600 29460
TRK $PD1 300 28660
TRK $PDB1 -740 760
TRK $INN 2400 14000
TRK $VREFQ 2400 14000
TRK $TAIL2 3000 9300
TRK $PD2 300 28660
TRK $PDB2 -740 14560
TRK $IB12 [expr {$ib1x - 40}] 8000
# OUT: one strap over both XM7 halves, on to the OUT column and Rf
TRK $P2D 1365 [expr {$rfx + 60}]

# ---- columns: m3 between channels; PDB up the left end, clear of the input pair's well ----
DROP [dict get $bx OUT] $OUT1 $P2D
DROP [dict get $bx PD] $PD1 $PD2
DROP -700 $PDB1 $PDB2

# ---- ports, labelled on m2 ----
proc pin {name x y} {
    box values [expr {$x-20}] [expr {$y-20}] [expr {$x+20}] [expr {$y+20}]
    label $name c m2
    port make
}
pin MIC   [expr {$rfx + 500}] $micy
pin INN   2500 $INN
pin VREFQ 2500 $VREFQ
pin OUT   28000 $P2D
pin IB1   1000 $IB12
pin IB2   14000 $P1D
pin PD    28000 $PD1
pin VDD   26000 $VDDS
pin VSS   27000 $VSS

select top cell
cellname rename sa_top sense_amp
gds write $out/sense_amp.gds
quit -noprompt
