# run headless in build/gds: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/lna.tcl

load lna -silent
tech unlock *
snap internal
set kit sky130

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }

# contact sizes as magic draws them, and the metal pads around them
array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.2}
array set pads {mcon {locali 0.17 metal1 0.29} via1 {metal1 0.32 metal2 0.32} via2 {metal2 0.38 metal3 0.38}
    via3 {metal3 0.38 metal4 0.38} via4 {metal4 1.4 metal5 1.7}}
proc via {type x y {sx 0} {sy 0}} {
    global cut pads
    if {$sx == 0} {set sx $cut($type)}
    if {$sy == 0} {set sy $cut($type)}
    foreach {layer size} $pads($type) {
        set grow [expr {($size-$cut($type))/2}]
        rect $layer [expr {$x-$sx/2-$grow}] [expr {$y-$sy/2-$grow}] [expr {$x+$sx/2+$grow}] [expr {$y+$sy/2+$grow}]
    }
    rect $type [expr {$x-$sx/2}] [expr {$y-$sy/2}] [expr {$x+$sx/2}] [expr {$y+$sy/2}]
}

# via stack from metal lo to metal hi, each cut stepped in x because magic does not stack contacts
proc stack {x y lo hi} {
    set names {1 via1 2 via2 3 via3 4 via4}
    set metals {2 metal2 3 metal3 4 metal4 5 metal5}
    for {set m $lo} {$m < $hi} {incr m} {
        via [dict get $names $m] $x $y
        if {$m+1 < $hi} {
            set step [expr {$m+1 == 4 ? 1.0 : 0.7}]
            hwire [dict get $metals [expr {$m+1}]] $y [expr {$x-0.2}] [expr {$x+$step+0.2}] 0.4
            set x [expr {$x+$step}]
        }
    }
}

# kit devices, one cell for each parameter set
proc device {type args} {
    global kit devcache
    set key "$type $args"
    if {![info exists devcache($key)]} {
        set devcache($key) [magic::gencell_makecell ${kit}::sky130_fd_pr__$type {*}$args]
    }
    return $devcache($key)
}
proc place {name cell x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    label $net c $layer
    port make
}

# amplifier
# input pair, 24 units of two 25/1 fingers in ABBA order and a dummy unit at each end
set pair_x0 20.0
set pair_y 65.0
set pair_pitch 3.3
set pair_unit [device pfet_01v8 w 25 l 1 nf 2 guard 0]
set tail_y1 [expr {$pair_y+5}]
set tail_y2 [expr {$pair_y+9}]
set d1_y [expr {$pair_y-5}]
set n1_y [expr {$pair_y-9}]
set inv_y [expr {$pair_y+14}]
set noninv_y [expr {$pair_y-14}]
set pair_left [expr {$pair_x0-4}]
set pair_right [expr {$pair_x0+25*$pair_pitch+4}]

foreach y [list $tail_y1 $tail_y2 $d1_y $n1_y] {
    hwire metal2 $y [expr {$pair_left-0.5}] [expr {$pair_right+0.5}] 0.8
}
hwire metal2 $inv_y [expr {$pair_left-0.5}] [expr {$pair_right+0.5}] 0.6
hwire metal2 $noninv_y [expr {$pair_left-0.5}] [expr {$pair_right+0.5}] 0.6

for {set u 0} {$u < 26} {incr u} {
    set x [expr {$pair_x0 + $u*$pair_pitch}]
    place pair_$u $pair_unit $x $pair_y
    set kind dummy
    if {$u > 0 && $u < 25} {
        set kind [expr {[lsearch {0 3} [expr {($u-1)%4}]] >= 0 ? "inv" : "noninv"}]
    }
    foreach s {-1.29 1.29} {
        via via1 [expr {$x+$s}] $tail_y1
        via via1 [expr {$x+$s}] $tail_y2
    }
    set top [expr {$pair_y+12.82}]
    set bottom [expr {$pair_y-12.82}]
    switch $kind {
        dummy {
            # gate, drain and source all on tail
            hwire metal1 $top [expr {$x-1.125}] [expr {$x+1.125}] 0.23
            rect metal1 [expr {$x-0.115}] [expr {$pair_y+12.4}] [expr {$x+0.115}] $top
            via via1 $x $tail_y1
        }
        inv {
            hwire metal1 $top [expr {$x-1.125}] [expr {$x+1.125}] 0.23
            via via1 $x $top
            vwire metal2 $x $top $inv_y 0.32
            via via1 $x $d1_y
        }
        noninv {
            hwire metal1 $bottom [expr {$x-1.125}] [expr {$x+1.125}] 0.23
            via via1 $x $bottom
            vwire metal2 $x $bottom $noninv_y 0.32
            via via1 $x $n1_y
        }
    }
}

# n-tap guard ring on tail, the pair's own well
proc tap_ring {ctype dtype x1 y1 x2 y2 {pitch 5.0}} {
    # metal1 ring 0.45 um inside the tap, because magic does not stack mcon on the tap contact
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::guard_ring_draw $ctype $dtype
    set d 0.45
    set a1 [expr {$x1+$d}]; set b1 [expr {$y1+$d}]; set a2 [expr {$x2-$d}]; set b2 [expr {$y2-$d}]
    rect metal1 [expr {$a1-0.15}] [expr {$b1-0.15}] [expr {$a2+0.15}] [expr {$b1+0.15}]
    rect metal1 [expr {$a1-0.15}] [expr {$b2-0.15}] [expr {$a2+0.15}] [expr {$b2+0.15}]
    rect metal1 [expr {$a1-0.15}] [expr {$b1-0.15}] [expr {$a1+0.15}] [expr {$b2+0.15}]
    rect metal1 [expr {$a2-0.15}] [expr {$b1-0.15}] [expr {$a2+0.15}] [expr {$b2+0.15}]
    for {set x [expr {$x1+1.5}]} {$x < $x2-1.4} {set x [expr {$x+$pitch}]} {
        rect locali [expr {$x-0.15}] $y1 [expr {$x+0.15}] $b1
        rect locali [expr {$x-0.15}] $b2 [expr {$x+0.15}] $y2
        via mcon $x $b1
        via mcon $x $b2
    }
    for {set y [expr {$y1+1.5}]} {$y < $y2-1.4} {set y [expr {$y+$pitch}]} {
        rect locali $x1 [expr {$y-0.15}] $a1 [expr {$y+0.15}]
        rect locali $a2 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
        via mcon $a1 $y
        via mcon $a2 $y
    }
}
# ring 2 um from the fingers: no point of p-diffusion may lie 15 um or more from an n-tap
set pair_bottom [expr {$pair_y-14.5}]
set pair_top [expr {$pair_y+14.5}]
tap_ring nsc nsd $pair_left $pair_bottom $pair_right $pair_top
rect nwell [expr {$pair_left-1.2}] [expr {$pair_bottom-1.2}] [expr {$pair_right+1.2}] [expr {$pair_top+1.2}]
foreach x [list [expr {$pair_left+0.45}] [expr {$pair_right-0.45}]] {
    via via1 $x $tail_y1
    via via1 $x $tail_y2
}

