# colcore layout: one column group's precharge, mux, write driver and sense amplifier

# Device sizes: kind {type W L fingers}, with W the total over all fingers
array set size {
    pre_bl      {pfet 0.6  0.15 1}
    pre_eq      {pfet 0.42 0.15 1}
    mux_n       {nfet 2    0.15 1}
    mux_p       {pfet 1    0.15 1}
    wr_in_p     {pfet 0.84 0.18 1}
    wr_in_n     {nfet 0.42 0.15 1}
    wr_buf_p    {pfet 1.68 0.18 1}
    wr_buf_n    {nfet 0.84 0.15 1}
    wr_pull_p   {pfet 2    0.18 1}
    wr_pull_n   {nfet 4    0.15 1}
    sa_in       {nfet 4    0.4  1}
    sa_tail     {nfet 1    0.5  1}
    sa_lat_n    {nfet 2    0.3  1}
    sa_lat_p    {pfet 1.5  0.15 1}
    sa_rst      {pfet 0.84 0.15 1}
    sa_finger   {nfet 0.42 0.3  1}
    sa_switch   {nfet 0.42 0.15 1}
    sa_finger_h {nfet 0.42 0.39 1}
    sa_switch_h {nfet 0.42 0.15 1}
    sa_inv_p    {pfet 0.42 0.15 1}
    sa_inv_n    {nfet 0.42 0.15 1}
    en0_p       {pfet 0.84 0.15 1}
    en0_n       {nfet 0.42 0.15 1}
    en1_p       {pfet 1.68 0.15 1}
    en1_n       {nfet 0.84 0.15 1}
    en2_p       {pfet 3.36 0.15 2}
    en2_n       {nfet 1.68 0.15 1}
    en3_p       {pfet 6.72 0.15 4}
    en3_n       {nfet 3.36 0.15 2}
    enh_p       {pfet 0.84 0.15 1}
    enh_n       {nfet 0.42 0.15 1}
}

# Connections: name kind drain gate source (bodies are vss and vdd)
set devices {}
proc device {name kind d g s} {
    lappend ::devices [list $name $kind $d $g $s]
}

for {set i 0} {$i < 4} {incr i} {
    device MPBL$i  pre_bl bl$i  preb vdd
    device MPEQ$i  pre_eq bl$i  preb blb$i
    device MPBLB$i pre_bl blb$i preb vdd
    device MNT$i mux_n bl$i  sel$i  dl
    device MNC$i mux_n blb$i sel$i  dlb
    device MPT$i mux_p bl$i  selb$i dl
    device MPC$i mux_p blb$i selb$i dlb
}

device MPI1    wr_in_p   db   d    vdd
device MNI1    wr_in_n   db   d    vss
device MPI2    wr_buf_p  dt   db   vdd
device MNI2    wr_buf_n  dt   db   vss
device MPE1    wr_in_p   wenb wen  vdd
device MNE1    wr_in_n   wenb wen  vss
device MPE2    wr_buf_p  went wenb vdd
device MNE2    wr_buf_n  went wenb vss
device MPDLD   wr_pull_p pdl  db   vdd
device MPDLE   wr_pull_p dl   wenb pdl
device MNDLE   wr_pull_n dl   went ndl
device MNDLD   wr_pull_n ndl  db   vss
device MPDLBD  wr_pull_p pdlb dt   vdd
device MPDLBE  wr_pull_p dlb  wenb pdlb
device MNDLBE  wr_pull_n dlb  went ndlb
device MNDLBD  wr_pull_n ndlb dt   vss

for {set i 0} {$i < 4} {incr i} {
    device MINP$i sa_in dp dl  tail
    device MINN$i sa_in dn dlb tail
}
device MTAIL   sa_tail  tail sae  vss
device MLATP0  sa_lat_n outn outp dp
device MLATP1  sa_lat_n outn outp dp
device MLATN0  sa_lat_n outp outn dn
device MLATN1  sa_lat_n outp outn dn
device MPLATP  sa_lat_p outn outp vdd
device MPLATN  sa_lat_p outp outn vdd
device MRSTOUTP sa_rst  outp sae  vdd
device MRSTOUTN sa_rst  outn sae  vdd
device MRSTDP  sa_rst   dp   sae  vdd
device MRSTDN  sa_rst   dn   sae  vdd

