# Follower loop core layout

load fvf_core
box values 0 0 0 0

# Paint and vias
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Fill a box with cuts of one via layer, for the paths that carry milliamperes
proc cuts {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::${layer}_draw
}

# Place a generated device by its origin
proc place {name device x y params {angle 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set definition [instance list celldef $name]
    delete
    # Name each definition after its instance, because the generator's
    # hashed names can collide and hand a later device an earlier drawing
    cellname rename $definition ${definition}_$name
    set definition ${definition}_$name
    if {$angle == 0} {
        getcell $definition child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $definition $angle child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name
}

# Half sizes of a transistor's guard ring
proc ring_rx {device w l nf} {
    return [expr {($nf * ($l + 0.29) + 1.34) / 2.0}]
}

proc gate_offset {device} {
    return [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
}

proc ring_ry {device w l nf} {
    return [expr {(double($w) / $nf + 2 * ([gate_offset $device] + 0.165) + 1.05) / 2.0}]
}

# Place a transistor and record the geometry that the generator draws
proc mos {name device x y w l nf {params {}}} {
    global dev channel
    dict set dev $name x $x
    dict set dev $name y $y
    dict set dev $name nf $nf
    dict set dev $name l $l
    dict set dev $name pitch [expr {$l + 0.29}]
    dict set dev $name gy [expr {double($w) / $nf / 2.0 + [gate_offset $device]}]
    dict set dev $name rx [ring_rx $device $w $l $nf]
    dict set dev $name ry [ring_ry $device $w $l $nf]
    dict set dev $name channel $channel
    dict set dev $name device $device
    dict set dev $name bar 0
    place $name $device $x $y [concat -spice w $w l $l nf $nf guard 1 $params]
}

# Channels of metal1 tracks, one net each, below each row
set wide {vss vin vout}
set ycursor 0.0
set tracks {}

proc channel {name nets {heavy {}}} {
    global ycursor tracks wide channel
    set channel $name
    set y [expr {$ycursor + 0.4}]
    foreach net $nets {
        set half [expr {[lsearch $wide $net] >= 0 ? 0.4 : 0.15}]
        if {[dict exists $heavy $net]} {
            set half [dict get $heavy $net]
        }
        set y [expr {$y + $half}]
        dict set tracks $name $net y $y
        dict set tracks $name $net half $half
        dict set tracks $name $net xs {}
        set y [expr {$y + $half + 0.3}]
    }
    set ycursor [expr {$y + 0.3}]
}

proc track_y {name net} {
    global tracks
    return [dict get $tracks $name $net y]
}

proc track_half {name net} {
    global tracks
    return [dict get $tracks $name $net half]
}

proc junction {name net x} {
    global tracks
    set y [track_y $name $net]
    foreach other [dict get $tracks $name $net xs] {
        if {abs($other - $x) < 0.7} {
            rect m2 [expr {min($x, $other)}] [expr {$y - 0.18}] [expr {max($x, $other)}] [expr {$y + 0.18}]
        }
    }
    dict with tracks $name $net {lappend xs $x}
}

# Drop a terminal at (x, y) to its track
proc drop {name net x y} {
    set yt [track_y $name $net]
    via1 $x $y
    rect m2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
    via1 $x $yt
    junction $name $net $x
}

# Drop a source or drain strip to its track with cuts along both ends, for milliampere paths
proc heavy_drop {name k net {half 0.25}} {
    global dev
    set d [dict get $dev $name]
    set x [column $name $k]
    set y [dict get $d y]
    set reach [expr {[dict get $d gy] - [gate_offset [dict get $d device]] - 0.3}]
    set chan [dict get $d channel]
    set yt [track_y $chan $net]
    set track_half [track_half $chan $net]
    cuts via1 [expr {$x - 0.13}] [expr {$y - $reach}] [expr {$x + 0.13}] [expr {$y + $reach}]
    rect m2 [expr {$x - $half}] [expr {$yt - $track_half + 0.05}] [expr {$x + $half}] [expr {$y + $reach + 0.05}]
    cuts via1 [expr {$x - $half + 0.05}] [expr {$yt - $track_half + 0.1}] [expr {$x + $half - 0.05}] [expr {$yt + $track_half - 0.1}]
    junction $chan $net $x
}

proc column {name k} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc sd {name k net} {
    global dev
    drop [dict get $dev $name channel] $net [column $name $k] [dict get $dev $name y]
}

# Join the gate contacts of a multi-finger device on one metal1 bar, and return its height
proc gate_bar {name} {
    global dev
    set d [dict get $dev $name]
    set yg [expr {[dict get $d y] - [dict get $d gy]}]
    set half [expr {([dict get $d l] - 0.04) / 2.0}]
    set pitch [dict get $d pitch]
    if {![dict get $d bar] && [dict get $d nf] > 1} {
        rect m1 [expr {[column $name 0] + $pitch / 2.0 - $half}] [expr {$yg - 0.115}] \
            [expr {[column $name [dict get $d nf]] - $pitch / 2.0 + $half}] [expr {$yg + 0.115}]
        dict set dev $name bar 1
    }
    return $yg
}

proc gate {name net {k 0}} {
    global dev
    set yg [gate_bar $name]
    set x [expr {[column $name $k] + [dict get $dev $name pitch] / 2.0}]
    drop [dict get $dev $name channel] $net $x $yg
}

# Tap a gate on metal1 straight down to the top track of its channel, where metal2 is taken
proc gate_down {name net {k 0}} {
    global dev
    set yg [gate_bar $name]
    set chan [dict get $dev $name channel]
    set x [expr {[column $name $k] + [dict get $dev $name pitch] / 2.0}]
    rect m1 [expr {$x - 0.115}] [track_y $chan $net] [expr {$x + 0.115}] $yg
    junction $chan $net $x
}

proc bulk {name net} {
    global dev
    set d [dict get $dev $name]
    drop [dict get $d channel] $net [expr {[dict get $d x] - [dict get $d rx]}] \
        [expr {[dict get $d y] - [dict get $d ry] + 0.35}]
}

# Drain on even columns, source on odd ones, the drain optionally up to the next channel
proc fingers {name drain source {above ""}} {
    global dev
    for {set k 0} {$k <= [dict get $dev $name nf]} {incr k} {
        if {$k % 2} {
            sd $name $k $source
        } elseif {$above ne ""} {
            drop $above $drain [column $name $k] [dict get $dev $name y]
        } else {
            sd $name $k $drain
        }
    }
}

# Place a row left to right; gap "share" puts two rings on one side
proc row {x0 items} {
    global ycursor
    set top 0
    foreach item $items {
        lassign $item name device w l nf
        set top [expr {max($top, [ring_ry $device $w $l $nf])}]
    }
    set y [expr {$ycursor + 0.6 + $top}]
    set x $x0
    set first 1
    foreach item $items {
        lassign $item name device w l nf gap
        set rx [ring_rx $device $w $l $nf]
        set x [expr {$x + $rx}]
        mos $name $device $x $y $w $l $nf [list viagl [expr {$first ? 100 : 0}]]
        set x [expr {$x + $rx}]
        if {$gap eq "share"} {
            set first 0
        } else {
            set x [expr {$x + $gap}]
            set first 1
        }
    }
    set ycursor [expr {$y + $top + 0.6}]
    return $x
}

# Spines on metal3, left of the devices
# Quiet nets (enables, bias, supplies) sit between the signal spines, and the nodes of the gain
# stage, driver and shunt sit nearest the devices. Wiring on e, m1, s and m2 costs phase margin
# and release overshoot directly.
# The supply and output spines are sized for the pass device's 10 mA with the test load on, and
# for the shunt's 3 mA peaks, at half the kit's current density.
set spines {}
set spine_x 1.0
set off_spine {}
set spine_half {vss 1.2 vin 1.6 vout 1.6}
foreach net {vss vin wd cd pk mi db pb wk2 wc2 xz se vsense vctrl sg en_vb a sd ib_core
             wakeb readyb en_v ready x wake gp vout} {
    set half [expr {[dict exists $spine_half $net] ? [dict get $spine_half $net] : 0.2}]
    set spine_x [expr {$spine_x + $half}]
    dict set spines $net x $spine_x
    dict set spines $net half $half
    dict set spines $net ys {}
    set spine_x [expr {$spine_x + $half + 0.4}]
}
set x0 [expr {$spine_x + 2.0}]

proc spine_x {net} {
    global spines
    return [dict get $spines $net x]
}

proc spine_reach {net y} {
    global spines
    dict with spines $net {lappend ys $y}
}

# Link a metal4 wire at height y from the spine to x
proc link4 {net x y {half 0.25}} {
    global spines
    set xs [spine_x $net]
    set width [expr {[dict get $spines $net half] - 0.1}]
    if {$half > 1.0} {
        cuts via3 [expr {$xs - $width}] [expr {$y - $half + 0.1}] [expr {$xs + $width}] [expr {$y + $half - 0.1}]
    } else {
        via3 $xs $y
    }
    rect m4 $xs [expr {$y - $half}] $x [expr {$y + $half}]
    spine_reach $net $y
}

set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set nvt sky130_fd_pr__nfet_05v0_nvt

# Bias mirrors on ib_core, in two rows of 4/2 um units
# The unit XMnb stands in the upper row between the replica sink and the shunt sink, over the middle
# of the driver sink. The control sink XMsa stands at the left end, which keeps node a short.
channel c1 {ib_core pb wc2 wd vss x}
row $x0 [list \
    [list XMsx $nmos 52 2 13 0.8] [list XMsb $nmos 2 2 1 0.8] \
    [list XMwc $nmos 3 2 1 0.8] [list XMwdn $nmos 0.5 2 1 0.8]]
fingers XMsx x vss
fingers XMsb pb vss
fingers XMwc wc2 vss
fingers XMwdn wd vss

channel c1b {ib_core wk2 vout vss vctrl a}
row $x0 [list \
    [list XMsa $nmos 16 2 4 0.8] [list XMrs $nmos 2 2 1 0.8] [list XMnb $nmos 4 2 1 0.8] \
    [list XMso $nmos 25 2 5 0.8] [list XMbl $nmos 14 2 5 0.8] [list XMwk $nmos 20 2 5 0.8]]
fingers XMsa vss a
fingers XMrs vctrl vss
fingers XMnb ib_core vss
fingers XMbl vss vss
fingers XMwk wk2 vss
foreach name {XMsx XMsb XMwc XMwdn XMsa XMrs XMnb XMso XMwk} {
    gate $name ib_core
    bulk $name vss
}

# Tie the dummy in the former minimum load's place to vss
gate XMbl vss
bulk XMbl vss

# Release shunt and its sense
# The sense mirror XMp4 and XMp5 stands in this row, between the sense pair and the shunt, so
# that m2 and s stay inside one channel. Their wiring delays the shunt and sets the release peak.
# Node s takes the top track, next to the devices, and the shunt sink below joins it through
# one jumper, because the sink's drains come up from the bias row.
channel c2 {sink vout wd cd pk kr mi db sg readyb vss vin ready m2 s} {vout 1.2 vss 1.2}

# Take the shunt sink's drain up to the shunt channel, which saves a long track on s
fingers XMso sink vss c2
row $x0 [list \
    [list XMsga $nmos 4 2 1 0.8] [list XMdb $nmos 4 2 1 0.8] [list XMsgb $nmos 4 2 1 2.5] \
    [list XMoff8 $pmos 1 0.5 1 share] [list XMp4 $pmos 1 2 1 share] [list XMp5 $pmos 4 2 1 2.5] \
    [list XMni $nmos 0.42 1 1 1.5] [list XMoff5 $nmos 1 0.5 1 1.5] \
    [list XMoff6 $nmos 2 0.5 1 1.5] [list XMkr $nmos 5 0.5 1 1.5] \
    [list XMkc $nvt 2 1 1 1.5] [list XMcl $nvt 2 1 1 1.5] \
    [list XMds $nmos 0.5 0.5 1 1.5] [list XMsh $nmos 50 0.5 10 1.5]]
fingers XMsga m2 vss
fingers XMsgb m2 vss
fingers XMoff8 m2 vin
fingers XMp4 m2 vin
fingers XMp5 s vin
fingers XMdb db vss
fingers XMds s vss
fingers XMni mi vss
fingers XMoff5 s vss
fingers XMoff6 s vss
fingers XMcl cd s
fingers XMkc pk kr
fingers XMkr kr vss

# Take the shunt's release current to wide tracks through cuts along each strip
for {set k 0} {$k <= 10} {incr k} {
    heavy_drop XMsh $k [expr {$k % 2 ? "vss" : "vout"}]
}

gate XMsga sg
gate XMsgb sg
gate XMdb db
gate_down XMsh s
gate XMds s
gate XMni s
gate XMoff5 readyb
gate XMoff6 wd
gate XMcl pk
gate XMkc pk
gate XMkr kr
gate XMoff8 ready
gate XMp4 m2
gate XMp5 m2
foreach name {XMsga XMdb XMsgb XMsh XMds XMni XMoff5 XMoff6 XMcl XMkc XMkr} {
    bulk $name vss
}
bulk XMoff8 vin

# Join the sink track to s in the gap between XMcl and XMds
set x [expr {([dict get $dev XMcl x] + [dict get $dev XMcl rx] + [dict get $dev XMds x] - [dict get $dev XMds rx]) / 2.0}]
drop c2 sink $x [track_y c2 s]
junction c2 s $x

# Gain stage input, wake boost and switches
channel c3 {vss a wake wk1 ready wk2 vctrl wc1 wc2 en_v wakeb readyb vsense se sd}
row $x0 [list \
    [list XMn1 $nvt 2.5 1 1 1.5] [list XMnen $nmos 4 0.5 1 1.5] \
    [list XMwk1 $nmos 10 0.5 2 0.8] [list XMwk2 $nmos 10 0.5 2 1.5] \
    [list XMwc1 $nmos 2 0.5 1 0.8] [list XMwc2 $nmos 2 0.5 1 1.5] \
    [list XMiwn $nmos 0.5 0.5 1 0.8] [list XMin $nmos 0.5 0.5 1 1.5] \
    [list XMoff4 $nmos 2 0.5 1 1.5]]
fingers XMnen se vss
fingers XMwk1 a wk1
fingers XMwk2 wk1 wk2
fingers XMwc1 vctrl wc1
fingers XMwc2 wc1 wc2
fingers XMiwn wakeb vss
fingers XMin readyb vss
fingers XMoff4 a vsense
gate XMn1 a
gate XMnen en_v
gate XMwk1 wake
gate XMwk2 ready
gate XMwc1 wake
gate XMwc2 ready
gate XMiwn wake
gate XMin ready
gate XMoff4 readyb
foreach name {XMn1 XMnen XMwk1 XMwk2 XMwc1 XMwc2 XMiwn XMin XMoff4} {
    bulk $name vss
}

# Take the replica sink's drain up to this row's vctrl track on metal2, just left of the rows, so
# that the vctrl spine does not run down beside the sg and vsense spines
set x [expr {$x0 - 1.0}]
drop c1b vctrl $x [track_y c3 vctrl]
junction c3 vctrl $x
lappend off_spine c1b:vctrl

# Mirrors, inverters and off switches on vin
# XMp2 and XMp5 stay single fingers as in the schematic. The kit's models give a 1 um finger a
# different current per width than a 4 um one, and the gain and the shunt threshold were set so.
channel c4 {pb pk db mi a wake wakeb readyb wd cd x en_v gp ready m1 vin}

# Take the gain stage's input drain straight up to its mirror, and keep m1 off the spines
fingers XMn1 m1 sd c4
row $x0 [list \
    [list XMp1 $pmos 2 0.5 1 0.6] [list XMp2 $pmos 8 0.5 1 0.6] [list XMoff9 $pmos 1 0.5 1 0.6] \
    [list XMf2 $pmos 3 1 1 share] [list XMoff3 $pmos 2 0.5 1 0.6] \
    [list XMpb $pmos 2 4 1 share] [list XMpg $pmos 2 4 1 share] \
    [list XMpk $pmos 1 16 1 0.6] \
    [list XMpi1 $pmos 2 1 1 share] [list XMpi2 $pmos 2 1 1 0.6] \
    [list XMoff1 $pmos 4 0.5 1 share] [list XMoff2 $pmos 4 0.5 1 0.6] \
    [list XMoff7 $pmos 1 0.5 1 share] [list XMiwp $pmos 1 0.5 1 share] \
    [list XMip $pmos 1 0.5 1 share] [list XMwdp $pmos 1 0.5 1 0.6] [list XMcs $pmos 2 0.5 1 0.6]]
fingers XMp1 m1 vin
fingers XMoff9 m1 vin
fingers XMf2 gp vin
fingers XMoff3 x vin
fingers XMoff1 gp vin
fingers XMoff2 gp vin
fingers XMpb pb vin
fingers XMpg db vin
fingers XMpk pk vin
fingers XMpi1 mi vin
fingers XMpi2 a vin
fingers XMoff7 pb vin
fingers XMiwp wakeb vin
fingers XMip readyb vin
fingers XMwdp wd vin
fingers XMcs cd vin
foreach {name net} {XMp1 m1 XMp2 m1 XMoff9 ready XMf2 x XMoff3 ready XMoff1 en_v XMoff2 ready
                    XMpb pb XMpg pb XMpk pb XMpi1 mi XMpi2 mi XMoff7 ready
                    XMiwp wake XMip ready XMwdp wakeb XMcs readyb} {
    gate $name $net
}
foreach name {XMp1 XMoff9 XMf2 XMpb XMpi1 XMoff1 XMoff7 XMcs} {
    bulk $name vin
}

# Pass device, driver follower and the resistors
channel c5 {sg db xz se sd x vss e gp}

# Take the mirror output straight up to the follower and its load
fingers XMp2 e vin c5
set pass_rx [ring_rx $pmos 360 0.5 24]
set pass_ry [ring_ry $pmos 360 0.5 24]
set xp [expr {$x0 + $pass_rx + 2.5}]
set yp [expr {$ycursor + 0.6 + $pass_ry + 2.2}]
mos XMpass $pmos $xp $yp 360 0.5 24 {viagl 100}

# Strap every source and drain strip on metal2 along its whole length, so that no strip carries
# its finger's current past the cuts. Sources rise to the vin plate over the upper half and
# drains to the vout plate under the lower half, both on metal3.
set plate 7.0
set reach [expr {360.0 / 24 / 2.0 - 0.3}]
for {set k 0} {$k <= 24} {incr k} {
    set x [column XMpass $k]
    cuts via1 [expr {$x - 0.13}] [expr {$yp - $reach}] [expr {$x + 0.13}] [expr {$yp + $reach}]
    rect m2 [expr {$x - 0.23}] [expr {$yp - $reach - 0.1}] [expr {$x + 0.23}] [expr {$yp + $reach + 0.1}]
    if {$k % 2} {
        cuts via2 [expr {$x - 0.14}] [expr {$yp + 0.9}] [expr {$x + 0.14}] [expr {$yp + $plate - 0.3}]
    } else {
        cuts via2 [expr {$x - 0.14}] [expr {$yp - $plate + 0.3}] [expr {$x + 0.14}] [expr {$yp - 0.9}]
    }
}

# Tie the well ring's left side to the vin plate
set x [expr {$xp - $pass_rx}]
cuts via1 [expr {$x - 0.13}] [expr {$yp + 0.9}] [expr {$x + 0.13}] [expr {$yp + $plate - 0.3}]
rect m2 [expr {$x - 0.23}] [expr {$yp + 0.8}] [expr {$x + 0.23}] [expr {$yp + $plate - 0.2}]
cuts via2 [expr {$x - 0.14}] [expr {$yp + 0.9}] [expr {$x + 0.14}] [expr {$yp + $plate - 0.3}]

# Plates on metal3, and the vin plate fed from metal4 through cuts between the columns
rect m3 [expr {$xp - $pass_rx}] [expr {$yp + 0.55}] [expr {[column XMpass 24] + 0.25}] [expr {$yp + $plate}]
rect m3 [spine_x vout] [expr {$yp - $plate}] [expr {[column XMpass 24] + 0.25}] [expr {$yp - 0.55}]
spine_reach vout [expr {$yp - $plate / 2.0}]
for {set k 0} {$k < 24} {incr k} {
    set x [expr {[column XMpass $k] + 0.395}]
    cuts via3 [expr {$x - 0.16}] [expr {$yp + 1.3}] [expr {$x + 0.16}] [expr {$yp + 6.3}]
}
rect m4 [expr {$xp - $pass_rx}] [expr {$yp + 1.0}] [expr {[column XMpass 24]}] [expr {$yp + 6.6}]
link4 vin [expr {$xp - $pass_rx}] [expr {$yp + 3.8}] 2.8

# Gate the pass device from three points along its bar
foreach k {0 12 23} {
    gate XMpass gp $k
}

# Guard the pass device with a substrate ring outside its well ring
proc tap_ring {x y width height} {
    setbox $x $y $x $y
    tech unlock *
    sky130::guard_ring $width $height [dict merge $sky130::ruleset \
        [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub viagl 100]]
    tech revert
    # Clear the substrate fill and the fixed outline that the ring leaves in the top cell
    setbox [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    erase psub
    property FIXED_BBOX ""
}
set ring_w [expr {2 * $pass_rx + 4.0}]
set ring_h [expr {2 * $pass_ry + 4.0}]
tap_ring $xp $yp $ring_w $ring_h
drop c5 vss [expr {$xp - $ring_w / 2.0}] [expr {$yp - $ring_h / 2.0 + 0.35}]

# Driver follower in its own well on gp
set xf [expr {$xp + $ring_w / 2.0 + 2.5 + [ring_rx $pmos 42 0.5 3]}]
mos XMf1 $pmos $xf $yp 42 0.5 3 {viagl 100}
fingers XMf1 x gp
gate XMf1 e
bulk XMf1 gp

# Resistors across the row, terminals staggered so that their drops clear each other
set xb [expr {$xf + [ring_rx $pmos 42 0.5 3] + 2.5 + 19.5}]
set yb [expr {$yp - $pass_ry + 4.0}]
set resistors {XRhp 28.5 0.5 3.0 sg db XRs 32.3 0 1.0 sd se XRe 25.1 0.5 -1.0 e vss XRz 11.5 0 -3.0 x xz}
foreach {name l shift dy left right} $resistors {
    set x [expr {$xb + $shift}]
    set y [expr {$yb + $dy}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list -spice w 0.35 l $l guard 0] 90
    set end [expr {$l / 2.0 + 1.0}]
    drop c5 $left [expr {$x - $end}] $y
    drop c5 $right [expr {$x + $end}] $y
}
tap_ring $xb $yb 40.0 10.0
drop c5 vss [expr {$xb - 20.0}] [expr {$yb - 5.0 + 0.35}]
set ycursor [expr {$yp + $ring_h / 2.0 + 1.0}]

# Control device in two rows of sixteen fingers
foreach {name chan} {XMca c6 XMcb c7} {
    channel $chan {vsense a vctrl}
    row $x0 [list [list $name $pmos 20 3 16 0]]
    fingers $name a vsense
    foreach k {0 8 15} {
        gate $name vctrl $k
    }
    bulk $name vsense
}

# Hot load, two PMOS diodes in series from the output
# The lower device sits in a well of its own on hl, 3.5 um from the upper one's ring on vout.
# The wide tracks give the junctions at the spines cut arrays for the 0.15 mA that the pair draws at fs_hot.
channel c8 {vss hl vout} {vss 1.05 vout 1.05}
row $x0 [list [list XMhl1 $pmos 420 1 28 3.5] [list XMhl2 $pmos 420 1 28 0]]
fingers XMhl1 hl vout
fingers XMhl2 vss hl
gate XMhl1 hl
gate XMhl2 vss
bulk XMhl1 vout
bulk XMhl2 hl

# Join each channel track to its spine
dict for {name nets} $tracks {
    dict for {net info} $nets {
        set xs [dict get $info xs]
        if {[llength $xs] == 0} {
            continue
        }
        set y [dict get $info y]
        set half [dict get $info half]
        if {[dict exists $spines $net] && [lsearch $off_spine $name:$net] < 0} {
            set xs_spine [spine_x $net]
            if {$half > 1.0} {
                set width [expr {[dict get $spines $net half] - 0.15}]
                foreach layer {via1 via2} {
                    cuts $layer [expr {$xs_spine - $width}] [expr {$y - $half + 0.15}] \
                        [expr {$xs_spine + $width}] [expr {$y + $half - 0.15}]
                }
            } else {
                via1 $xs_spine $y
                via2 $xs_spine $y
            }
            lappend xs $xs_spine
            spine_reach $net $y
        }
        set xs [lsort -real $xs]
        rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half}]
    }
}

# Miller capacitor, three plates over the bias rows
proc mim {name x y size} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $size l $size]
}