# mirror load, upright units of two 4/20 gates in series in the order dummy A B B A dummy
# each unit is half a branch, with the drain on its top stripe, the series node in the middle and vss at the bottom
set mirror_unit [device nfet_01v8 w 4 l 20 nf 2 guard 0]
set mirror_x0 46.0
set mirror_pitch 5.6
set mirror_y 25.0
set mirror_kinds {dummy d1 n1 n1 d1 dummy}
# a p-tap column splits the row in the middle, within 15 um of every n-diffusion
set mirror_gap 2.5
proc mx {u} { global mirror_x0 mirror_pitch mirror_gap; expr {$mirror_x0 + $u*$mirror_pitch + ($u >= 3 ? $mirror_gap : 0)} }
set top_y [expr {$mirror_y+20.29}]
set low_y [expr {$mirror_y-20.29}]
set mirror_left [expr {$mirror_x0-4.5}]
set mirror_right [expr {[mx 5]+4.5}]
hwire metal2 $low_y [expr {$mirror_left+0.45}] [expr {$mirror_right+3.5}] 0.5
foreach y [list [expr {$mirror_y+10}] [expr {$mirror_y-10}]] {
    hwire metal2 $y [expr {[mx 1]-2.5}] [expr {[mx 4]+2.5}] 0.4
}
set d1_units {}
set n1_units {}
vwire metal2 [expr {[mx 1]-2.3}] [expr {$mirror_y-10}] [expr {$mirror_y+10}] 0.4
for {set u 0} {$u < 6} {incr u} {
    set x [mx $u]
    place mirror_$u $mirror_unit $x $mirror_y 90
    set kind [lindex $mirror_kinds $u]
    via via1 $x $low_y
    if {$kind eq "dummy"} {
        rect metal1 [expr {$x+1.9}] [expr {$mirror_y-20.405}] [expr {$x+2.39}] [expr {$mirror_y+20.405}]
        continue
    }
    # gates
    via via1 [expr {$x+2.275}] [expr {$mirror_y+10}]
    via via1 [expr {$x+2.275}] [expr {$mirror_y-10}]
    # drain to the pair on metal3
    via via1 [expr {$x-1.0}] $top_y
    hwire metal2 $top_y [expr {$x-1.2}] [expr {$x+1.2}] 0.4
    via via2 [expr {$x+1.0}] $top_y
    set strap [expr {$kind eq "d1" ? $d1_y : $n1_y}]
    vwire metal3 [expr {$x+1.0}] $top_y $strap 0.4
    via via2 [expr {$x+1.0}] $strap
    if {$kind eq "d1"} {
        lappend d1_units $x
        # diode: drain to the gate strap
        vwire metal2 [expr {$x-0.6}] [expr {$mirror_y+10}] $top_y 0.4
        # series node, joined across the branch on metal3
        via via1 [expr {$x-1.0}] $mirror_y
        hwire metal2 $mirror_y [expr {$x-1.2}] [expr {$x+0.9}] 0.4
        via via2 [expr {$x+0.7}] $mirror_y
    } else {
        lappend n1_units $x
        via via1 [expr {$x+1.0}] $mirror_y
    }
}
hwire metal3 $mirror_y [expr {[lindex $d1_units 0]+0.7}] [expr {[lindex $d1_units end]+0.7}] 0.4
hwire metal2 $mirror_y [expr {[lindex $n1_units 0]+1.0}] [expr {[lindex $n1_units end]+1.0}] 0.4
set mirror_bottom [expr {$mirror_y-22.5}]
set mirror_top [expr {$mirror_y+22.0}]
tap_ring psc psd $mirror_left $mirror_bottom $mirror_right $mirror_top
set tap_x [expr {([mx 2]+[mx 3])/2}]
rect psd [expr {$tap_x-0.25}] [expr {$mirror_y-19}] [expr {$tap_x+0.25}] [expr {$mirror_y+19}]
rect psc [expr {$tap_x-0.085}] [expr {$mirror_y-18.7}] [expr {$tap_x+0.085}] [expr {$mirror_y+18.7}]
rect locali [expr {$tap_x-0.15}] [expr {$low_y+0.3}] [expr {$tap_x+0.15}] [expr {$mirror_y-18.7}]
via mcon $tap_x [expr {$low_y+0.55}]
vwire metal1 $tap_x $low_y [expr {$low_y+0.7}] 0.29
via via1 $tap_x $low_y
foreach x [list [expr {$mirror_left+0.45}] [expr {$mirror_right-0.45}]] { via via1 $x $low_y }

# supply rails on metal4
set vss_y -1.0
set vdd_y 93.0
hwire metal4 $vss_y -60 350 2.0
hwire metal4 $vdd_y -60 182 2.0
vwire metal2 [expr {$mirror_right+3.0}] $vss_y $low_y 0.5
stack [expr {$mirror_right+3.0}] $vss_y 2 4

# second stage driver
set drive [device nfet_01v8 w 7 l 8 nf 1 guard 1]
set drive_x 95.0
set drive_y 20.0
place drive $drive $drive_x $drive_y
set source_x [expr {$drive_x-4.145}]
set drain_x [expr {$drive_x+4.145}]
via via1 $source_x [expr {$drive_y-2}]
vwire metal2 $source_x $vss_y [expr {$drive_y-2}] 0.4
stack $source_x $vss_y 2 4
# gate from n1
set gate_y [expr {$drive_y+3.775}]
via via1 [expr {$drive_x+2.0}] $gate_y
rect metal2 [expr {$drive_x+1.84}] [expr {$gate_y-0.16}] [expr {$drive_x+5.1}] [expr {$gate_y+0.9}]
via via2 [expr {$drive_x+4.9}] [expr {$gate_y+0.6}]
set n1_x [expr {$drive_x+4.9}]
vwire metal3 $n1_x [expr {$gate_y+0.6}] $n1_y 0.4
via via2 $n1_x $n1_y
# drain to out
via via1 $drain_x [expr {$drive_y-2}]
hwire metal2 [expr {$drive_y-2}] $drain_x 103.2 0.4
set out_x 103.0
via via2 $out_x [expr {$drive_y-2}]
set out_y 76.0
vwire metal3 $out_x [expr {$drive_y-2}] $out_y 0.6