# Dummies are one finger of their kind with every terminal on vss
foreach name {DIN0 DIN1 DIN2 DIN3 DIN4} {
    device $name sa_in vss vss vss
}
foreach name {DLAT0 DLAT1 DLAT2 DLAT3} {
    device $name sa_lat_n vss vss vss
}

# Trim units: a finger from the tail to its bit's node, switched onto dp or dn
set fingers {0_0 1_0 1_1 2_0 2_1 2_2 2_3 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7}
foreach f $fingers {
    set bit [lindex [split $f _] 0]
    device MFP$f sa_finger xp$bit dl      tail
    device MSP$f sa_switch dp     enp$bit xp$bit
    device MFN$f sa_finger xn$bit dlb     tail
    device MSN$f sa_switch dn     enn$bit xn$bit
}
device MFPH sa_finger_h xph dl   tail
device MSPH sa_switch_h dp  enph xph
device MFNH sa_finger_h xnh dlb  tail
device MSNH sa_switch_h dn  ennh xnh

# Trim decode: an inverter per bit and a NOR of each inverted bit with t4 or t4b
foreach bit {0 1 2 3 4 M} {
    set t [expr {$bit eq "M" ? "tm" : "t$bit"}]
    device MPIT$bit sa_inv_p ${t}b $t vdd
    device MNIT$bit sa_inv_n ${t}b $t vss
}
foreach {en bit side} {enp0 0 t4 enp1 1 t4 enp2 2 t4 enp3 3 t4 enph h t4b
                       enn0 0 t4b enn1 1 t4b enn2 2 t4b enn3 3 t4b ennh h t4} {
    set tb [expr {$bit eq "h" ? "tmb" : "t${bit}b"}]
    device MPA_$en en${bit}_p ${en}_m $tb  vdd
    device MPB_$en en${bit}_p $en     $side ${en}_m
    device MNA_$en en${bit}_n $en     $tb  vss
    device MNB_$en en${bit}_n $en     $side vss
}

# Rows from top to bottom: name type tracks instances
# Instances are device names, NAME.K for finger K, or tap (a substrate or well contact).
# Column rows give the gate x of each instance; the others are centred on the cell.
# Gate and source-drain tracks are given as groups of net patterns that share a track; other nets get one each.
set pitch 3.2
set width [expr {4 * $pitch}]
set rows {}
proc row {name type gate sd instances {xs {}}} {
    lappend ::rows [list $name $type $gate $sd $instances $xs]
}

set instances {}; set xs {}
for {set i 0} {$i < 4} {incr i} {
    lappend instances MPBL$i MPEQ$i MPBLB$i
    set x0 [expr {$i * $pitch}]
    lappend xs [expr {$x0 + 0.545}] [expr {$x0 + 1.6}] [expr {$x0 + 2.655}]
}
row precharge pfet {preb} {{bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3} vdd} $instances $xs

set instances {}; set xs {}
for {set i 0} {$i < 4} {incr i} {
    lappend instances MPT$i MPC$i
    set x0 [expr {$i * $pitch}]
    lappend xs [expr {$x0 + 0.8}] [expr {$x0 + 2.4}]
}
row mux_p pfet {selb0 selb1 selb2 selb3} {{bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3} dl dlb} $instances $xs

set instances {}; set xs {}
for {set i 0} {$i < 4} {incr i} {
    lappend instances MNT$i tap MNC$i tap
    set x0 [expr {$i * $pitch}]
    lappend xs [expr {$x0 + 0.8}] [expr {$x0 + 1.6}] [expr {$x0 + 2.4}] [expr {$x0 + 3.2}]
}
row mux_n nfet {sel0 sel1 sel2 sel3} {{bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3} dl dlb vss} \
    [lrange $instances 0 end-1] [lrange $xs 0 end-1]

row write_p pfet {{d dt}} {{dl dlb} {pdl pdlb}} {MPI1 MPI2 MPE1 MPE2 MPDLD MPDLE MPDLBE MPDLBD}
row write_n nfet {{d dt}} {{dl dlb} {ndl ndlb}} {tap MNI1 MNI2 MNE1 MNE2 MNDLD MNDLE MNDLBE MNDLBD tap}