set size 29
set ya [expr {$size / 2.0 + 1.5}]
set xa [expr {$x0 + $size / 2.0 + 3.0}]
set pitch [expr {$size + 2.6}]
foreach {index name} {0 XCm1 1 XCm2 2 XCm3} {
    set x [expr {$xa + $index * $pitch}]
    mim $name $x $ya $size
    rect m4 [expr {$x - $size / 2.0}] [expr {$ya + $size / 2.0 - 0.5}] [expr {$x + $size / 2.0 - 1.5}] [expr {$ya + $size / 2.0 + 1.15}]
}
set half [expr {$size / 2.0 + 0.93}]
rect m3 [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xa + 2 * $pitch + $half}] [expr {$ya + $half}]
rect m3 [expr {$xa - $half - 2.0}] [expr {$ya - $half}] [expr {$xa - $half}] [expr {$ya - $half + 3.0}]
link4 a [expr {$xa + 2 * $pitch}] [expr {$ya + $size / 2.0 + 0.8}] 0.35
via3 [expr {$xa - $half - 1.0}] [expr {$ya - $half + 1.5}]
link4 vsense [expr {$xa - $half - 1.0}] [expr {$ya - $half + 1.5}]

# Shunt sense capacitor and driver capacitor above them
set yc [expr {[track_y c3 vss] + 1.0 + 27 / 2.0}]
set xcc [expr {$x0 + 8.0 + 3.0}]
mim XCc $xcc $yc 16
link4 vsense [expr {$xcc - 8.0 + 0.5}] [expr {$yc + 3.0}]
rect m3 [expr {$xcc - 8.93 - 2.0}] [expr {$yc - 7.0}] [expr {$xcc - 8.93 + 0.2}] [expr {$yc - 5.0}]
via3 [expr {$xcc - 8.93 - 1.0}] [expr {$yc - 6.0}]
link4 sg [expr {$xcc - 8.93 - 1.0}] [expr {$yc - 6.0}]