# current sources, all of 10.5/4 fingers
set psrc_y 65.0
set psrc_s [expr {$psrc_y-4}]
set psrc_d [expr {$psrc_y+3}]
set ib_y [expr {$psrc_y+5.57}]
proc psource {name nf x} {
    global psrc_y psrc_s psrc_d vdd_y
    set cell [device pfet_01v8 w 10.5 l 4 nf $nf guard 1]
    place $name $cell $x $psrc_y
    set half [expr {$nf*4.29/2}]
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x - $half + $i*4.29}]
        if {$i % 2 == 0} { via via1 $sx $psrc_s } else { via via1 $sx $psrc_d; lappend drains $sx }
    }
    set ring [expr {$x - $half - 0.57}]
    hwire metal2 $psrc_s [expr {$ring-0.6}] [expr {$x+$half}] 0.5
    # n-tap ring to vdd through the source strap
    rect locali [expr {$ring-0.5}] [expr {$psrc_s+1.35}] $ring [expr {$psrc_s+1.65}]
    via mcon [expr {$ring-0.45}] [expr {$psrc_s+1.5}]
    vwire metal1 [expr {$ring-0.45}] $psrc_s [expr {$psrc_s+1.5}] 0.29
    via via1 [expr {$ring-0.45}] $psrc_s
    stack [expr {$ring+1.5}] $psrc_s 2 4
    vwire metal4 [expr {$ring+2.2}] $psrc_s $vdd_y 1.0
    if {[llength $drains] > 0} {
        hwire metal2 $psrc_d [expr {[lindex $drains 0]-0.2}] [expr {[lindex $drains end]+0.2}] 0.5
    }
    # gates
    hwire metal1 [expr {$psrc_y+5.57}] [expr {$x-$half+0.3}] [expr {$x+$half-0.3}] 0.23
    return $drains
}
set bias_drains [psource bias 1 120.0]
set tail_drains [psource tail 6 142.0]
set source_drains [psource source 5 170.0]
hwire metal1 $ib_y 118.0 182.0 0.23
# bias diode
set bx [lindex $bias_drains 0]
vwire metal2 $bx $psrc_d [expr {$ib_y+0.16}] 0.32
hwire metal2 [expr {$ib_y}] [expr {$bx-0.8}] $bx 0.32
via via1 [expr {$bx-0.8}] $ib_y
# tail to the pair
hwire metal2 $tail_y2 $pair_right [expr {[lindex $tail_drains 0]+0.2}] 0.8
vwire metal2 [expr {[lindex $tail_drains 0]}] $psrc_d $tail_y2 0.5
# second-stage source to out
hwire metal3 $out_y $out_x 176.0 0.6
vwire metal3 176.0 $psrc_d $out_y 0.6
via via2 176.0 $psrc_d

# compensation
# zero resistor from n1 to cz
set res [device res_high_po_0p35 l 30]
place zero $res 107.5 25.0
via via2 [expr {$n1_x+0.2}] 41.0
hwire metal2 41.0 [expr {$n1_x+0.2}] 107.5 0.4
via via1 107.5 41.0
via via1 107.5 9.0
vwire metal2 107.5 5.0 9.0 0.4
hwire metal2 5.0 107.5 182.0 0.4
stack 182.0 5.0 2 5
hwire metal5 5.0 182.5 184.5 1.7

# capacitor arrays: bottom plates joined on metal3 in the gaps, top plates on metal5
proc cap_array {name size nx ny x y} {
    set cell [device cap_mim_m3_1 w $size l $size nx $nx ny $ny]
    place $name $cell $x $y
    set dx [expr {$size+3.06}]
    set dy [expr {$size+1.6}]
    set halfw [expr {$nx*$dx/2}]
    set halfh [expr {$ny*$dy/2}]
    for {set i 1} {$i < $nx} {incr i} {
        set gx [expr {$x-$halfw+$i*$dx}]
        rect metal3 [expr {$gx-0.7}] [expr {$y-$halfh+0.6}] [expr {$gx+0.7}] [expr {$y+$halfh-0.6}]
    }
    for {set j 1} {$j < $ny} {incr j} {
        set gy [expr {$y-$halfh+$j*$dy}]
        rect metal3 [expr {$x-$halfw+0.5}] [expr {$gy-0.7}] [expr {$x+$halfw-0.5}] [expr {$gy+0.7}]
    }
    # top plates: via4 beyond the top edge on each column's plate link, clear of the plate contacts
    set landing [expr {$y+$halfh+1.6}]
    for {set i 0} {$i < $nx} {incr i} {
        set lx [expr {$x-$halfw+($i+0.5)*$dx-0.73}]
        rect metal4 [expr {$lx-0.3}] [expr {$y+$halfh-0.2}] [expr {$lx+0.3}] $landing
        via via4 $lx $landing
    }
    hwire metal5 $landing [expr {$x-$halfw+($dx/2)-1.6}] [expr {$x+$halfw-($dx/2)+0.2}] 1.7
    return $landing
}
set miller_top [cap_array miller 25 2 2 214.0 32.0]
set reset_top [cap_array reset 29 3 3 293.0 50.0]
vwire metal5 184.0 5.0 $miller_top 1.7
hwire metal5 $miller_top 183.15 200.0 1.7
vwire metal5 243.5 $miller_top $reset_top 1.7
hwire metal5 $miller_top 225.0 244.35 1.7
hwire metal5 $reset_top 242.65 264.0 1.7

# out to the miller capacitor and the reset resistor
set out_east 201.5
hwire metal3 $out_y 176.0 [expr {$out_east+0.3}] 0.6
vwire metal3 $out_east 57.0 $out_y 0.6
place reset_resistor $res 200.0 78.0
via via1 200.0 62.0
hwire metal2 62.0 200.0 $out_east 0.4
via via2 $out_east 62.0

# reset switch between cr and cr2
set switch [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 1]
place reset_switch $switch 215.0 78.0
via via1 200.0 94.0
hwire metal2 94.0 200.0 216.5 0.4
vwire metal2 216.5 78.0 94.0 0.4
hwire metal1 78.0 215.2 215.9 0.32
via via1 215.75 78.0
hwire metal2 78.0 215.75 216.5 0.4
hwire metal1 78.0 214.1 214.8 0.32
via via1 214.25 78.0
hwire metal2 78.0 213.0 214.25 0.4
rect metal1 214.8 78.37 215.2 78.6
vwire metal2 213.0 72.0 78.0 0.4
via via2 213.0 72.0
hwire metal3 72.0 213.0 250.0 0.6
# gate from the network along the bottom edge, away from inv and noninv
set reset_y 2.5
via via1 215.0 77.45
vwire metal2 215.0 75.0 77.45 0.32
hwire metal2 75.0 215.0 243.2 0.4
vwire metal2 243.2 $reset_y 75.0 0.4
via via2 243.2 $reset_y
hwire metal3 $reset_y -40.0 243.2 0.6

# capacitor array
# 40 + 40 input units, feedback and reference units at the centre, dummy ring on vss
# columns of inv units (A) and noninv units (B), the right half a mirror image of the left with A and B exchanged,
# bottom plates on metal2 under each column and top plates on metal5 over it
set ax0 15.0
set ay0 130.0
set apx 20.5
set apy 19.6
set unit [device cap_mim_m3_1 w 15.66 l 15.66]
set columns {B A B A A A B B B A B A}
set inn_link_y 119.5
set inv_bus_y 116.5
set noninv_bus_y 114.5
set inp_bus_y 111.0
set vcm_y 105.0
set top_edge [expr {$ay0+8*$apy+8.03}]
set inp_link_y [expr {$top_edge+2.5}]
set inn_bus_y [expr {$top_edge+7.5}]
set left_link [expr {$ax0-8.76-3.5}]
set right_link [expr {$ax0+13*$apx+8.76+3.5}]
proc cx {c} { global ax0 apx; expr {$ax0+$c*$apx} }
proc cy {r} { global ay0 apy; expr {$ay0+$r*$apy} }
# the right half is drawn flipped, so every offset from a unit's centre changes sign there
proc side {c} { expr {$c >= 7 ? -1 : 1} }