# Trim decode, an inverter and two NORs per bit
proc fingers {name kind} {
    lassign $::size($kind) type w l n
    if {$n == 1} {return [list $name]}
    set list {}
    for {set k 0} {$k < $n} {incr k} {lappend list $name.$k}
    return $list
}

proc decode {bit inv kind en_p en_n} {
    row decode${bit}_p pfet {} {{*_m} {en??}} [concat MPIT$inv [fingers MPA_$en_p ${kind}_p] [fingers MPB_$en_p ${kind}_p] \
        [fingers MPB_$en_n ${kind}_p] [fingers MPA_$en_n ${kind}_p]]
    row decode${bit}_n nfet {} {{en??}} [concat tap MNIT$inv [fingers MNA_$en_p ${kind}_n] [fingers MNB_$en_p ${kind}_n] \
        [fingers MNB_$en_n ${kind}_n] [fingers MNA_$en_n ${kind}_n] tap]
}

# Amplifier: input pair and latch NMOS are cross quads over two rows, dummies at every row end
# Each pair of rows lists its tracks in mirrored order, so that the two sides see the same wiring.
row latch_p1 pfet {sae {outp outn}} {{dp dn} vdd outn outp} {MRSTDP MPLATP MPLATN MRSTDN}
row latch_p2 pfet {sae} {vdd outp outn} {MRSTOUTP MRSTOUTN}
row latch_n1 nfet {vss outp outn} {vss outn dp dn outp} {tap DLAT0 MLATP0 MLATN0 DLAT1 tap}
row latch_n2 nfet {vss outn outp} {vss outp dn dp outn} {tap DLAT2 MLATN1 MLATP1 DLAT3 tap}
row input_a nfet {vss dl dlb sae} {vss dp tail dn} {tap DIN0 MINP0 MINN0 MTAIL MINN1 MINP1 DIN1 tap}
row input_b nfet {vss dlb dl} {vss dn tail dp} {tap DIN2 MINN2 MINP2 DIN4 MINP3 MINN3 DIN3 tap}

# Trim units, each side the mirror of the other
# Bit 0 and the half unit share the lowest row, where all ten enable spines pass.
proc pairs {name enables list} {
    set left {}; set right {}
    foreach f $list {
        set left [linsert $left 0 MSP$f MFP$f]
        lappend right MFN$f MSN$f
    }
    row $name nfet [concat {{dl dlb}} $enables] {{dp dn} {xp* xn*} tail vss} [concat $left tap $right]
}

pairs trim3a {{enp3 enn3}} {3_0 3_1}
pairs trim3b {{enp3 enn3}} {3_2 3_3}
pairs trim3c {{enp3 enn3}} {3_4 3_5}
pairs trim3d {{enp3 enn3}} {3_6 3_7}
pairs trim2a {{enp2 enn2}} {2_0 2_1}
pairs trim2b {{enp2 enn2}} {2_2 2_3}
pairs trim1 {{enp1 enn1}} {1_0 1_1}
pairs trim0 {{enp0 enn0} {enph ennh}} {0_0 H}

# Static decode below the fingers, away from the switching nets
row decode3_p pfet {} {{*_m} {en??}} [concat MPIT3 [fingers MPA_enp3 en3_p] [fingers MPB_enp3 en3_p]]
row decode3_q pfet {} {{*_m} {en??}} [concat MPIT4 [fingers MPB_enn3 en3_p] [fingers MPA_enn3 en3_p]]
row decode3_n nfet {} {{en??}} [concat tap MNIT3 MNIT4 [fingers MNA_enp3 en3_n] [fingers MNB_enp3 en3_n] \
    [fingers MNB_enn3 en3_n] [fingers MNA_enn3 en3_n] tap]
decode 2 2 en2 enp2 enn2
decode 1 1 en1 enp1 enn1
decode 0 0 en0 enp0 enn0
decode h M enh enph ennh

