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
# columns of inv units (A) and noninv units (B) in ABBA order, with bottom plates on metal2 under each column
# and top plates on metal5 over it
set ax0 15.0
set ay0 130.0
set apx 20.5
set apy 19.6
set unit [device cap_mim_m3_1 w 15.66 l 15.66]
set columns {A B B A A B B A A B B A}
set inn_link_y 119.5
set noninv_bus_y 116.5
set inv_bus_y 114.5
set inp_bus_y 111.0
set vcm_y 105.0
set top_edge [expr {$ay0+8*$apy+8.03}]
set inp_link_y [expr {$top_edge+2.5}]
set inn_bus_y [expr {$top_edge+7.5}]
set left_link [expr {$ax0-8.76-3.5}]
set right_link [expr {$ax0+13*$apx+8.76+3.5}]
proc cx {c} { global ax0 apx; expr {$ax0+$c*$apx} }
proc cy {r} { global ay0 apy; expr {$ay0+$r*$apy} }

for {set c 0} {$c < 14} {incr c} {
    for {set r 0} {$r < 9} {incr r} {
        set x [cx $c]; set y [cy $r]
        place unit_${c}_$r $unit $x $y
        set ring [expr {$c == 0 || $c == 13 || $r == 0 || $r == 8}]
        set special ""
        if {!$ring && $r == 4 && $c >= 5 && $c <= 8} { set special [lindex {D F R D} [expr {$c-5}]] }
        if {$ring || $special eq "D"} {
            # dummy: plates shorted on metal4
            rect metal4 [expr {$x+6.8}] [expr {$y-7.5}] [expr {$x+8.4}] [expr {$y+7.5}]
        }
        if {$ring} {
            if {$c < 13 && ($r == 0 || $r == 8)} { rect metal4 [expr {$x+8.3}] [expr {$y-1}] [expr {$x+$apx-8.2}] [expr {$y+1}] }
            if {$r < 8 && ($c == 0 || $c == 13)} { rect metal4 [expr {$x-1}] [expr {$y+7.5}] [expr {$x+1}] [expr {$y+$apy-7.5}] }
            continue
        }
        if {$special ne "F"} {
            foreach dy {-5 0 5} { via via2 [expr {$x+8.0}] [expr {$y+$dy}] }
        }
        if {$special eq ""} {
            # via4 may not sit on the plate contacts, so it lands below the plate
            rect metal4 [expr {$x-1.43}] [expr {$y-9.6}] [expr {$x-0.03}] [expr {$y-7.5}]
            via via4 [expr {$x-0.73}] [expr {$y-8.9}]
        }
    }
}

# column buses
for {set k 0} {$k < 12} {incr k} {
    set c [expr {$k+1}]
    set x [cx $c]
    set kind [lindex $columns $k]
    set strip [expr {$x+8.0}]
    set top_via [expr {[cy 7]+5}]
    if {$kind eq "A"} {
        vwire metal2 $strip $inv_bus_y $top_via 1.0
    } else {
        vwire metal2 $strip $noninv_bus_y $top_via 1.0
        via via1 $strip $noninv_bus_y
    }
    set left [expr {$x-6.0}]; set right [expr {$x+4.5}]
    set low [expr {[cy 1]-10.5}]; set high [expr {[cy 7]+3}]
    if {$c >= 5 && $c <= 8} {
        # split at the centre row
        set mid_low [expr {[cy 3]+3}]; set mid_high [expr {[cy 5]-10.5}]
        if {$kind eq "A"} {
            rect metal5 $left $mid_high $right [expr {$inn_bus_y+1.5}]
            rect metal5 $left [expr {$inn_link_y-1.0}] $right $mid_low
            via via4 [expr {$x-0.73}] $inn_link_y
        } else {
            rect metal5 $left [expr {$inp_bus_y-1.5}] $right $mid_low
            rect metal5 $left $mid_high $right [expr {$inp_link_y+1.0}]
            via via4 [expr {$x-0.73}] $inp_link_y
        }
    } elseif {$kind eq "A"} {
        rect metal5 $left $low $right [expr {$inn_bus_y+1.5}]
    } else {
        rect metal5 $left [expr {$inp_bus_y-1.5}] $right $high
    }
}
hwire metal2 $inv_bus_y [expr {[cx 1]+7.5}] [expr {[cx 12]+8.5}] 1.0
hwire metal1 $noninv_bus_y [expr {[cx 2]+7.5}] [expr {[cx 11]+8.5}] 1.0
hwire metal5 $inp_bus_y [expr {[cx 2]-6.0}] [expr {$right_link+0.9}] 3.0
hwire metal5 $inn_bus_y [expr {$left_link-0.9}] [expr {[cx 12]+4.5}] 3.0
hwire metal4 $inn_link_y [expr {$left_link-0.9}] [expr {[cx 8]}] 1.8
hwire metal4 $inp_link_y [expr {[cx 6]-1.5}] [expr {$right_link+0.9}] 1.8
vwire metal4 $left_link $inn_link_y $inn_bus_y 1.8
via via4 $left_link $inn_bus_y
vwire metal4 $right_link $inp_bus_y $inp_link_y 1.8
via via4 $right_link $inp_bus_y