for {set c 0} {$c < 14} {incr c} {
    set s [side $c]
    for {set r 0} {$r < 9} {incr r} {
        set x [cx $c]; set y [cy $r]
        if {$s > 0} { place unit_${c}_$r $unit $x $y } else { place unit_${c}_$r $unit $x $y h }
        set ring [expr {$c == 0 || $c == 13 || $r == 0 || $r == 8}]
        set special ""
        if {!$ring && $r == 4 && $c >= 5 && $c <= 8} { set special [lindex {D F R D} [expr {$c-5}]] }
        if {$ring || $special eq "D"} {
            # dummy: plates shorted on metal4
            rect metal4 [expr {$x+$s*6.8}] [expr {$y-7.5}] [expr {$x+$s*8.4}] [expr {$y+7.5}]
        }
        if {$ring} {
            if {$c < 13 && ($r == 0 || $r == 8)} { rect metal4 [expr {$x+8.2}] [expr {$y-1}] [expr {$x+$apx-8.2}] [expr {$y+1}] }
            if {$r < 8 && ($c == 0 || $c == 13)} { rect metal4 [expr {$x-1}] [expr {$y+7.5}] [expr {$x+1}] [expr {$y+$apy-7.5}] }
            continue
        }
        if {$special ne "D"} {
            foreach dy {-5 0 5} { via via2 [expr {$x+$s*8.0}] [expr {$y+$dy}] }
        }
        if {$special eq ""} {
            # via4 may not sit on the plate contacts, so it lands below the plate
            rect metal4 [expr {$x-$s*1.43}] [expr {$y-9.6}] [expr {$x-$s*0.03}] [expr {$y-7.5}]
            via via4 [expr {$x-$s*0.73}] [expr {$y-8.9}]
        }
    }
}

# centre dummies to the ring on metal4 in the row gap above them
set y [expr {[cy 4]+9.25}]
foreach {c ring_c} {5 0 8 13} {
    set s [side $c]
    set x [cx $c]
    rect metal4 [expr {$x+$s*6.8}] [expr {[cy 4]+7.5}] [expr {$x+$s*8.4}] [expr {$y+0.2}]
    hwire metal4 $y [cx $ring_c] [expr {$x+$s*8.4}] 0.4
}

# column buses
set inv_strips {}
set noninv_strips {}
for {set k 0} {$k < 12} {incr k} {
    set c [expr {$k+1}]
    set s [side $c]
    set x [cx $c]
    set kind [lindex $columns $k]
    set strip [expr {$x+$s*8.0}]
    set top_via [expr {[cy 7]+5}]
    if {$kind eq "A"} {
        vwire metal2 $strip $inv_bus_y $top_via 1.0
        via via1 $strip $inv_bus_y
        lappend inv_strips $strip
    } else {
        vwire metal2 $strip $noninv_bus_y $top_via 1.0
        via via1 $strip $noninv_bus_y
        lappend noninv_strips $strip
    }
    set left [expr {$s > 0 ? $x-6.0 : $x-4.5}]; set right [expr {$s > 0 ? $x+4.5 : $x+6.0}]
    set low [expr {[cy 1]-10.5}]; set high [expr {[cy 7]+3}]
    if {$c >= 5 && $c <= 8} {
        # split at the centre row
        set mid_low [expr {[cy 3]+3}]; set mid_high [expr {[cy 5]-10.5}]
        if {$kind eq "A"} {
            rect metal5 $left $mid_high $right [expr {$inn_bus_y+1.5}]
            rect metal5 $left [expr {$inn_link_y-1.0}] $right $mid_low
            via via4 [expr {$x-$s*0.73}] $inn_link_y
        } else {
            rect metal5 $left [expr {$inp_bus_y-1.5}] $right $mid_low
            rect metal5 $left $mid_high $right [expr {$inp_link_y+1.0}]
            via via4 [expr {$x-$s*0.73}] $inp_link_y
        }
    } elseif {$kind eq "A"} {
        rect metal5 $left $low $right [expr {$inn_bus_y+1.5}]
    } else {
        rect metal5 $left [expr {$inp_bus_y-1.5}] $right $high
    }
}
set inv_strips [lsort -real $inv_strips]
set noninv_strips [lsort -real $noninv_strips]
hwire metal1 $inv_bus_y [expr {[lindex $inv_strips 0]-0.5}] [expr {[lindex $inv_strips end]+0.5}] 1.0
hwire metal1 $noninv_bus_y [expr {[lindex $noninv_strips 0]-0.5}] [expr {[lindex $noninv_strips end]+0.5}] 1.0
hwire metal5 $inp_bus_y [expr {[cx 1]-6.0}] [expr {$right_link+0.9}] 3.0
hwire metal5 $inn_bus_y [expr {$left_link-0.9}] [expr {[cx 12]+6.0}] 3.0
hwire metal4 $inn_link_y [expr {$left_link-0.9}] [expr {[cx 6]}] 1.8
hwire metal4 $inp_link_y [expr {[cx 7]-1.5}] [expr {$right_link+0.9}] 1.8
vwire metal4 $left_link $inn_link_y $inn_bus_y 1.8
via via4 $left_link $inn_bus_y
vwire metal4 $right_link $inp_bus_y $inp_link_y 1.8
via via4 $right_link $inp_bus_y

# feedback and reference units: top plates out through the row gap below them and down the column gaps
# beside them, out on the left and vcm on the right
set y [cy 4]
foreach {c net_x drop_from} [list 6 [expr {[cx 6]-10.25}] $out_y 7 [expr {[cx 7]+10.25}] $vcm_y] {
    set x [cx $c]
    rect metal4 [expr {$x-0.5}] [expr {$y-10.05}] [expr {$x+0.5}] [expr {$y-7.5}]
    hwire metal4 [expr {$y-9.8}] [expr {min($x,$net_x)-0.2}] [expr {max($x,$net_x)+0.2}] 0.5
    via via3 $net_x [expr {$y-9.8}]
    vwire metal3 $net_x $drop_from [expr {$y-9.8}] 0.6
}
via via3 [expr {[cx 7]+10.25}] $vcm_y
set reference_vcm [expr {[cx 7]+10.25}]
set feedback_out [expr {[cx 6]-10.25}]
hwire metal4 $vcm_y 9.5 [expr {$reference_vcm+0.2}] 1.0

# dummy ring to vss on metal3 down the gap between the network and the input pair, which crosses inv and noninv alike
set vss_spine 12.0
vwire metal3 $vss_spine 5.0 [cy 0] 0.6
via via3 $vss_spine 5.0
vwire metal4 $vss_spine $vss_y 5.0 1.0