# Vertical spines: net and x, on a 0.8 um grid that every group repeats
# dp and dn keep one place away from the data lines to limit kickback onto them, and sae has a spine
# on each side so that it couples equally into outp and outn. All sixteen places are taken across the
# lowest trim row, so vdd runs on metal4 over the tail.
array set spine {
    dl 0.4    bl0 1.2   blb0 2.0   bl1 4.4   blb1 5.2   vdd 6.8   vss 6.0
    bl2 7.6   blb2 8.4  bl3 10.8  blb3 11.6  dlb 12.4
    d 2.0     db 2.8    wenb 3.6   went 9.2   dt 10.0    wen 10.8
    dp 2.0    outp 3.6  sae {5.2 7.6}  tail 6.8  outn 9.2  dn 10.8
    xp3 3.6   xp2 3.6   xn3 9.2    xn2 9.2
    enp0 1.2  enp2 2.8  enp1 3.6   enp3 4.4   enph 5.2
    ennh 7.6  enn3 8.4  enn1 9.2   enn2 10.0  enn0 11.6
    t4 0.4    t4b 12.4
}
foreach name {t0 t1 t2 t3 tm} {
    array set spine [list $name 2.0 ${name}b 10.8]
}
array set spine_layer {vdd metal4}

# The bit 3 enables run on up to the latch as static shields between sae and outp, outn. Without them
# sae couples twice as hard into the outputs and the wiring offset reaches -4.8 mV at ff.
array set reach {enp3 latch_p1 enn3 latch_p1}

# Ports in the order of the schematic; these run across the cell to the next group
set ports {bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
           preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd vss}
set across {preb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3}

# Rows drawn as mirror images about the centre line, sources and drains included
proc mirrored {name} {
    foreach pattern {latch_* input_? trim*} {
        if {[string match $pattern $name]} {return 1}
    }
    return 0
}

# Drawing rules (um)
set gap 0.34
set track 0.44

proc ongrid {x} {return [expr {round($x / 0.005) * 0.005}]}
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [ongrid $x1]] [format %.3fum [ongrid $y1]] [format %.3fum [ongrid $x2]] [format %.3fum [ongrid $y2]]
    paint $layer
}

foreach entry $devices {
    lassign $entry name kind d g s
    set device($name) [list $kind $d $g $s]
}

# Finger geometry: type, W, L, diffusion width, drain gate source nets
# The generator draws a finger's diffusion L + 0.58 um long with its contacts 0.145 um from each end.
proc finger {instance} {
    set name [lindex [split $instance .] 0]
    if {![info exists ::device($name)]} {error "no device $name"}
    lassign $::device($name) kind d g s
    lassign $::size($kind) type w l n
    return [list $type [ongrid [expr {double($w) / $n}]] $l [expr {$l + 0.58}] $d $g $s]
}

# Every finger drawn exactly once
set drawn {}
foreach entry $rows {
    foreach instance [lindex $entry 4] {
        if {$instance eq "tap"} continue
        if {[lsearch -exact $drawn $instance] >= 0} {error "$instance is placed twice"}
        lappend drawn $instance
    }
}
foreach entry $devices {
    set name [lindex $entry 0]
    lassign $size([lindex $entry 1]) type w l n
    if {$n == 1 || [string match D* $name]} {set expected [list $name]} else {set expected [fingers $name [lindex $entry 1]]}
    foreach instance $expected {
        if {[lsearch -exact $drawn $instance] < 0} {error "$instance is not placed"}
    }
}

cellname rename (UNNAMED) colcore
load colcore