# feedback unit: top plate to out, bottom plate to inv, each on metal3 down a column gap
set x [cx 6]; set y [cy 4]
set feedback_out [expr {$x-10.25}]
set feedback_inv [expr {$x+10.25}]
rect metal4 [expr {$x-10.5}] [expr {$y-0.6}] [expr {$x-8.2}] [expr {$y+0.6}]
via via3 $feedback_out $y
vwire metal3 $feedback_out $out_y $y 0.6
rect metal4 [expr {$x+8.3}] [expr {$y-0.6}] [expr {$x+10.5}] [expr {$y+0.6}]
via via3 $feedback_inv $y
vwire metal3 $feedback_inv $inv_bus_y $y 0.6
via via2 $feedback_inv $inv_bus_y

# reference unit: top plate to vcm through the row gap below it
set x [cx 7]
set reference_vcm [expr {$x+10.25}]
rect metal4 [expr {$x-0.5}] [expr {$y-10.05}] [expr {$x+0.5}] [expr {$y-7.5}]
hwire metal4 [expr {$y-9.8}] [expr {$x-0.5}] [expr {$reference_vcm+0.2}] 0.5
via via3 $reference_vcm [expr {$y-9.8}]
vwire metal3 $reference_vcm $vcm_y [expr {$y-9.8}] 0.6
via via3 $reference_vcm $vcm_y
hwire metal4 $vcm_y -40.0 [expr {$reference_vcm+0.2}] 1.0

# dummy ring to vss down the left edge
via via2 [expr {[cx 0]+8.0}] [cy 0]
set vss_spine -2.0
hwire metal2 [cy 0] $vss_spine [expr {[cx 0]+8.2}] 0.6
via via1 $vss_spine [cy 0]
vwire metal1 $vss_spine $vss_y [cy 0] 0.6
stack $vss_spine $vss_y 1 4

# array buses to the pair
vwire metal2 50.0 $inv_y $inv_bus_y 0.6
set noninv_drop 80.0
via via1 [expr {$noninv_drop-0.7}] $noninv_bus_y
hwire metal2 $noninv_bus_y [expr {$noninv_drop-0.9}] [expr {$noninv_drop+0.2}] 0.4
via via2 $noninv_drop $noninv_bus_y
vwire metal3 $noninv_drop $noninv_y $noninv_bus_y 0.4
via via2 $noninv_drop $noninv_y

# network
# bias replica, release and input short in one row with a channel of metal3 nets above it,
# which every terminal reaches on metal2
set row_y 15.0
set channel {vss 24 vdd 25 ib 26 ps_1 27 ps_2 28 replica_drain 29 pseudo_gate 30 follower_sink 31
    starve 32 reset_gate 33 cal_reset_b 34 inp 35 inn 36 cal_short 37 cal_short_b 38 vcm 39}