# array buses to the pair
set inv_drop [lindex $inv_strips 0]
vwire metal2 $inv_drop $inv_y $inv_bus_y 0.6
set noninv_drop 80.0
via via1 [expr {$noninv_drop-0.7}] $noninv_bus_y
hwire metal2 $noninv_bus_y [expr {$noninv_drop-0.9}] [expr {$noninv_drop+0.2}] 0.4
via via2 $noninv_drop $noninv_bus_y
vwire metal3 $noninv_drop $noninv_y $noninv_bus_y 0.4
via via2 $noninv_drop $noninv_y

# network
# bias, release and input-short devices in one column on the west edge, with a channel of vertical metal3
# nets east of it that every terminal reaches on metal2
# the column is drawn in its own frame (u up the column, v across it), transposed into the cell
proc trect {layer u1 v1 u2 v2} { rect $layer $v1 $u1 $v2 $u2 }
proc tvia {type u v} { via $type $v $u }
proc tline {layer v u1 u2 {w 0.4}} { vwire $layer $v $u1 $u2 $w }
proc tcross {layer u v1 v2 {w 0.4}} { hwire $layer $u $v1 $v2 $w }

set row_v -105.0
set channel {}
set k 0
foreach net {vdd ib ps_1 ps_2 replica_drain follower_sink starve cal_reset_b cal_short cal_short_b
        inp inn pseudo_gate vcm lp_feed lp_gate middle_copy vss reset_gate} {
    dict set channel $net [expr {$row_v+9.0+$k}]
    incr k
}
array set reach {}
proc net_v {net} { global channel; dict get $channel $net }
proc rise {net u v} {
    global reach
    set t [net_v $net]
    tvia via1 $u $v
    tcross metal2 $u $v $t 0.32
    tvia via2 $u $t
    lappend reach($net) $u
}
# rise from a met1 stripe end without a via on the stripe itself
proc rise_side {net u v du} {
    tline metal1 $v $u [expr {$u+$du}] 0.32
    rise $net [expr {$u+$du}] $v
}
# metal4 link west to a channel net from a point on metal2
proc link {net x y} {
    global reach
    via via2 $x $y
    hwire metal3 $y [expr {$x-0.9}] [expr {$x+0.2}] 0.4
    via via3 [expr {$x-0.7}] $y
    set t [net_v $net]
    hwire metal4 $y [expr {$t-0.2}] [expr {$x-0.5}] 0.4
    via via3 $t $y
    lappend reach($net) $y
}
# the same from a point on metal4
proc link4 {net x y} {
    global reach
    set t [net_v $net]
    hwire metal4 $y [expr {$t-0.2}] $x 0.4
    via via3 $t $y
    lappend reach($net) $y
}