# Horizontal placement and channel nets
set layout {}
foreach entry $rows {
    lassign $entry name type gate_groups sd_groups instances xs
    set supply [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set items {}
    set total 0.0
    foreach instance $instances {
        if {$instance eq "tap"} {
            lappend items [list tap 0.26]
            set total [expr {$total + 0.26}]
        } else {
            set geometry [finger $instance]
            if {[lindex $geometry 0] ne $type} {error "$instance is not a $type"}
            lappend items [list $instance [lindex $geometry 3] {*}$geometry]
            set total [expr {$total + [lindex $geometry 3]}]
        }
    }
    set total [expr {$total + $gap * ([llength $items] - 1)}]
    set x [ongrid [expr {$width / 2.0 - $total / 2.0}]]
    set placed {}
    set k 0
    foreach item $items {
        set span [lindex $item 1]
        if {$xs ne {}} {set x [ongrid [expr {[lindex $xs $k] - $span / 2.0}]]}
        lappend placed [list $x {*}$item]
        set x [expr {$x + $span + $gap}]
        incr k
    }
    if {[lindex $placed 0 0] < 0 || [lindex $placed end 0] + [lindex $placed end 2] > $width} {
        error "row $name is wider than the cell"
    }

    # Terminals: channel net x
    set terminals {}
    set wmax 0.0
    foreach item $placed {
        lassign $item x instance span kind w l dw d g s
        if {$instance eq "tap"} {
            lappend terminals [list sd $supply [expr {$x + 0.13}] tap]
            continue
        }
        set wmax [expr {max($wmax, $w)}]
        if {[mirrored $name] && $x + $dw / 2.0 > $width / 2.0} {lassign [list $s $d] d s}
        lappend terminals [list gate $g [expr {$x + $dw / 2.0}] $w]
        lappend terminals [list sd $d [expr {$x + 0.145}] $w]
        lappend terminals [list sd $s [expr {$x + $dw - 0.145}] $w]
    }

    # Tracks: declared groups first, then a track for each remaining net
    foreach channel {gate sd} groups [list $gate_groups $sd_groups] {
        set nets {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $channel && [lsearch -exact $nets [lindex $terminal 1]] < 0} {
                lappend nets [lindex $terminal 1]
            }
        }
        set tracks {}
        foreach group $groups {
            set members {}
            foreach net $nets {
                foreach pattern $group {
                    if {[string match $pattern $net]} {lappend members $net; break}
                }
            }
            if {$members ne {}} {
                lappend tracks $members
                foreach net $members {set nets [lsearch -all -inline -exact -not $nets $net]}
            }
        }
        foreach net $nets {lappend tracks [list $net]}
        set channel_tracks($channel) $tracks
    }
    lappend layout [list $name $type $supply $placed $terminals $wmax $channel_tracks(gate) $channel_tracks(sd) $xs]
}

# Vertical placement, from the bottom row up
set ybase 0.0
set placedrows {}
foreach entry [lreverse $layout] {
    lassign $entry name type supply placed terminals wmax gate_tracks sd_tracks xs
    set y0 [ongrid [expr {$ybase + 1.17 + $track * [llength $sd_tracks]}]]
    set gate_y [ongrid [expr {$y0 + $wmax + 0.65}]]
    set top [expr {$gate_y + $track * ([llength $gate_tracks] - 1) + 0.44}]
    lappend placedrows [list {*}$entry $y0 $gate_y]
    puts [format "row %-10s %7.2f to %7.2f um" $name $ybase $top]
    set row_top($name) [expr {$top - 0.44}]
    set ybase $top
}
set height [ongrid $ybase]
set placedrows [lreverse $placedrows]

# Devices, stubs, taps and wells
set segments {}
set previous {}
foreach entry $placedrows {
    lassign $entry name type supply placed terminals wmax gate_tracks sd_tracks xs y0 gate_y
    set explicit [expr {$xs ne {}}]

    foreach item $placed {
        lassign $item x instance span kind w l dw
        if {$instance eq "tap"} continue
        # The generator places a cell by its lower left corner, which lies below the poly end cap and,
        # for a PMOS, outside its own well.
        if {$kind eq "nfet"} {set dx 0.0; set dy 0.13} else {set dx 0.18; set dy 0.31}
        set corner [list [format %.3fum [ongrid [expr {$x - $dx}]]] [format %.3fum [ongrid [expr {$y0 - $dy}]]]]
        box {*}$corner {*}$corner
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 [string map {. _} $instance] \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
            viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100
    }

    # Tap stripe under the row, contacted wherever a supply stub crosses it
    set xmin [expr {[lindex $placed 0 0] - 0.3}]
    set xmax [expr {[lindex $placed end 0] + [lindex $placed end 2] + 0.3}]
    if {$explicit} {set xmin 0.0; set xmax $width}
    set xmin [expr {max($xmin, 0.2)}]; set xmax [expr {min($xmax, $width - 0.2)}]
    set ty [expr {$y0 - 0.61}]
    if {$type eq "nfet"} {set tap psd; set tapc psc} else {set tap nsd; set tapc nsc}
    rect $tap $xmin [expr {$ty - 0.21}] $xmax [expr {$ty + 0.21}]

    foreach channel {gate sd} tracks [list $gate_tracks $sd_tracks] {
        set k 0
        foreach group $tracks {
            if {$channel eq "gate"} {
                set y [expr {$gate_y + $track * $k}]
            } else {
                set y [expr {$y0 - 1.17 - $track * $k}]
            }
            foreach net $group {
                set ys($name,$channel,$net) $y
            }
            incr k
        }
    }

    foreach terminal $terminals {
        lassign $terminal channel net x w
        set y $ys($name,$channel,$net)
        if {$channel eq "gate"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 + $w + 0.3}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } elseif {$w eq "tap"} {
            rect metal1 [expr {$x - 0.13}] [expr {$ty + 0.2}] [expr {$x + 0.13}] [expr {$y - 0.16}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y - 0.16}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$channel eq "sd" && $net eq $supply} {
            rect locali [expr {$x - 0.085}] [expr {$ty - 0.165}] [expr {$x + 0.085}] [expr {$ty + 0.165}]
            rect $tapc [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
            rect viali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
        }
        lappend segments [list $net $y $x $name $channel]
    }

    if {$type eq "pfet"} {
        set well [list [expr {max($xmin - 0.2, 0.0)}] [expr {$y0 - 1.02}] [expr {min($xmax + 0.2, $width)}] [expr {$y0 + $wmax + 0.5}]]
        rect nwell {*}$well
        if {$previous ne {}} {
            rect nwell [expr {max([lindex $well 0], [lindex $previous 0])}] [lindex $well 3] \
                [expr {min([lindex $well 2], [lindex $previous 2])}] [lindex $previous 1]
        }
        set previous $well
    } else {
        set previous {}
    }
}