array set reach {}
proc net_y {net} { global channel; dict get $channel $net }
proc rise {net x y} {
    global reach
    set t [net_y $net]
    via via1 $x $y
    vwire metal2 $x $y $t 0.32
    via via2 $x $t
    lappend reach($net) $x
}
# rise from a met1 stripe end without a via on the stripe itself
proc rise_side {net x y dx} {
    hwire metal1 $y $x [expr {$x+$dx}] 0.32
    rise $net [expr {$x+$dx}] $y
}

# one row device with the nets of its source, gate and drain, fingers strapped inside
proc row_device {name type w l nf x nets} {
    global row_y
    set cell [device ${type}fet_01v8 w $w l $l nf $nf guard 1]
    place $name $cell $x $row_y
    lassign $nets source gate drain
    set pitch [expr {$l+0.29}]
    set gate_y [expr {$row_y + $w/2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    set first [expr {$x - $nf*$pitch/2.0}]
    if {$l < 0.5} {
        # short gate: stripes too close for two vias
        rise_side $source [expr {$first}] $row_y -0.6
        rise_side $drain [expr {$first+$pitch}] $row_y 0.6
        rise $gate $x [expr {$gate_y+0.05}]
        set unused [expr {2*$row_y-$gate_y}]
        rect metal1 [expr {$x-0.2}] [expr {$unused-0.115}] [expr {$x+0.2}] [expr {$unused+0.115}]
    } elseif {$nf == 1} {
        rise $source $first $row_y
        rise $drain [expr {$first+$pitch}] $row_y
        rise $gate $x $gate_y
    } else {
        set sources {}; set drains {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} { lappend sources [expr {$first+$i*$pitch}] } else { lappend drains [expr {$first+$i*$pitch}] }
        }
        set sy [expr {$row_y - $w/4.0}]
        set dy [expr {$row_y + $w/4.0}]
        foreach s $sources { via via1 $s $sy }
        foreach d $drains { via via1 $d $dy }
        hwire metal2 $sy [lindex $sources 0] [lindex $sources end] 0.4
        hwire metal2 $dy [lindex $drains 0] [lindex $drains end] 0.4
        vwire metal2 [lindex $sources 0] $sy $row_y 0.32
        rise $source [lindex $sources 0] $row_y
        if {$nf % 2 == 1} {
            rise $drain [lindex $drains end] $dy
        } else {
            set last [lindex $drains end]
            rise $drain $last $dy
        }
        hwire metal1 $gate_y [expr {$first+0.3}] [expr {$first+$nf*$pitch-0.3}] 0.23
        rise $gate [expr {$first+($nf/2)*$pitch+$pitch/2.0}] $gate_y
    }
    if {$type eq "p"} {
        # n-tap ring to vdd
        set ring [expr {$x + $nf*$pitch/2.0 + 0.57}]
        rect locali $ring [expr {$row_y-0.15}] [expr {$ring+0.9}] [expr {$row_y+0.15}]
        via mcon [expr {$ring+0.75}] $row_y
        vwire metal1 [expr {$ring+0.75}] $row_y [expr {$row_y+1.2}] 0.29
        rise vdd [expr {$ring+0.75}] [expr {$row_y+1.2}]
    }
}

row_device ps_p1 p 0.5 16 1 -176 {vdd ib ps_1}
row_device ps_p2 p 2 4 6 -151 {vdd ps_2 ps_2}
row_device ps_p3 p 2 4 1 -132 {vdd ps_2 replica_drain}
row_device release_p p 1 0.15 1 -125 {vdd cal_reset_b reset_gate}
row_device short_p p 4 0.15 1 -120 {inp cal_short_b inn}
row_device short_n n 4 0.15 1 -115 {inp cal_short inn}
row_device release_n n 1 0.15 1 -111 {starve cal_reset_b reset_gate}
row_device follower n 1 1 1 -106 {pseudo_gate replica_drain vdd}
row_device ps_n1 n 10 1 3 -99 {vss ps_1 ps_1}
row_device starve n 10 1 3 -91 {vss ps_1 starve}
row_device ps_n2 n 0.5 20 1 -76 {vss ps_1 ps_2}
row_device sink_a n 0.5 20 1 -53 {follower_sink ps_1 pseudo_gate}
row_device sink_b n 0.5 20 1 -30 {vss ps_1 follower_sink}

# pseudo-resistors in isolated p-wells, each well tied to the far end of its network (out, vcm)
proc isolated_well {x1 y1 x2 y2} {
    # deep n-well 1.03 um beyond the hole and an n-well ring on vdd over its edge
    set d1 [expr {$x1-1.03}]; set e1 [expr {$y1-1.03}]; set d2 [expr {$x2+1.03}]; set e2 [expr {$y2+1.03}]
    rect dnwell $d1 $e1 $d2 $e2
    set o1 [expr {$d1-0.4}]; set p1 [expr {$e1-0.4}]; set o2 [expr {$d2+0.4}]; set p2 [expr {$e2+0.4}]
    rect nwell $o1 $p1 $o2 $y1
    rect nwell $o1 $y2 $o2 $p2
    rect nwell $o1 $p1 $x1 $p2
    rect nwell $x2 $p1 $o2 $p2
    tap_ring nsc nsd [expr {$d1+0.3}] [expr {$e1+0.3}] [expr {$d2-0.3}] [expr {$e2-0.3}]
    return [list [expr {$d1+0.75}] [expr {$e1+0.75}] [expr {$d2-0.75}] [expr {$e2-0.75}]]
}
set pseudo [device nfet_01v8 w 0.5 l 20 nf 1 guard 1]
set pg_x -67.0

# feedback side, body on out: out - ps_fb_a - ps_fb - ps_fb_b - inv, and the reset switch inv - out
set fb_y 85.5
set out_ring [isolated_well -64.5 [expr {$fb_y-3.5}] -10.5 [expr {$fb_y+3.5}]]
place ps_fb_a $pseudo -52.0 $fb_y
place ps_fb_b $pseudo -28.0 $fb_y
place reset_fb $switch -13.0 $fb_y
hwire metal1 $fb_y -41.855 -38.145 0.23
rect metal1 -13.2 [expr {$fb_y+0.37}] -12.8 [expr {$fb_y+0.6}]
hwire metal1 $fb_y -17.855 -13.22 0.23
set fb_net [expr {$fb_y+2.5}]
via via1 -62.145 $fb_y
vwire metal2 -62.145 $fb_y $fb_net 0.32
hwire metal1 $fb_y -12.78 -12.2 0.23
via via1 -12.25 $fb_y
vwire metal2 -12.25 $fb_y $fb_net 0.32
hwire metal2 $fb_net -62.3 -12.1 0.4
# the p-tap ring of ps_fb_a ties the well to out
rect locali -55.15 [expr {$fb_y+1.035}] -54.85 [expr {$fb_y+1.6}]
via mcon -55.0 [expr {$fb_y+1.45}]
hwire metal1 [expr {$fb_y+1.45}] -55.0 -54.3 0.29
via via1 -54.3 [expr {$fb_y+1.45}]
vwire metal2 -54.3 [expr {$fb_y+1.45}] $fb_net 0.32
via via1 -15.5 $fb_y
vwire metal2 -15.5 $inv_y $fb_y 0.32
hwire metal2 $inv_y -15.5 $pair_left 0.6
hwire metal4 98.0 -30.4 [expr {$out_x+0.2}] 0.6
vwire metal3 $out_x $out_y 98.0 0.6
via via3 $out_x 98.0
via via3 -30.0 98.0
vwire metal3 -30.0 $fb_net 98.0 0.4
via via2 -30.0 $fb_net
# reset_gate reaches both switches from the west, clear of inv, noninv and the pseudo-resistor nodes
set reset_west -70.0
set reset_north [expr {$fb_y+5.7}]
via via1 -13.0 [expr {$fb_y-0.6}]
hwire metal2 [expr {$fb_y-0.6}] -13.0 -9.0 0.4
vwire metal2 -9.0 [expr {$fb_y-0.6}] $reset_north 0.4
hwire metal2 $reset_north $reset_west -9.0 0.4
via via1 -51.0 [expr {$fb_y-0.525}]
via via1 -23.0 [expr {$fb_y-0.525}]
vwire metal2 -51.0 [expr {$fb_y-2.5}] [expr {$fb_y-0.525}] 0.32
vwire metal2 -23.0 [expr {$fb_y-2.5}] [expr {$fb_y-0.525}] 0.32
hwire metal2 [expr {$fb_y-2.5}] $pg_x -23.0 0.4

# reference side, body on vcm: noninv - ps_ref_b - ps_ref - ps_ref_a - vcm, the reset switch vcm - noninv,
# and the replica whose gate sets pseudo_gate
set ref_y 55.0
set vcm_ring [isolated_well -64.5 52.5 -10.5 73.5]
set reference_switch [device nfet_01v8 w 0.75 l 0.15 nf 1 guard 1]
place ps_ref_b $pseudo -52.0 $ref_y
place ps_ref_a $pseudo -28.0 $ref_y
place reset_ref $reference_switch -13.0 $ref_y
hwire metal1 $ref_y -41.855 -38.145 0.23
rect metal1 -13.2 [expr {$ref_y-0.765}] -12.8 [expr {$ref_y-0.535}]
hwire metal1 $ref_y -17.855 -13.22 0.23
via via1 -62.145 $ref_y
vwire metal2 -62.145 $noninv_y $ref_y 0.32
hwire metal1 $ref_y -12.78 -12.2 0.23
via via1 -12.25 $ref_y
vwire metal2 -12.25 $noninv_y $ref_y 0.32
hwire metal2 $noninv_y -62.3 $pair_left 0.6
via via1 -15.5 $ref_y
vwire metal2 -15.5 $ref_y [expr {$ref_y+2.0}] 0.32
via via2 -15.5 [expr {$ref_y+2.0}]
vwire metal3 -15.5 [expr {$ref_y+2.0}] $vcm_y 0.4
via via3 -15.5 $vcm_y
set reset_middle [expr {$ref_y+4.5}]
via via1 -13.0 [expr {$ref_y+0.75}]
vwire metal2 -13.0 [expr {$ref_y+0.75}] [expr {$ref_y+3.0}] 0.32
hwire metal2 [expr {$ref_y+3.0}] -13.0 -10.8 0.4
stack -12.2 $reset_middle 2 4
vwire metal2 -12.2 [expr {$ref_y+3.0}] $reset_middle 0.4
hwire metal2 [expr {$ref_y+3.0}] -12.2 -10.8 0.4
hwire metal4 $reset_middle $reset_west -11.5 0.4
vwire metal2 $reset_west [net_y reset_gate] $reset_north 0.4
via via2 $reset_west [net_y reset_gate]
lappend reach(reset_gate) $reset_west
stack $reset_west $reset_middle 2 4
via via1 -51.0 [expr {$ref_y+0.525}]
via via1 -36.0 [expr {$ref_y+0.525}]
vwire metal2 -51.0 [expr {$ref_y+0.525}] [expr {$ref_y+2.5}] 0.32
vwire metal2 -36.0 [expr {$ref_y+0.525}] [expr {$ref_y+2.5}] 0.32
hwire metal2 [expr {$ref_y+2.5}] $pg_x -36.0 0.4
# replica, eight 10/2 fingers
set replica [device nfet_01v8 w 10 l 2 nf 8 guard 1]
set replica_x -40.0
set replica_y 66.5
place replica $replica $replica_x $replica_y
set sources {}; set drains {}
for {set i 0} {$i <= 8} {incr i} {
    set sx [expr {$replica_x+($i-4)*2.29}]
    if {$i % 2 == 0} { lappend sources $sx; via via1 $sx [expr {$replica_y-2.5}] } else { lappend drains $sx; via via1 $sx [expr {$replica_y+2.5}] }
}
hwire metal2 [expr {$replica_y-2.5}] [lindex $sources 0] [lindex $sources end] 0.4
hwire metal2 [expr {$replica_y+2.5}] [lindex $drains 0] -29.0 0.4
hwire metal1 [expr {$replica_y+5.275}] -48.995 -31.005 0.23
via via1 -48.5 [expr {$replica_y+5.275}]
hwire metal2 [expr {$replica_y+5.275}] $pg_x -48.5 0.4
via via2 -41.15 [expr {$replica_y-2.5}]
vwire metal3 -41.15 [expr {$replica_y-2.5}] $vcm_y 0.4
via via3 -41.15 $vcm_y
# the replica's p-tap ring ties the well to vcm
set tie_y [expr {$replica_y-5.785}]
rect locali -45.15 [expr {$tie_y-0.6}] -44.85 $tie_y
via mcon -45.0 [expr {$tie_y-0.45}]
hwire metal1 [expr {$tie_y-0.45}] -45.0 -44.3 0.29
via via1 -44.3 [expr {$tie_y-0.45}]
vwire metal2 -44.3 [expr {$tie_y-0.45}] [expr {$replica_y-2.5}] 0.32
# pseudo_gate and replica drain down to the channel
vwire metal2 $pg_x [net_y pseudo_gate] [expr {$fb_y-2.5}] 0.4
via via2 $pg_x [net_y pseudo_gate]
lappend reach(pseudo_gate) $pg_x
# replica drain hops over noninv on metal3
vwire metal2 -29.0 [expr {$noninv_y+2.0}] [expr {$replica_y+2.5}] 0.32
via via2 -29.0 [expr {$noninv_y+2.0}]
vwire metal3 -29.0 [expr {$noninv_y-2.0}] [expr {$noninv_y+2.0}] 0.4
via via2 -29.0 [expr {$noninv_y-2.0}]
vwire metal2 -29.0 [net_y replica_drain] [expr {$noninv_y-2.0}] 0.32
via via2 -29.0 [net_y replica_drain]
lappend reach(replica_drain) -29.0
# both wells' n-well rings to vdd
vwire metal1 [lindex $out_ring 0] [lindex $vcm_ring 3] [lindex $out_ring 1] 0.3
stack -45.0 [lindex $out_ring 3] 1 4
vwire metal4 -43.6 [lindex $out_ring 3] $vdd_y 1.0

# capacitors of the network
set pg_cap_top [cap_array pseudo_gate_cap 17.5 2 2 -110.0 70.0]
set pg_cap_bottom [expr {70.0-2*(17.5+1.6)/2}]
via via4 -88.0 $pg_cap_top
hwire metal5 $pg_cap_top -100.0 -88.0 1.7
vwire metal4 -88.0 [net_y pseudo_gate] $pg_cap_top 1.0
via via3 -88.0 [net_y pseudo_gate]
lappend reach(pseudo_gate) -88.0
vwire metal3 -100.0 [net_y vcm] [expr {$pg_cap_bottom+0.8}] 0.6
lappend reach(vcm) -100.0

set release_cap [device cap_mim_m3_1 w 5 l 5]
place release_cap $release_cap -150.0 70.0
rect metal4 -151.0 64.5 -150.4 67.8
via via3 -150.7 64.5
via via2 -149.9 64.5
hwire metal3 64.5 -150.7 -149.9 0.4
vwire metal2 -149.9 [net_y reset_gate] 64.5 0.32
via via2 -149.9 [net_y reset_gate]
lappend reach(reset_gate) -149.9
via via2 -147.4 70.0
vwire metal2 -147.4 [net_y vss] 70.0 0.32
via via2 -147.4 [net_y vss]
lappend reach(vss) -147.4

# channel nets and their ways out
set west -205.0
foreach {net x} {vss -192.0 vdd -194.0 vcm -196.0 inn -198.0 inp -200.0 reset_gate -202.0 ib -5.0} { lappend reach($net) $x }
foreach {net y} $channel {
    if {![info exists reach($net)]} continue
    set xs [lsort -real $reach($net)]
    set x1 [lindex $xs 0]; set x2 [lindex $xs end]
    if {$net in {cal_reset_b cal_short cal_short_b}} { set x1 $west }
    hwire metal3 $y [expr {$x1-0.2}] [expr {$x2+0.2}] 0.4
}
via via3 -192.0 [net_y vss]
vwire metal4 -192.0 $vss_y [net_y vss] 1.0
via via3 -194.0 [net_y vdd]
vwire metal4 -194.0 [net_y vdd] $vdd_y 1.0
hwire metal4 $vdd_y -194.5 -60 2.0
hwire metal4 $vss_y -192.5 -60 2.0
via via3 -196.0 [net_y vcm]
vwire metal4 -196.0 [net_y vcm] $vcm_y 1.0
hwire metal4 $vcm_y -196.5 -40.0 1.0
via via3 -198.0 [net_y inn]
vwire metal4 -198.0 [net_y inn] $inn_link_y 1.0
hwire metal4 $inn_link_y -198.5 $left_link 1.8
via via3 -200.0 [net_y inp]
vwire metal4 -200.0 [net_y inp] $inp_bus_y 1.0
via via4 -200.0 $inp_bus_y
hwire metal5 $inp_bus_y -200.8 [expr {[cx 2]-6.0}] 3.0
via via2 -202.0 [net_y reset_gate]
vwire metal2 -202.0 $reset_y [net_y reset_gate] 0.4
via via2 -202.0 $reset_y
hwire metal3 $reset_y -202.2 -40.0 0.6
# ib from the current-source row
stack 182.0 $ib_y 1 4
vwire metal4 183.4 $ib_y 96.0 0.6
hwire metal4 96.0 -5.0 183.7 0.4
via via3 -5.0 96.0
vwire metal3 -5.0 [net_y ib] 96.0 0.4

# ports
pin vdd metal4 -194.5 [expr {$vdd_y-1}] -190.5 [expr {$vdd_y+1}]
pin vss metal4 -192.5 [expr {$vss_y-1}] -188.5 [expr {$vss_y+1}]
pin inp metal5 [expr {$right_link-1.5}] [expr {$inp_bus_y-1.5}] [expr {$right_link+0.9}] [expr {$inp_bus_y+1.5}]
pin inn metal5 [expr {$left_link-0.9}] [expr {$inn_bus_y-1.5}] [expr {$left_link+1.5}] [expr {$inn_bus_y+1.5}]
pin vcm metal4 -60.0 [expr {$vcm_y-0.5}] -56.0 [expr {$vcm_y+0.5}]
pin out metal3 [expr {$out_x-0.3}] 84.0 [expr {$out_x+0.3}] 88.0
pin ib metal1 150.0 [expr {$ib_y-0.115}] 154.0 [expr {$ib_y+0.115}]
pin cal_short metal3 $west [expr {[net_y cal_short]-0.2}] [expr {$west+2}] [expr {[net_y cal_short]+0.2}]
pin cal_short_b metal3 $west [expr {[net_y cal_short_b]-0.2}] [expr {$west+2}] [expr {[net_y cal_short_b]+0.2}]
pin cal_reset_b metal3 $west [expr {[net_y cal_reset_b]-0.2}] [expr {$west+2}] [expr {[net_y cal_reset_b]+0.2}]
# cal_reset is a port of the cell that nothing inside uses
pin cal_reset metal3 $west 44.0 [expr {$west+2}] 44.4

gds write lna.gds
quit -noprompt
