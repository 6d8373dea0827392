# output_driver, drawn as one column of the electrode array (coordinates in um, origin at the
# south-west corner)

units microns
set width 34.32

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc vertical {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc horizontal {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# each via paints its own metal pads, because the generator's 0.23 um strips are narrower than a via1
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal 3 riser between two points, with a via2 at each end
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vertical metal3 $x $y1 $y2 0.3
}

# tracks on metal 2, each drawn once its vias are known, 0.3 um past the outermost
proc reach {name y x} {
    global track_y track_low track_high
    if {![info exists track_y($name)]} {
        set track_y($name) $y
        set track_low($name) $x
        set track_high($name) $x
    }
    if {$x < $track_low($name)} {set track_low($name) $x}
    if {$x > $track_high($name)} {set track_high($name) $x}
}

proc on_track {name y x} {
    reach $name $y $x
    via1 $x $y
}

# device from the kit's generator, one cell for each set of parameters, its centre at x, y
proc device {kind x y parameters} {
    global made
    set name sky130_fd_pr__${kind}_g5v0d10v5
    set all [dict merge [sky130::${name}_defaults] {guard 0} $parameters]
    if {![info exists made($all)]} {
        box 0um 0um 0um 0um
        set instance [magic::gencell_create $name sky130 $all]
        set made($all) [instance list celldef $instance]
        select cell $instance
        delete
        select clear
    }
    # with gate contacts on one side only, the generator centres the cell and not the channel
    set shift [expr {$kind eq "pfet" ? 0.18 : 0.155}]
    set y [expr {$y + $shift * ([dict get $all topc] - [dict get $all botc])}]
    box 0um 0um 0um 0um
    getcell $made($all) child 0 0 parent ${x}um ${y}um
}

# strip positions of an nf-finger device centred at x
proc strips {x nf l} {
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# tap strip with its contact row and a metal 1 rail over the whole width
# The strip stops 0.4 um inside the edges, so the cell's own well encloses a thick-oxide tap
# by the 0.33 um it needs. The strip reaches 0.2 um north of the rail's centre and `south` um
# south of it, and its contact row is centred on the strip.
proc tap_rail {diff contact y {south 0.2}} {
    global width
    set low [expr {$y - $south}]
    set high [expr {$y + 0.2}]
    set middle [expr {($low + $high) / 2.0}]
    rect $diff 0.4 $low [expr {$width - 0.4}] $high
    rect $contact 0.6 [expr {$middle - 0.085}] [expr {$width - 0.6}] [expr {$middle + 0.085}]
    rect locali 0.52 [expr {$middle - 0.085}] [expr {$width - 0.52}] [expr {$middle + 0.085}]
    rect mcon 0.6 [expr {$middle - 0.085}] [expr {$width - 0.6}] [expr {$middle + 0.085}]
    horizontal metal1 $y 0 $width 0.5
}

# a stale .mag in the run folder would be read back under the new drawing
foreach name {output_driver output_driver_draft output_driver_row} {
    file delete -force $name.mag
}
load output_driver_draft -silent

# rows
set y_vddh_low 1.55
set y_pmirror 13.45
set y_vddh_high 24.95
set y_p_top 29.45
set y_di 4.05
set y_gn 14.65
set y_da_low 22.85
set y_gx_low 23.05

# gate channel between the PMOS and NMOS rows, tracks 0.42 um apart
set y_track [expr {$y_p_top + 0.35}]
set channel {}
foreach net {GA GS VPC VNC GK GD} {
    lappend channel $net $y_track
    set y_track [expr {$y_track + 0.42}]
}
set y_n_bottom [expr {[lindex $channel end] + 0.35}]
set y_n_pull [expr {$y_n_bottom + 6.0}]
set y_vss_low [expr {$y_n_pull + 0.85}]
set y_nmirror_bottom [expr {$y_vss_low + 0.85}]
set y_vss_high [expr {$y_nmirror_bottom + 17.87}]
set height [expr {$y_vss_high + 0.4}]
set y_pin [expr {$height - 0.6}]

set pins {ANOD_H 2.2 ANOD_HB 6.4 CATH_H 10.78 CATH_HB 14.98}
set x_elec 30.03
set x_idac 30.94

# wells and taps
# Thin-oxide p-taps keep Magic's thick-oxide marker around the NMOS rows inside the column.
rect nwell 0 1.0 $width [expr {$y_p_top + 0.9}]
tap_rail mvnsubdiff mvnsubdiffcont $y_vddh_low
tap_rail mvnsubdiff mvnsubdiffcont $y_vddh_high
tap_rail psubdiff psubdiffcont $y_vss_low
# The thick-oxide marker that Magic writes reaches 0.185 um past the NMOS mirror's diffusion,
# and a thin-oxide tap keeps 0.18 um from it (rule hvdifftap.23 of the kit's KLayout deck), so the
# upper p-tap strip starts 0.37 um north of the mirror and is 0.3 um high.
set y_nmirror_top [expr {$y_nmirror_bottom + 17.4}]
tap_rail psubdiff psubdiffcont $y_vss_high [expr {$y_vss_high - ($y_nmirror_top + 0.37)}]

# PMOS mirror, D A A I A A D, units sharing their source strips
set mirror_left 10.8
set unit_map {A A I A A}
set xs [strips [expr {$mirror_left + 11.34}] 12 1.6]
device pfet [expr {$mirror_left + 0.945}] $y_pmirror {w 22 l 1.6 nf 1 topc 0 botc 1}
device pfet [expr {$mirror_left + 21.735}] $y_pmirror {w 22 l 1.6 nf 1 topc 0 botc 1}
for {set unit 0} {$unit < 5} {incr unit} {
    device pfet [lindex $xs [expr {2 * $unit + 2}]] $y_pmirror {w 22 l 1.6 nf 2 topc 0 botc 1}
}
set top [expr {$y_pmirror + 11.0}]
set bottom [expr {$y_pmirror - 11.0}]
set y_gate [expr {$bottom - 0.32}]
foreach k {0 1 3 5 7 9 11 12} {
    vertical metal1 [lindex $xs $k] $top [expr {$y_vddh_high - 0.25}] 0.23
}
for {set unit 0} {$unit < 5} {incr unit} {
    set x [lindex $xs [expr {2 * $unit + 2}]]
    if {[lindex $unit_map $unit] eq "I"} {on_track DI $y_di $x} else {on_track DA_low $y_da_low $x}
}
horizontal metal1 $y_gate [expr {[lindex $xs 1] + 0.165}] [expr {[lindex $xs 11] - 0.165}] 0.23

# dummies: gate and both strips to VDDH, down to the lower rail
foreach {outer inner} {0 1 12 11} {
    set x_outer [lindex $xs $outer]
    set x_inner [lindex $xs $inner]
    set sign [expr {$inner > $outer ? 1 : -1}]
    set x_edge [expr {$x_inner - $sign * 0.165}]
    set x_out [expr {$x_outer - $sign * 0.115}]
    rect metal1 [expr {min($x_out, $x_edge)}] [expr {$y_vddh_low + 0.25}] [expr {max($x_out, $x_edge)}] [expr {$y_gate + 0.115}]
    vertical metal1 $x_outer [expr {$y_vddh_low + 0.25}] $bottom 0.23
}

# IDAC from the south edge to the mirror gates and the input cascode
set y_idac [expr {$y_gate}]
via1 $x_idac $y_idac
vertical metal2 $x_idac 0 $y_idac 0.4
reach IDAC $y_idac $x_idac

# input cascode MPCI, drain down to IDAC, sources to DI, gate to VPC
set x_mpci 8.8
set y_mpci 8.05
device pfet $x_mpci $y_mpci {w 10 l 0.5 nf 2 topc 1 botc 0}
lassign [strips $x_mpci 2 0.5] a b c
vertical metal1 $b $y_idac [expr {$y_mpci - 5.0}] 0.23
on_track IDAC $y_idac $b
on_track DI $y_di $a
on_track DI $y_di $c
set y_top_gate [expr {$y_mpci + 5.32}]
horizontal metal1 $y_top_gate [expr {$a + 0.165}] [expr {$c - 0.165}] 0.23
via1 8.5 $y_top_gate
via2 8.5 $y_top_gate

# level drop MPX, gate and drains to GN, sources to GX
set x_mpx 5.0
set y_mpx 19.05
device pfet $x_mpx $y_mpx {w 10 l 0.5 nf 4 topc 0 botc 1}
set xs [strips $x_mpx 4 0.5]
foreach k {1 3} {on_track GN $y_gn [lindex $xs $k]}
foreach k {0 2 4} {on_track GX_low $y_gx_low [lindex $xs $k]}
set y_bottom_gate [expr {$y_mpx - 5.32}]
horizontal metal1 $y_bottom_gate [expr {[lindex $xs 0] + 0.165}] [expr {[lindex $xs 4] - 0.165}] 0.23
via1 $x_mpx $y_bottom_gate
vertical metal2 $x_mpx $y_bottom_gate $y_gn
set y_da [expr {$y_p_top - 3.2}]
set y_gx [expr {$y_p_top - 2.4}]
set y_elec_p [expr {$y_p_top - 1.6}]
riser $x_mpx $y_gx_low $y_gx

# DA from the mirror to the steering cascodes
riser 29.7 $y_da_low $y_da

# steering cascodes, MPCE[3:0] then MPCN[3:0], five 4 um fingers each
# Even strips are DA, odd strips the drains: ELEC west of strip 20, GX east of it.
set y_cascode [expr {$y_p_top - 2.0}]
set xs [strips 17.0 40 0.5]
for {set unit 0} {$unit < 8} {incr unit} {
    device pfet [expr {[lindex $xs [expr {5 * $unit + 2}]] + 0.395}] $y_cascode {w 4 l 0.5 nf 5 topc 1 botc 0}
}
for {set k 0} {$k <= 40} {incr k 2} {on_track DA $y_da [lindex $xs $k]}
for {set k 1} {$k < 20} {incr k 2} {on_track ELEC_P $y_elec_p [lindex $xs $k]}
for {set k 21} {$k < 40} {incr k 2} {on_track GX $y_gx [lindex $xs $k]}
reach DA $y_da 29.7
reach GX $y_gx $x_mpx
reach ELEC_P $y_elec_p $x_elec
set y_top_gate [expr {$y_p_top + 0.32}]
horizontal metal1 $y_top_gate [expr {[lindex $xs 0] + 0.165}] [expr {[lindex $xs 20] - 0.165}] 0.23
horizontal metal1 $y_top_gate [expr {[lindex $xs 20] + 0.165}] [expr {[lindex $xs 40] - 0.165}] 0.23
foreach {k net} {16 GA 34 GS} {
    set x [expr {[lindex $xs $k] + 0.395}]
    set y [dict get $channel $net]
    vertical metal1 $x $y_top_gate $y
    on_track $net $y $x
}

# PMOS gate switches and off pulls, west of MPCI and under MPX
# Each net leaves on metal 2 at its own height to a metal 3 riser, and every gate goes to the
# riser of its control pin, which comes down to here from the north edge.
set y_switch 5.45
foreach x {0.9 2.7 4.5 6.3} {
    device pfet $x $y_switch {w 6 l 0.5 nf 1 topc 1 botc 0}
}
set y_pull_a 10.1
set y_pull_b 11.8
foreach y [list $y_pull_a $y_pull_b] {
    device pfet 3.6 $y {w 0.42 l 4 nf 1 topc 1 botc 0}
}
lassign [strips 3.6 1 4] pull_drain pull_source

# terminal nets: strips at one height each, across to the net's riser
set riser_x {VPC 8.5 VNC 7.2 GA 1.1 GS 0.45 GK 7.85 GD 3.7}
foreach {net y strips} {
    VPC 2.9 {0.505 2.305}
    VNC 3.5 {4.105 5.905}
    GD 4.4 {4.895}
    GK 5.2 {6.695}
    GA 6.0 {3.095}
    GS 6.8 {1.295}
} {
    set x_riser [dict get $riser_x $net]
    set x_all [concat $strips $x_riser]
    horizontal metal2 $y [expr {[tcl::mathfunc::min {*}$x_all] - 0.16}] [expr {[tcl::mathfunc::max {*}$x_all] + 0.16}] 0.26
    foreach x $strips {via1 $x $y}
    set y_channel [dict get $channel $net]
    riser $x_riser $y $y_channel
    reach $net $y_channel $x_riser
}

# off pull drains to GA and GS, sources across to the mirror's VDDH dummy strip
foreach {y net} [list $y_pull_a GA $y_pull_b GS] {
    set x_riser [dict get $riser_x $net]
    via1 $pull_drain $y
    horizontal metal2 $y $x_riser $pull_drain 0.26
    via2 $x_riser $y
    via1 $pull_source $y
    via1 10.8 $y
    horizontal metal2 $y $pull_source 10.8 0.26
}

# gates to the control pin risers, each jog at its own height
# MSDP's jog must pass below the off pulls, whose gate contact metal runs along the whole 4 um gate.
set y_contact [expr {$y_switch + 3.32}]
vertical metal1 2.7 $y_contact [expr {$y_contact + 0.43}]
vertical metal1 4.5 $y_contact [expr {$y_contact + 0.86}]
set pin_low [dict create]
foreach {x_gate y_gate x_pin net} [list \
    0.9 $y_contact 2.2 ANOD_H \
    6.3 $y_contact 14.98 CATH_HB \
    2.7 [expr {$y_contact + 0.43}] 6.4 ANOD_HB \
    4.5 [expr {$y_contact + 0.86}] 10.78 CATH_H \
    3.6 [expr {$y_pull_a + 0.53}] 2.2 ANOD_H \
    3.6 [expr {$y_pull_b + 0.53}] 6.4 ANOD_HB] {
    via1 $x_gate $y_gate
    horizontal metal2 $y_gate [expr {min($x_gate, $x_pin)}] [expr {max($x_gate, $x_pin)}] 0.26
    via2 $x_pin $y_gate
    if {![dict exists $pin_low $net] || $y_gate < [dict get $pin_low $net]} {dict set pin_low $net $y_gate}
}

# NMOS gate switches, each gate on its control pin's riser
set y_switch [expr {$y_n_bottom + 3.0}]
set y_contact [expr {$y_switch + 3.275}]
foreach {x drain source gate} {
    2.2 GA VPC ANOD_H
    6.4 GS VPC ANOD_HB
    10.78 GK VNC CATH_H
    12.5 GD VNC CATH_HB
} {
    device nfet $x $y_switch {w 6 l 0.5 nf 1 topc 1 botc 0}
    foreach strip [strips $x 1 0.5] net [list $drain $source] {
        set y [dict get $channel $net]
        vertical metal1 $strip $y $y_n_bottom 0.23
        on_track $net $y $strip
    }
    via1 $x $y_contact
    set x_pin [dict get $pins $gate]
    if {$x_pin != $x} {horizontal metal2 $y_contact $x $x_pin 0.28}
    via2 $x_pin $y_contact
}

# NMOS cascodes: MNCI[3:0], then MNCE and MNCD pairs sharing SK, two 5 um fingers each
set y_cascode [expr {$y_n_bottom + 2.5}]
set y_bottom_gate [expr {$y_n_bottom - 0.275}]
set y_elec_n [expr {$y_n_bottom + 0.7}]
set y_sk_n [expr {$y_n_bottom + 1.5}]
set y_vddh_n [expr {$y_n_bottom + 2.3}]
set y_gn_n [expr {$y_n_bottom + 3.1}]
set y_sn_n [expr {$y_n_bottom + 3.9}]
set xs [strips 16.76 8 0.5]
for {set unit 0} {$unit < 4} {incr unit} {
    device nfet [lindex $xs [expr {2 * $unit + 1}]] $y_cascode {w 5 l 0.5 nf 2 topc 0 botc 1}
}
foreach k {0 2 4 6 8} {on_track GN_N $y_gn_n [lindex $xs $k]}
foreach k {1 3 5 7} {on_track SN_N $y_sn_n [lindex $xs $k]}
horizontal metal1 $y_bottom_gate [expr {[lindex $xs 0] + 0.165}] [expr {[lindex $xs 8] - 0.165}] 0.23
set x [expr {[lindex $xs 4] + 0.395}]
vertical metal1 $x [dict get $channel VNC] $y_bottom_gate
on_track VNC [dict get $channel VNC] $x

# pair strips: SK ELEC SK VDDH SK, MNCE[k] on the ELEC strip and MNCD[k] on the VDDH strip
set xs [strips 27.03 16 0.5]
set drain_tracks [list ELEC_N $y_elec_n VDDH_N $y_vddh_n]
for {set pair 0} {$pair < 4} {incr pair} {
    set first [expr {4 * $pair}]
    foreach {offset net track} {1 GK ELEC_N 3 GD VDDH_N} {
        set x [lindex $xs [expr {$first + $offset}]]
        device nfet $x $y_cascode {w 5 l 0.5 nf 2 topc 0 botc 1}
        on_track $track [dict get $drain_tracks $track] $x
        set left [lindex $xs [expr {$first + $offset - 1}]]
        set right [lindex $xs [expr {$first + $offset + 1}]]
        horizontal metal1 $y_bottom_gate [expr {$left + 0.165}] [expr {$right - 0.165}] 0.23
        set y [dict get $channel $net]
        vertical metal1 $x $y $y_bottom_gate
        on_track $net $y $x
    }
}
for {set k 0} {$k <= 16} {incr k 2} {on_track SK_N $y_sk_n [lindex $xs $k]}
riser $x_elec $y_elec_p $y_elec_n
reach ELEC_N $y_elec_n $x_elec
via1 33.9 $y_vddh_high
riser 33.9 $y_vddh_high $y_vddh_n
reach VDDH_N $y_vddh_n 33.9

# NMOS off pulls over the cascodes, source strip up to the VSS rail, drain down on metal 3 past
# the cascodes
foreach {x drain gate} {16.6 GK CATH_HB 24.8 GD CATH_H} {
    device nfet $x $y_n_pull {w 0.42 l 4 nf 1 topc 0 botc 1}
    lassign [strips $x 1 4] west east
    if {$drain eq "GK"} {lassign [list $west $east] source strip} else {lassign [list $east $west] source strip}
    vertical metal1 $source $y_n_pull [expr {$y_vss_low - 0.25}] 0.23
    set y [dict get $channel $drain]
    via1 $strip $y_n_pull
    riser $strip $y_n_pull $y
    reach $drain $y $strip
}

# off pull gates to the control pin risers, CATH_H under the MSKD pull, CATH_HB on the MSDN jog
set y_pull_gate [expr {$y_n_pull - 0.485}]
via1 24.8 $y_pull_gate
horizontal metal2 $y_pull_gate 10.78 24.8 0.26
via2 10.78 $y_pull_gate
vertical metal1 16.6 $y_pull_gate $y_contact
via1 16.6 $y_contact
horizontal metal2 $y_contact 14.98 16.6 0.28

# NMOS mirror, one row of D, eight single-finger units and D, sharing their strips
# M is an MND diode unit, K an MNK output unit; pairs of units share a drain strip.
set nmirror_left 1.21
set map {M M K K K K M M}
set xs [strips [expr {$nmirror_left + 15.95}] 10 2.9]
set bottom $y_nmirror_bottom
set top [expr {$bottom + 17.4}]
set y [expr {$bottom + 8.7}]
set y_gate [expr {$bottom - 0.275}]
set y_sn [expr {$bottom + 0.7}]
set y_sk [expr {$bottom + 1.5}]
for {set gate 0} {$gate < 10} {incr gate} {
    device nfet [expr {[lindex $xs $gate] + 1.595}] $y {w 17.4 l 2.9 nf 1 topc 0 botc 1}
}
foreach k {2 4 6 8} {
    if {[lindex $map [expr {$k - 1}]] eq "M"} {on_track SN $y_sn [lindex $xs $k]} else {on_track SK $y_sk [lindex $xs $k]}
}
foreach k {0 1 3 5 7 9 10} {
    vertical metal1 [lindex $xs $k] $top [expr {$y_vss_high - 0.25}] 0.23
}
horizontal metal1 $y_gate [expr {[lindex $xs 1] + 0.165}] [expr {[lindex $xs 9] - 0.165}] 0.23
foreach {outer inner} {0 1 10 9} {
    set x_outer [lindex $xs $outer]
    set x_inner [lindex $xs $inner]
    set sign [expr {$inner > $outer ? 1 : -1}]
    set x_edge [expr {$x_inner - $sign * 0.165}]
    set x_out [expr {$x_outer - $sign * 0.115}]
    rect metal1 [expr {min($x_out, $x_edge)}] [expr {$y_vss_low + 0.25}] [expr {max($x_out, $x_edge)}] [expr {$y_gate + 0.115}]
    vertical metal1 $x_outer [expr {$y_vss_low + 0.25}] $bottom 0.23
}
via1 19.6 $y_gate
reach SN $y_sn 22.0
reach SK $y_sk 27.0

# GN from the level drop to the mirror gates and the diode cascodes
riser 19.6 $y_gn $y_gate
reach GN $y_gn 19.6
via2 19.6 $y_gn_n
reach GN_N $y_gn_n 19.6

# SN and SK from the mirror down to the cascodes
riser 22.0 $y_sn_n $y_sn
reach SN_N $y_sn_n 22.0
riser 27.0 $y_sk_n $y_sk
reach SK_N $y_sk_n 27.0

# pins: the four gate controls down to the PMOS switches, ELEC up from the NMOS cascodes
foreach {net x} $pins {
    riser $x [dict get $pin_low $net] $y_pin
    if {[dict exists $channel $net]} {
        via2 $x [dict get $channel $net]
        reach $net [dict get $channel $net] $x
    }
    vertical metal2 $x [expr {$y_pin - 0.2}] $height 0.4
}
riser $x_elec $y_elec_n $y_pin
vertical metal2 $x_elec [expr {$y_pin - 0.2}] $height 0.4

# metal 2 tracks, VPC and VNC over the whole width
foreach name [array names track_y] {
    if {$name in {VPC VNC}} {
        horizontal metal2 $track_y($name) 0 $width 0.28
    } else {
        horizontal metal2 $track_y($name) [expr {$track_low($name) - 0.3}] [expr {$track_high($name) + 0.3}] 0.28
    }
}

# The GDS holds one flat cell, so none of the generator's cell names, which other drawn
# cells share, reaches the chip.
flatten output_driver
load output_driver

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# ports in the schematic's order
set index 1
port_label VDDH metal1 0 [expr {$y_vddh_low - 0.25}] 0.5 [expr {$y_vddh_low + 0.25}] $index
incr index
port_label VSS metal1 0 [expr {$y_vss_low - 0.25}] 0.5 [expr {$y_vss_low + 0.25}] $index
incr index
port_label IDAC metal2 [expr {$x_idac - 0.2}] 0 [expr {$x_idac + 0.2}] 0.3 $index
incr index
foreach name {VPC VNC} {
    set y [dict get $channel $name]
    port_label $name metal2 0 [expr {$y - 0.14}] 0.5 [expr {$y + 0.14}] $index
    incr index
}
foreach {name x} [concat $pins ELEC $x_elec] {
    port_label $name metal2 [expr {$x - 0.2}] [expr {$height - 0.3}] [expr {$x + 0.2}] $height $index
    incr index
}

select top cell
puts [format "driver: width %.2f um, height %.2f um, area %.1f um2" $width $height [expr {$width * $height}]]
drc style drc(full)
drc check
drc catchup
puts "drc errors in output_driver: [drc list count total]"
gds write output_driver

# abutment check, three drivers side by side
load output_driver_row
for {set column 0} {$column < 3} {incr column} {
    getcell output_driver child 0 0 parent [expr {$column * $width}]um 0um
}
select top cell
drc check
drc catchup
puts "drc errors in output_driver_row: [drc list count total]"
quit -noprompt