# one column device with the nets of its source, gate and drain, fingers strapped inside
proc row_device {name type w l nf u nets} {
    global row_v
    set cell [device ${type}fet_01v8 w $w l $l nf $nf guard 1]
    place $name $cell $row_v $u 90
    lassign $nets source gate drain
    set pitch [expr {$l+0.29}]
    set gate_v [expr {$row_v + $w/2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    set first [expr {$u - $nf*$pitch/2.0}]
    if {$l < 0.5} {
        # short gate: stripes too close for two vias
        rise_side $source $first $row_v -0.6
        rise_side $drain [expr {$first+$pitch}] $row_v 0.6
        rise $gate $u [expr {$gate_v+0.05}]
        set unused [expr {2*$row_v-$gate_v}]
        trect metal1 [expr {$u-0.2}] [expr {$unused-0.115}] [expr {$u+0.2}] [expr {$unused+0.115}]
    } elseif {$nf == 1} {
        rise $source $first $row_v
        rise $drain [expr {$first+$pitch}] $row_v
        rise $gate $u $gate_v
    } else {
        set sources {}; set drains {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} { lappend sources [expr {$first+$i*$pitch}] } else { lappend drains [expr {$first+$i*$pitch}] }
        }
        set sv [expr {$row_v - $w/4.0}]
        set dv [expr {$row_v + $w/4.0}]
        foreach s $sources { tvia via1 $s $sv }
        foreach d $drains { tvia via1 $d $dv }
        tline metal2 $sv [lindex $sources 0] [lindex $sources end] 0.4
        tline metal2 $dv [lindex $drains 0] [lindex $drains end] 0.4
        tcross metal2 [lindex $sources 0] $sv $row_v 0.32
        rise $source [lindex $sources 0] $row_v
        rise $drain [lindex $drains end] $dv
        tline metal1 $gate_v [expr {$first+0.3}] [expr {$first+$nf*$pitch-0.3}] 0.23
        rise $gate [expr {$first+($nf/2)*$pitch+$pitch/2.0}] $gate_v
    }
    if {$type eq "p"} {
        # n-tap ring to vdd
        set ring [expr {$u + $nf*$pitch/2.0 + 0.57}]
        trect locali $ring [expr {$row_v-0.15}] [expr {$ring+0.9}] [expr {$row_v+0.15}]
        tvia mcon [expr {$ring+0.75}] $row_v
        tcross metal1 [expr {$ring+0.75}] $row_v [expr {$row_v+1.2}] 0.29
        rise vdd [expr {$ring+0.75}] [expr {$row_v+1.2}]
    }
}

row_device ps_p1 p 0.5 16 1 13.0 {vdd ib ps_1}
row_device ps_p2 p 2 4 6 38.0 {vdd ps_2 ps_2}
row_device ps_p3 p 2 4 1 57.0 {vdd ps_2 replica_drain}
row_device lp_gate_p p 2 4 2 67.5 {vdd ps_2 lp_gate}
row_device lp_feed_p p 2 4 8 93.1 {vdd ps_2 lp_feed}
row_device release_p p 1 0.15 1 115.1 {vdd cal_reset_b reset_gate}
row_device short_p p 4 0.15 1 120.1 {inp cal_short_b inn}
row_device short_n n 4 0.15 1 125.1 {inp cal_short inn}
row_device release_n n 1 0.15 1 129.1 {starve cal_reset_b reset_gate}
row_device follower n 1 1 1 134.1 {pseudo_gate replica_drain vdd}
row_device ps_n1 n 10 1 3 141.1 {vss ps_1 ps_1}
row_device starve n 10 1 3 149.1 {vss ps_1 starve}
row_device ps_n2 n 0.5 20 1 164.1 {vss ps_1 ps_2}
row_device sink_a n 0.5 20 1 187.1 {follower_sink ps_1 pseudo_gate}
row_device sink_b n 0.5 20 1 210.1 {vss ps_1 follower_sink}
row_device lp_sink n 0.5 20 1 233.1 {vss ps_1 middle_copy}

# isolated p-wells: deep n-well 1.03 um beyond the holes and n-well over the rest of it, with an n-tap ring on vdd
proc isolated_well {x1 y1 x2 y2 {holes {}}} {
    set d1 [expr {$x1-1.03}]; set e1 [expr {$y1-1.03}]; set d2 [expr {$x2+1.03}]; set e2 [expr {$y2+1.03}]
    rect dnwell $d1 $e1 $d2 $e2
    rect nwell [expr {$d1-0.4}] [expr {$e1-0.4}] [expr {$d2+0.4}] [expr {$e2+0.4}]
    if {[llength $holes] == 0} { set holes [list [list $x1 $y1 $x2 $y2]] }
    foreach hole $holes {
        lassign $hole a b c d
        box ${a}um ${b}um ${c}um ${d}um
        erase nwell
    }
    tap_ring nsc nsd [expr {$d1+0.3}] [expr {$e1+0.3}] [expr {$d2-0.3}] [expr {$e2-0.3}]
    return [list [expr {$d1+0.75}] [expr {$e1+0.75}] [expr {$d2-0.75}] [expr {$e2-0.75}]]
}
set pseudo [device nfet_01v8 w 0.5 l 20 nf 1 guard 1]

# pseudo-resistors of both sides, mirror images about the input pair's axis
# inv side in a well at settled: settled - ps_fb_a - ps_fb - ps_fb_b - inv, and the reset switch inv - settled
# noninv side in a well at vcm: vcm - ps_ref_a - ps_ref - ps_ref_b - noninv, and the reset switch noninv - vcm
set fb_y 85.5
set ref_y 44.5
set pg_x -57.0
set reset_west -60.0
set fb_ring [isolated_well -54.5 [expr {$fb_y-3.5}] -0.5 [expr {$fb_y+3.5}]]
set ref_ring [isolated_well -54.5 [expr {$ref_y-3.5}] -0.5 [expr {$ref_y+3.5}]]
place ps_fb_a $pseudo -42.0 $fb_y
place ps_fb_b $pseudo -18.0 $fb_y
place reset_fb $switch -3.0 $fb_y
place ps_ref_a $pseudo -42.0 $ref_y
place ps_ref_b $pseudo -18.0 $ref_y
place reset_ref $switch -3.0 $ref_y
foreach {y s input input_y} [list $fb_y 1 inv $inv_y $ref_y -1 noninv $noninv_y] {
    set outer [expr {$y+2.5*$s}]
    # inner node between the two halves
    hwire metal1 $y -31.855 -28.145 0.23
    # input node between the pseudo-resistor and the reset switch
    hwire metal1 $y -7.855 -3.22 0.23
    via via1 -5.5 $y
    vwire metal2 -5.5 $input_y $y 0.32
    hwire metal2 $input_y -5.5 $pair_left 0.6
    # far ends and the well tie on the strap outside
    via via1 -52.145 $y
    vwire metal2 -52.145 $y $outer 0.32
    hwire metal1 $y -2.78 -2.2 0.23
    via via1 -2.25 $y
    vwire metal2 -2.25 $y $outer 0.32
    hwire metal2 $outer -52.3 -2.1 0.4
    rect locali -45.15 [expr {$y+1.035*$s}] -44.85 [expr {$y+1.6*$s}]
    via mcon -45.0 [expr {$y+1.45*$s}]
    hwire metal1 [expr {$y+1.45*$s}] -45.0 -44.3 0.29
    via via1 -44.3 [expr {$y+1.45*$s}]
    vwire metal2 -44.3 [expr {$y+1.45*$s}] $outer 0.32
    # pseudo_gate on the gate contacts that face the axis
    set pg_line [expr {$y-2.5*$s}]
    foreach x {-41.0 -13.0} {
        via via1 $x [expr {$y-0.525*$s}]
        vwire metal2 $x $pg_line [expr {$y-0.525*$s}] 0.32
    }
    hwire metal2 $pg_line $pg_x -13.0 0.4
    # reset_gate from the west on metal3, beyond the outer strap
    set gate [expr {$y-0.6*$s}]
    set unused [expr {$input eq "inv" ? $y+0.37 : $y-0.6}]
    rect metal1 -3.2 $unused -2.8 [expr {$unused+0.23}]
    via via1 -3.0 $gate
    hwire metal2 $gate -3.0 1.0 0.4
    set reset_line [expr {$y+5.7*$s}]
    vwire metal2 1.0 $gate $reset_line 0.4
    via via2 1.0 $reset_line
    hwire metal3 $reset_line $reset_west 1.0 0.4
    via via2 $reset_west $reset_line
}
vwire metal2 $pg_x [expr {$ref_y+2.5}] [expr {$fb_y-2.5}] 0.4
link pseudo_gate $pg_x 65.0
vwire metal2 $reset_west [expr {$ref_y-5.7}] [expr {$fb_y+5.7}] 0.4
link reset_gate $reset_west 63.0
set fb_net [expr {$fb_y+2.5}]
set ref_net [expr {$ref_y-2.5}]

# replica of the pseudo-resistors, eight 10/2 fingers in its own well at vcm
set replica [device nfet_01v8 w 10 l 2 nf 8 guard 1]
set replica_x -30.0
set replica_y 22.5
set replica_ring [isolated_well -42.0 15.0 -18.0 30.0]
place replica $replica $replica_x $replica_y
set sources {}; set drains {}
for {set i 0} {$i <= 8} {incr i} {
    set sx [expr {$replica_x+($i-4)*2.29}]
    if {$i % 2 == 0} { lappend sources $sx; via via1 $sx [expr {$replica_y-2.5}] } else { lappend drains $sx; via via1 $sx [expr {$replica_y+2.5}] }
}
hwire metal2 [expr {$replica_y-2.5}] [lindex $sources 0] [lindex $sources end] 0.4
hwire metal2 [expr {$replica_y+2.5}] [lindex $drains 0] -19.0 0.4
link replica_drain -19.0 [expr {$replica_y+2.5}]
hwire metal1 [expr {$replica_y+5.275}] -38.995 -21.005 0.23
via via1 -38.5 [expr {$replica_y+5.275}]
vwire metal2 -38.5 [expr {$replica_y+5.275}] 29.5 0.32
link pseudo_gate -38.5 29.5
# the replica's p-tap ring ties the well to vcm
set tie_y [expr {$replica_y-5.785}]
rect locali -35.15 [expr {$tie_y-0.6}] -34.85 $tie_y
via mcon -35.0 [expr {$tie_y-0.45}]
hwire metal1 [expr {$tie_y-0.45}] -35.0 -34.3 0.29
via via1 -34.3 [expr {$tie_y-0.45}]
vwire metal2 -34.3 [expr {$tie_y-0.45}] [expr {$replica_y-2.5}] 0.32

# vcm: reference well, replica and the reference unit, on metal4 at 35 um and up a metal3 drop at x = 10 um
set vcm_link 35.0
vwire metal2 -39.16 [expr {$replica_y-2.5}] $vcm_link 0.32
vwire metal2 -52.145 $ref_net $vcm_link 0.32
foreach x {-52.145 -39.16} {
    via via2 $x $vcm_link
    hwire metal3 $vcm_link [expr {$x-0.2}] [expr {$x+0.9}] 0.4
    via via3 [expr {$x+0.7}] $vcm_link
}
vwire metal3 10.0 $vcm_link $vcm_y 0.4
via via3 10.0 $vcm_link
via via3 10.0 $vcm_y
link4 vcm 10.2 $vcm_link

# well rings to vdd
vwire metal1 [lindex $fb_ring 0] [lindex $ref_ring 3] [lindex $fb_ring 1] 0.3
vwire metal1 -41.5 [lindex $replica_ring 3] [lindex $ref_ring 1] 0.3
stack -35.0 [lindex $fb_ring 3] 1 4
vwire metal4 -33.6 [lindex $fb_ring 3] $vdd_y 1.0

# output low-pass pair, one stack of 1.5/20 devices in a well at middle, order dummy S O O S S O O S dummy
# from the bottom, so that the settled half (S) and the out half (O) share a centroid
set lp_unit [device nfet_01v8 w 1.5 l 20 nf 1 guard 0]
set xm -20.0
set lp_y0 100.1
set lp_pitch 3.0
set middle_ring [isolated_well [expr {$xm-16.6}] 97.5 [expr {$xm+13.0}] 137.9 \
    [list [list [expr {$xm-16.6}] 97.5 [expr {$xm+13.0}] 129.7] [list [expr {$xm-16.6}] 132.7 [expr {$xm+13.0}] 137.9]]]
tap_ring psc psd [expr {$xm-16.2}] 97.9 [expr {$xm+12.6}] 129.3
tap_ring psc psd [expr {$xm-16.2}] 133.1 [expr {$xm+12.6}] 137.5
set ring_left [expr {$xm-15.75}]
set ring_right [expr {$xm+12.15}]
proc lp_y {p} { global lp_y0 lp_pitch; expr {$lp_y0+$p*$lp_pitch} }
# position: left net, right net
set lp_stack {0 {middle middle} 1 {settled lp_settled_1} 2 {out lp_out_1} 3 {lp_out_2 lp_out_1} 4 {lp_settled_2 lp_settled_1}
    5 {lp_settled_2 lp_settled_3} 6 {lp_out_2 lp_out_3} 7 {middle lp_out_3} 8 {middle lp_settled_3} 9 {middle middle}}
foreach {p nets} $lp_stack {
    set y [lp_y $p]
    place lp_$p $lp_unit $xm $y
    if {$p == 0 || $p == 9} {
        # dummy: every terminal on the well
        hwire metal1 $y [expr {$ring_left+0.1}] [expr {$xm-10.03}] 0.23
        hwire metal1 $y [expr {$xm+10.03}] [expr {$ring_right-0.1}] 0.23
        hwire metal1 [expr {$y+1.025}] [expr {$xm+9.9}] [expr {$ring_right-0.1}] 0.23
        continue
    }
    via via1 [expr {$xm-4.0}] [expr {$y+1.025}]
}
# series links on metal1 tracks beside the stack, the inner track for neighbours
proc lp_link {side track p1 p2} {
    global xm
    set x [expr {$xm+$side*(10.9+0.6*$track)}]
    set y1 [lp_y $p1]; set y2 [lp_y $p2]
    foreach y [list $y1 $y2] { hwire metal1 $y [expr {$xm+$side*10.03}] [expr {$x+$side*0.115}] 0.23 }
    vwire metal1 $x [expr {$y1-0.115}] [expr {$y2+0.115}] 0.23
}
lp_link -1 0 4 5
lp_link -1 1 3 6
lp_link 1 1 1 4
lp_link 1 1 5 8
lp_link 1 0 2 3
lp_link 1 0 6 7
foreach p {7 8} { hwire metal1 [lp_y $p] [expr {$ring_left+0.1}] [expr {$xm-10.03}] 0.23 }

# reset switch between the settled and out ends, turned so that its two diffusions face them
set reset_out_cell [device nfet_01v8 w 2.1 l 0.15 nf 1 guard 0]
set xr [expr {$xm-13.4}]
set settled_y [lp_y 1]
set out_in_y [lp_y 2]
set yr [expr {($settled_y+$out_in_y)/2}]
place reset_out $reset_out_cell $xr $yr 90
hwire metal1 $settled_y [expr {$xr-0.115}] [expr {$xm-10.03}] 0.23
vwire metal1 $xr [expr {$settled_y-0.115}] [expr {$yr-0.22}] 0.23
hwire metal1 $out_in_y [expr {$xr-0.115}] [expr {$xm-10.03}] 0.23
vwire metal1 $xr [expr {$yr+0.22}] [expr {$out_in_y+0.115}] 0.23
rect metal1 [expr {$xr-1.95}] [expr {$yr-0.115}] [expr {$xr-1.3}] [expr {$yr+0.115}]
rect metal1 [expr {$xr+1.21}] [expr {$yr-0.15}] [expr {$xr+1.55}] [expr {$yr+0.15}]
via via1 [expr {$xr-1.8}] $yr
hwire metal2 $yr [expr {$xr-1.8}] -38.6 0.32
vwire metal2 -38.6 95.5 $yr 0.32
link reset_gate -38.6 95.5

# settled down to the inv-side strap and west to its capacitor
set settled_x [expr {$xm-12.5}]
via via1 $settled_x $settled_y
vwire metal2 $settled_x $fb_net $settled_y 0.32
stack $settled_x 99.5 2 4
set settled_cap [device cap_mim_m3_1 w 35 l 35]
place settled_cap $settled_cap -58.0 115.5 180
hwire metal4 99.5 -40.2 [expr {$settled_x+0.9}] 0.6
vwire metal4 -40.1 99.5 101.0 0.4
link4 vss -76.0 110.0

# out from the amplifier on metal4, up a metal3 drop east of the well and across the stack
stack [expr {$xr+0.2}] $out_in_y 1 3
hwire metal3 $out_in_y [expr {$xr+0.7}] -2.8 0.4
vwire metal3 -3.0 98.0 $out_in_y 0.6
via via3 -3.0 98.0
vwire metal3 $out_x $out_y 98.0 0.6
via via3 $out_x 98.0
hwire metal4 98.0 -3.3 [expr {$out_x+0.3}] 0.6

# gate bias replica of one pair device, in the second hole of the same deep n-well
set copy_y 135.3
place lp_replica $lp_unit $xm $copy_y
hwire metal1 $copy_y [expr {$ring_left+0.1}] [expr {$xm-10.03}] 0.23
rect metal1 [expr {$xm+9.9}] [expr {$copy_y+0.6}] [expr {$xm+10.26}] [expr {$copy_y+1.14}]
via via1 [expr {$xm-4.0}] [expr {$copy_y+1.025}]
vwire metal2 [expr {$xm-4.0}] [expr {[lp_y 1]+1.025}] 141.0 0.32
hwire metal2 141.0 -39.5 [expr {$xm-4.0}] 0.32
link lp_gate -39.5 141.0
via via1 $ring_left $copy_y
hwire metal2 $copy_y -39.5 $ring_left 0.32
link middle_copy -39.5 $copy_y
# deep n-well ring to vdd
stack -15.0 [lindex $middle_ring 1] 1 4
vwire metal4 -13.6 $vdd_y [lindex $middle_ring 1] 1.0

# pfet follower of middle and its diode copy on middle_copy, ABBA in one n-well at lp_feed
set pair_cell [device pfet_01v8 w 1 l 4 nf 4 guard 0]
set xp $xm
set yp 148.5
place follower_pair $pair_cell $xp $yp
tap_ring nsc nsd [expr {$xp-11.5}] [expr {$yp-3.0}] [expr {$xp+11.5}] [expr {$yp+3.0}]
rect nwell [expr {$xp-12.7}] [expr {$yp-4.2}] [expr {$xp+12.7}] [expr {$yp+4.2}]
# outer fingers: follower, gate on middle
foreach s {-1 1} { via via1 [expr {$xp+$s*6.435}] [expr {$yp+0.82}] }
hwire metal2 [expr {$yp+0.82}] [expr {$xp-6.435}] -4.3 0.32
via via1 $ring_right 120.0
hwire metal2 120.0 $ring_right -4.34 0.32
vwire metal2 -4.5 120.0 [expr {$yp+0.82}] 0.32
# inner fingers: the diode, gates and drain on middle_copy
hwire metal1 [expr {$yp-0.82}] [expr {$xp-4.125}] [expr {$xp+4.125}] 0.23
rect metal1 [expr {$xp-0.115}] [expr {$yp-0.82}] [expr {$xp+0.115}] [expr {$yp-0.5}]
via via1 $xp [expr {$yp-0.82}]
vwire metal2 $xp 137.05 [expr {$yp-0.82}] 0.32
via via1 $xp 137.05
# shared source stripes to the tap ring
foreach s {-1 1} {
    set x [expr {$xp+$s*4.29}]
    via via1 $x $yp
    vwire metal2 $x [expr {$yp-2.55}] $yp 0.32
    via via1 $x [expr {$yp-2.55}]
}
via via1 [expr {$xp-11.05}] $yp
hwire metal2 $yp [expr {$xp-13.0}] [expr {$xp-11.05}] 0.32
link lp_feed [expr {$xp-13.0}] $yp
# follower drains to vss
set drain_y [expr {$yp-5.5}]
foreach s {-1 1} {
    set x [expr {$xp+$s*8.58}]
    via via1 $x $yp
    vwire metal2 $x $drain_y $yp 0.32
    via via2 $x $drain_y
}
hwire metal3 $drain_y [expr {$xp-10.2}] [expr {$xp+8.78}] 0.4
via via3 [expr {$xp-10.0}] $drain_y
link4 vss [expr {$xp-9.8}] $drain_y

# pseudo_gate capacitor, top plate west on metal5 to the channel, bottom plate on vcm
set pg_cap_x -55.0
set pg_cap_y 175.0
set pg_cap_top [cap_array pseudo_gate_cap 17.5 2 2 $pg_cap_x $pg_cap_y]
set pg_cap_bottom [expr {$pg_cap_y-(17.5+1.6)}]
hwire metal5 $pg_cap_top [expr {[net_v pseudo_gate]-0.8}] [expr {$pg_cap_x-10.0}] 1.7
via via4 [expr {[net_v pseudo_gate]+1.0}] $pg_cap_top
hwire metal4 $pg_cap_top [expr {[net_v pseudo_gate]-0.2}] [expr {[net_v pseudo_gate]+1.0}] 0.4
via via3 [net_v pseudo_gate] $pg_cap_top
lappend reach(pseudo_gate) $pg_cap_top
vwire metal3 -68.0 154.2 [expr {$pg_cap_bottom+0.8}] 0.6
via via3 -68.0 154.2
link4 vcm -67.8 154.2

# release capacitor, top plate on reset_gate and bottom plate on vss
set release_cap [device cap_mim_m3_1 w 5 l 5]
set rc_x -70.0
set rc_y 205.0
place release_cap $release_cap $rc_x $rc_y
rect metal4 [expr {$rc_x-1.0}] [expr {$rc_y-5.7}] [expr {$rc_x-0.4}] [expr {$rc_y-2.2}]
link4 reset_gate [expr {$rc_x-0.4}] [expr {$rc_y-5.5}]
vwire metal4 [expr {$rc_x+3.17}] $rc_y [expr {$rc_y+4.7}] 0.4
link4 vss [expr {$rc_x+3.37}] [expr {$rc_y+4.5}]

# ib from the current-source row, along the bottom edge
stack 182.0 $ib_y 1 4
vwire metal4 183.4 8.2 $ib_y 0.6
link4 ib 183.7 8.5

# ports on the channel and ways out of it
foreach net {cal_reset_b cal_short cal_short_b} { lappend reach($net) 0.5 }
lappend reach(reset_gate) $reset_y
lappend reach(vss) $vss_y
lappend reach(vdd) $vdd_y
set inn_west 215.0
set inp_west 218.0
lappend reach(inn) $inn_west
lappend reach(inp) $inp_west
foreach {net u} $channel {
    if {![info exists reach($net)]} continue
    set us [lsort -real $reach($net)]
    tline metal3 $u [expr {[lindex $us 0]-0.2}] [expr {[lindex $us end]+0.2}] 0.4
}
via via3 [net_v vss] $vss_y
hwire metal4 $vss_y [expr {[net_v vss]-0.5}] -60 2.0
via via3 [net_v vdd] $vdd_y
hwire metal4 $vdd_y [expr {[net_v vdd]-0.5}] -60 2.0
hwire metal3 $reset_y [expr {[net_v reset_gate]-0.2}] -40.0 0.6
via via3 [net_v inn] $inn_west
hwire metal4 $inn_west [expr {[net_v inn]-0.2}] $left_link 1.0
via via3 [net_v inp] $inp_west
hwire metal4 $inp_west [expr {[net_v inp]-0.2}] -2.3 1.0
via via4 -3.0 $inp_west
vwire metal5 -3.0 [expr {$inp_bus_y-1.5}] [expr {$inp_west+0.85}] 1.7
hwire metal5 $inp_bus_y -3.85 [expr {[cx 2]-6.0}] 3.0

# ports
pin vdd metal4 -66.0 [expr {$vdd_y-1}] -62.0 [expr {$vdd_y+1}]
pin vss metal4 -70.0 [expr {$vss_y-1}] -66.0 [expr {$vss_y+1}]
pin inp metal5 [expr {$right_link-1.5}] [expr {$inp_bus_y-1.5}] [expr {$right_link+0.9}] [expr {$inp_bus_y+1.5}]
pin inn metal5 [expr {$left_link-0.9}] [expr {$inn_bus_y-1.5}] [expr {$left_link+1.5}] [expr {$inn_bus_y+1.5}]
pin vcm metal4 20.0 [expr {$vcm_y-0.5}] 24.0 [expr {$vcm_y+0.5}]
pin out metal3 [expr {$out_x-0.3}] 84.0 [expr {$out_x+0.3}] 88.0
pin ib metal1 150.0 [expr {$ib_y-0.115}] 154.0 [expr {$ib_y+0.115}]
foreach net {cal_short cal_short_b cal_reset_b} {
    pin $net metal3 [expr {[net_v $net]-0.2}] 0.3 [expr {[net_v $net]+0.2}] 2.3
}
# cal_reset is a port of the cell that nothing inside uses
pin cal_reset metal3 -99.0 0.0 -98.6 2.0

gds write lna.gds
quit -noprompt