# Channel tracks on m2, each reaching its net's spine
foreach segment $segments {
    lassign $segment net y x row channel
    set key $row,$channel,$net
    lappend track_x($key) $x
    set track_y($key) $y
    set track_net($key) $net
}
foreach key [array names track_x] {
    set net $track_net($key)
    set xs $track_x($key)
    if {[info exists spine($net)]} {lappend xs {*}$spine($net)}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[lsearch -exact $across $net] >= 0} {set x1 0.0; set x2 $width}
    set extent($key) [list $x1 $x2]
    set y $track_y($key)
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    lappend net_tracks($net) $key
}

# Nets that share a track must keep apart
foreach key [array names extent] {
    lassign [split $key ,] row channel net
    foreach other [array names extent "$row,$channel,*"] {
        if {$other eq $key || $track_y($other) != $track_y($key)} continue
        lassign $extent($key) a1 a2
        lassign $extent($other) b1 b2
        if {$a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {error "$key and $other collide"}
    }
}

# Spines on m3
foreach net [array names net_tracks] {
    set keys $net_tracks($net)
    if {![info exists spine($net)]} {
        if {[llength $keys] > 1} {error "$net spans [llength $keys] channels and has no spine"}
        continue
    }
    set layer metal3
    if {[info exists spine_layer($net)]} {set layer $spine_layer($net)}
    set half [expr {$layer eq "metal4" ? 0.2 : 0.19}]
    foreach x $spine($net) {
        set ylist {}
        foreach key $keys {
            set y $track_y($key)
            lappend ylist $y
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            if {$layer eq "metal4"} {
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ylist] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ylist] + 0.2}]
        if {[info exists reach($net)]} {set y2 [expr {max($y2, $row_top($reach($net)) + 0.2)}]}
        if {[string match bl* $net]} {set y2 $height}
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    set spine_top($net) [list $y2 $layer]
}

# Port labels
set index 0
foreach net $ports {
    incr index
    if {[info exists spine_top($net)]} {
        set x [lindex $spine($net) 0]
        lassign $spine_top($net) y layer
        box [format %.3fum [expr {$x - 0.19}]] [format %.3fum [expr {$y - 0.3}]] [format %.3fum [expr {$x + 0.19}]] [format %.3fum $y]
        label $net c $layer
    } else {
        set key [lindex $net_tracks($net) 0]
        lassign $extent($key) x1 x2
        set y $track_y($key)
        box [format %.3fum $x1] [format %.3fum [expr {$y - 0.14}]] [format %.3fum [expr {$x1 + 0.3}]] [format %.3fum [expr {$y + 0.14}]]
        label $net c metal2
    }
    port make $index
}

select top cell
puts "colcore: [format %.2f $width] x [format %.2f $height] um"
if {[info exists ::env(COLCORE_GDS)]} {
    gds write $::env(COLCORE_GDS)
    quit -noprompt
}