set xz [expr {$xcc + 8.93 + 3.0 + 14.43}]
mim XCz $xz $yc 27
rect m4 [expr {$xz - 13.5}] [expr {$yc + 13.5 - 0.5}] [expr {$xz + 12.0}] [expr {$yc + 14.6}]
link4 xz [expr {$xz}] [expr {$yc + 14.1}]
rect m3 [expr {$xz - 14.43 - 2.0}] [expr {$yc - 13.7}] [expr {$xz - 14.43 + 0.2}] [expr {$yc - 11.0}]
via3 [expr {$xz - 14.43 - 1.0}] [expr {$yc - 12.5}]
link4 vin [expr {$xz - 14.43 - 1.0}] [expr {$yc - 12.5}]

# Draw the spines, taking only the ports up to the top edge
set ports {vin vss vout vsense vctrl ib_core ready en_v en_vb wake}
dict for {net info} $spines {
    set ys [lsort -real [dict get $info ys]]
    set x [dict get $info x]
    set half [dict get $info half]
    if {[lsearch $ports $net] >= 0} {
        set top [expr {$ycursor + 1.0}]
        lappend ys [expr {$top - 2.0}] $top
        set ys [lsort -real $ys]
    } else {
        set top [expr {[lindex $ys end] + 0.4}]
    }
    rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $half}] $top
    dict set spines $net top $top
}

# Label the ports and the probed inner nodes on their spines
foreach net [concat $ports {x gp}] {
    set x [spine_x $net]
    set y [expr {[dict get $spines $net top] - 0.3}]
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
    if {[lsearch $ports $net] >= 0} {
        port make
    }
}

# Label the gain-stage output on its track, for it has no spine
set y [track_y c5 e]
set x [expr {[column XMp2 0] + 1.0}]
setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
label e c metal1

# Save the cell and write the stream
select top cell
writeall force
gds write fvf_core.gds
quit -noprompt
