# colcore layout: one column group's precharge, mux, write driver and sense amplifier

# Device sizes: kind {type W L fingers}, with W the total over all fingers
array set size {
    pre_bl      {pfet 0.6  0.15 1}
    pre_eq      {pfet 0.42 0.15 1}
    mux_n       {nfet 2    0.15 1}
    mux_p       {pfet 2    0.15 1}
    wr_in_p     {pfet 0.84 0.18 1}
    wr_in_n     {nfet 0.42 0.15 1}
    wr_buf_p    {pfet 1.68 0.18 1}
    wr_buf_n    {nfet 0.84 0.15 1}
    wr_pull_p   {pfet 2    0.18 2}
    wr_pull_n   {nfet 4    0.15 2}
    sa_in       {nfet 4    0.4  2}
    sa_in_dummy {nfet 2    0.4  1}
    sa_tail     {nfet 1    0.5  1}
    sa_lat_n    {nfet 2    0.3  1}
    sa_lat_p    {pfet 1.5  0.15 1}
    sa_rst      {pfet 0.84 0.15 1}
    sa_rst_tail {pfet 0.42 0.15 1}
    sa_finger   {nfet 0.42 0.4  1}
    sa_finger2  {nfet 0.84 0.4  2}
    sa_finger4  {nfet 1.68 0.4  4}
    sa_finger8  {nfet 3.36 0.4  8}
    sa_switch   {nfet 0.42 0.15 1}
    sa_switch2  {nfet 0.84 0.15 2}
    sa_switch4  {nfet 1.68 0.15 4}
    sa_switch8  {nfet 3.36 0.15 8}
    sa_finger_h {nfet 0.42 0.6  1}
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
}

# Mux devices of columns 0 and 1, and of 2 and 3, abut on shared data line contacts
foreach i {0 1 2 3} {
    set near [expr {$i % 2 ? "dl" : "bl$i"}]
    set far [expr {$i % 2 ? "bl$i" : "dl"}]
    device MNT$i mux_n $near sel$i $far
    device MPT$i mux_p $near selb$i $far
    set near [expr {$i % 2 ? "dlb" : "blb$i"}]
    set far [expr {$i % 2 ? "blb$i" : "dlb"}]
    device MNC$i mux_n $near sel$i $far
    device MPC$i mux_p $near selb$i $far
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
device MPDLE   wr_pull_p pdl  wenb dl
device MNDLE   wr_pull_n ndl  went dl
device MNDLD   wr_pull_n ndl  db   vss
device MPDLBD  wr_pull_p pdlb dt   vdd
device MPDLBE  wr_pull_p pdlb wenb dlb
device MNDLBE  wr_pull_n ndlb went dlb
device MNDLBD  wr_pull_n ndlb dt   vss

for {set i 0} {$i < 4} {incr i} {
    device MINP$i sa_in tail dl  dp
    device MINN$i sa_in tail dlb dn
}
device MTAIL   sa_tail  tail sae  vss
device MLATP0  sa_lat_n outn outp dp
device MLATP1  sa_lat_n outn outp dp
device MLATN0  sa_lat_n outp outn dn
device MLATN1  sa_lat_n outp outn dn
device MPLATP  sa_lat_p outn outp vdd
device MPLATN  sa_lat_p outp outn vdd
device MRSTOUTP sa_rst  vdd  sae  outp
device MRSTOUTN sa_rst  vdd  sae  outn
device MRSTDP  sa_rst   dp   sae  vdd
device MRSTDN  sa_rst   dn   sae  vdd
device MRSTTAIL0 sa_rst_tail tail sae vdd
device MRSTTAIL1 sa_rst_tail tail sae vdd

# Dummies are one finger of their kind with every terminal on vss
foreach name {DIN0 DIN1 DIN2 DIN3 DIN4} {
    device $name sa_in_dummy vss vss vss
}
foreach name {DLAT0 DLAT1 DLAT2 DLAT3} {
    device $name sa_lat_n vss vss vss
}

# Trim units: the fingers of one bit on one side are one device, and so are their switches
# The first terminal is the left end of a device, which sets the nets that meet where devices abut.
foreach {bit kind} {3 8 2 4 1 2 0 {}} {
    set first [expr {$bit eq "0" || $bit eq "3"}]
    foreach side {p n} data {dl dlb} {
        set letter [string toupper $side]
        if {$first} {
            device MF$letter$bit sa_finger$kind x$side$bit $data tail
            device MS$letter$bit sa_switch$kind x$side$bit en$side$bit d$side
        } else {
            device MF$letter$bit sa_finger$kind tail $data x$side$bit
            device MS$letter$bit sa_switch$kind d$side en$side$bit x$side$bit
        }
    }
}
device MFPH sa_finger_h tail dl  xph
device MSPH sa_switch_h dp   enph xph
device MFNH sa_finger_h tail dlb xnh
device MSNH sa_switch_h dn   ennh xnh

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
foreach i {0 2} {
    lappend instances MPT$i = MPT[expr {$i + 1}] MPC$i = MPC[expr {$i + 1}]
    set x0 [expr {$i * $pitch}]
    lappend xs [expr {$x0 + 2.515}] [expr {$x0 + 3.085}] [expr {$x0 + 4.315}] [expr {$x0 + 4.885}]
}
row mux_p pfet {selb0 selb1 selb2 selb3} {{bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3} dl dlb} $instances $xs

set instances {tap}; set xs {1.4}
foreach i {0 2} {
    lappend instances MNT$i = MNT[expr {$i + 1}] MNC$i = MNC[expr {$i + 1}] tap
    set x0 [expr {$i * $pitch}]
    lappend xs [expr {$x0 + 2.515}] [expr {$x0 + 3.085}] [expr {$x0 + 4.315}] [expr {$x0 + 4.885}] \
        [expr {$x0 + ($i ? 5.8 : 6.4)}]
}
row mux_n nfet {sel0 sel1 sel2 sel3} {{bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3} dl dlb vss} $instances $xs

# Write driver: the NMOS row is flipped onto a source-drain channel shared with the PMOS row, and both
# rows sit on the same columns, so that stubs from above and below meet only on their own nets.
set xs {1.64 2.78 4.25 5.6 7.2 8.55 10.02 11.16}
row write_p pfet {{d dt}} {vdd {pdl pdlb} {dl dlb}} {MPDLE = MPDLD MPI1 MPI2 MPE1 MPE2 MPDLBD = MPDLBE} $xs
row write_n nfet {{d dt}} {vss {ndl ndlb} {dl dlb}} {tap MNDLE = MNDLD MNI1 MNI2 MNE1 MNE2 MNDLBD = MNDLBE tap} \
    [concat 0.45 $xs 12.35]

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
# The latch PMOS share one abutted row next to the tail device, which keeps sae short. In both input
# rows dl and dlb take the tracks nearest the devices, so that sae never runs beside one data line only.
# The outputs' tracks in latch_n1 span the centre and those in latch_n2 do not, so each row's vss track
# has a long output track beside it in one channel and a short one in the other: outp in the gate
# channel of latch_n2 and the source-drain channel of latch_n1, outn in the other two. dlb is the
# nearer data line to sae in input_a, because the tail device sits between two dlb devices and that
# coupling (about 0.08 fF) is not in the tracks. The tail resets sit at the ends of latch_p with tail on
# their outer contacts, away from dp and dn.
row latch_n1 nfet {vss outn outp} {vss outn dp dn outp} {tap DLAT0 MLATP0 MLATN0 DLAT1 tap}
row latch_n2 nfet {vss outp outn} {vss outp dn dp outn} {tap DLAT2 MLATN1 MLATP1 DLAT3 tap}
row latch_p pfet {outp sae outn} {vdd {outp outn} {dp dn}} {MRSTTAIL0 MRSTDP = MRSTOUTP MPLATN = MPLATP MRSTOUTN = MRSTDN MRSTTAIL1}
row input_a nfet {dlb dl vss sae} {tail vss dp dn} {tap DIN0 MINP0 = MINN0 MTAIL MINN1 = MINP1 DIN1 tap}
row input_b nfet {dl dlb vss} {tail vss dn dp} {tap DIN2 MINN2 = MINP2 DIN4 MINP3 = MINN3 DIN3 tap}

# Trim block in four rows, each side the mirror of the other
# The bit 3 fingers and the other switches are flipped, gates down. The two finger rows then face each
# other on the data lines, which end halfway down the block, and each finger row shares its source-drain
# channel with its switches, so the bit nodes never leave it. Within a row the devices of a side abut on
# shared tail or dp contacts (=). At L 0.4 the fingers of bits 2, 1 and 0 and the half unit only fit in
# one row without a centre tap, so trim_f2 and trim_s2 have none and rely on the taps of the rows beside
# them. The half unit's switch keeps its gap, which keeps the bit nodes of the two rows apart.
proc trim {name gate sd devices {centre tap}} {
    set left {}; set right {}
    foreach device $devices {
        set left [linsert $left 0 [string map {N P} $device]]
        lappend right $device
    }
    row $name nfet $gate $sd [concat $left $centre $right]
}
trim trim_s1 {{enp3 enn3}} {{dp dn} vss {x*}} {MSN3}
trim trim_f1 {{dl dlb}} {tail {x*} vss} {MFN3}
trim trim_f2 {{dl dlb}} {tail vss {x*}} {MFNH = MFN1 = MFN2 = MFN0} {}
trim trim_s2 {{enph ennh} {enp1 enn1} {enp2 enn2} {enp0 enn0}} {{dp dn} vss {x*}} {MSNH MSN1 = MSN2 = MSN0} {}

# Flipped rows have their gates below, and each pair here shares the channel between its rows
set flipped {mux_n write_n trim_f1 trim_s2}
set shared {{mux_p mux_n} {write_p write_n} {trim_s1 trim_f1} {trim_f1 trim_f2} {trim_f2 trim_s2}}

# The gates of the two finger rows do not line up, so each keeps its own tracks in the channel between them
set stacked {{trim_f1 trim_f2}}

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
# on each side so that it couples equally into outp and outn. sae takes the places of enp3 and enn3
# above the trim block, because tail runs up to its resets in latch_p. tail has one on each side, in
# the places that enph and ennh leave above the decode: with one spine right of the centre, dn, dlb
# and the x-nodes of the n side carried 0.16, 0.04 and 0.07 fF more to tail than their twins. All sixteen places are taken across the
# trim rows, so vdd runs on metal4 over the vss spine and lands at 6.8 um, clear of the tail below.
# The data lines run on metal4 as well, further from the tracks they cross on their way down.
array set spine {
    dl 0.4    bl0 1.2   blb0 2.0   bl1 4.4   blb1 5.2   vdd 6.0   vss 6.0
    bl2 7.6   blb2 8.4  bl3 10.8  blb3 11.6  dlb 12.4
    d 2.0     db 2.8    wenb 3.6   went 9.2   dt 10.0    wen 10.8
    dp 2.0    outp 3.6  sae {4.4 8.4}  tail {5.2 7.6}  outn 9.2  dn 10.8
    enp0 1.2  enp2 2.8  enp1 3.6   enp3 4.4   enph 5.2
    ennh 7.6  enn3 8.4  enn1 9.2   enn2 10.0  enn0 11.6
    t4 0.4    t4b 12.4
}
foreach name {t0 t1 t2 t3 tm} {
    array set spine [list $name 2.0 ${name}b 10.8]
}
array set spine_layer {vdd metal4 dl metal4 dlb metal4}
array set landing {vdd 6.8}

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
set shared_track 0.48

proc ongrid {x} {return [expr {round($x / 0.005) * 0.005}]}
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [ongrid $x1]] [format %.3fum [ongrid $y1]] [format %.3fum [ongrid $x2]] [format %.3fum [ongrid $y2]]
    paint $layer
}

foreach entry $devices {
    lassign $entry name kind d g s
    set device($name) [list $kind $d $g $s]
}


# Device geometry: type, W per finger, L, fingers, half gate pitch, width, drain gate source
# The generator draws the diffusion 0.29 um past each gate with its contacts 0.145 um from the ends.
# Short gates drawn in several fingers or abutted are spaced as 0.28 um gates, because their poly
# contact heads would otherwise sit closer than the poly spacing.
array set stretched {sa_switch 1 sa_switch_h 1 wr_pull_p 1 wr_pull_n 1 sa_rst 1 sa_rst_tail 1 sa_lat_p 1 mux_n 1 mux_p 1}
proc geometry {instance} {
    set name [lindex [split $instance .] 0]
    if {![info exists ::device($name)]} {error "no device $name"}
    lassign $::device($name) kind d g s
    lassign $::size($kind) type w l n
    set nf [expr {$instance eq $name ? $n : 1}]
    set half [expr {$l / 2.0}]
    if {$l < 0.26 && ($nf > 1 || [info exists ::stretched($kind)])} {set half 0.14}
    set span [expr {$nf * (2 * $half + 0.29) + 0.29}]
    return [list $type [ongrid [expr {double($w) / $n}]] $l $nf $half $span $d $g $s]
}

# Every finger drawn exactly once, either alone (NAME.K) or in its device (NAME)
set drawn {}
foreach entry $rows {
    foreach instance [lindex $entry 4] {
        if {$instance in {tap =}} continue
        if {$instance in $drawn} {error "$instance is placed twice"}
        lappend drawn $instance
    }
}
foreach entry $devices {
    set name [lindex $entry 0]
    set kind [lindex $entry 1]
    if {$name in $drawn} continue
    foreach instance [fingers $name $kind] {
        if {$instance ni $drawn} {error "$instance is not placed"}
    }
}

cellname rename (UNNAMED) colcore
load colcore

# Horizontal placement and channel nets
set layout {}
foreach entry $rows {
    lassign $entry name type gate_groups sd_groups instances xs
    set supply [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set flip [expr {$name in $flipped}]
    if {$flip && $type ne "nfet"} {error "row $name: only NMOS rows can be flipped"}

    # Items: tap or device, and the overlap with the item before
    set items {}
    set total 0.0
    set overlap 0.0
    foreach instance $instances {
        if {$instance eq "="} {
            set overlap 0.29
            continue
        }
        if {$instance eq "tap"} {
            set item [list tap 0.26]
        } else {
            set geometry [geometry $instance]
            if {[lindex $geometry 0] ne $type} {error "$instance is not a $type"}
            set item [list $instance [lindex $geometry 5] {*}$geometry]
        }
        if {$items ne {}} {set total [expr {$total + $gap}]}
        if {$overlap > 0} {set total [expr {$total - $gap - $overlap}]}
        lappend items [list {*}$item $overlap]
        set total [expr {$total + [lindex $item 1]}]
        set overlap 0.0
    }
    set x [ongrid [expr {$width / 2.0 - $total / 2.0}]]
    set placed {}
    set k 0
    foreach item $items {
        set span [lindex $item 1]
        set overlap [lindex $item end]
        if {$overlap > 0} {set x [expr {$x - $gap - $overlap}]}
        if {$xs ne {}} {set x [ongrid [expr {[lindex $xs $k] - $span / 2.0}]]}
        lappend placed [list $x {*}[lrange $item 0 end-1] $overlap]
        set x [expr {$x + $span + $gap}]
        incr k
    }
    if {[lindex $placed 0 0] < 0 || [lindex $placed end 0] + [lindex $placed end 2] > $width} {
        error "row $name is wider than the cell"
    }

    # Terminals: channel net x W, one gate per finger and one per contact
    set terminals {}
    set wmax 0.0
    set last {}
    foreach item $placed {
        lassign $item x instance span kind w l nf half dw d g s overlap
        if {$instance eq "tap"} {
            lappend terminals [list sd $supply [expr {$x + 0.13}] tap]
            continue
        }
        set wmax [expr {max($wmax, $w)}]
        set pitch [expr {2 * $half + 0.29}]
        set contacts {}
        for {set j 0} {$j <= $nf} {incr j} {lappend contacts [expr {$j % 2 ? $s : $d}]}
        if {[mirrored $name] && $x + $dw / 2.0 > $width / 2.0} {set contacts [lreverse $contacts]}
        if {$overlap > 0 && [lindex $contacts 0] ne $last} {
            error "$instance abuts $last with [lindex $contacts 0] in row $name"
        }
        set last [lindex $contacts end]
        for {set j 0} {$j < $nf} {incr j} {
            lappend terminals [list gate $g [expr {$x + 0.29 + $half + $j * $pitch}] $w]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            lappend terminals [list sd [lindex $contacts $j] [expr {$x + 0.145 + $j * $pitch}] $w]
        }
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
    lappend layout [list $name $type $supply $placed $terminals $wmax $channel_tracks(gate) $channel_tracks(sd) $xs $flip]
}

# Vertical placement, from the bottom row up
# A row's channels lie below and above it, sources and drains on the side away from the gates, tracks
# listed from the row outwards. A shared channel holds the tracks of both its rows.
# Stubs come into a shared channel from both sides and end 0.16 um past their track, so its tracks are
# spaced 0.48 um to keep two stub ends on neighbouring tracks 0.14 um apart. The first source-drain
# track lies over the row's tap stripe, which only the supply stubs contact.
proc offset {channel} {return [expr {$channel eq "sd" ? 0.6 : 0.55}]}
proc place_channel {id tracks y0 step} {
    set y $y0
    foreach group $tracks {
        foreach entry $group {
            lassign $entry row channel net
            set ::ys($row,$channel,$net) $y
            set ::channel_id($row,$channel) $id
        }
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

set ybase 0.0
set open {}
set placedrows {}
foreach entry [lreverse $layout] {
    lassign $entry name type supply placed terminals wmax gate_tracks sd_tracks xs flip
    if {$flip} {
        set lower gate; set lower_tracks $gate_tracks; set upper sd; set upper_tracks $sd_tracks
    } else {
        set lower sd; set lower_tracks $sd_tracks; set upper gate; set upper_tracks $gate_tracks
    }
    set mine {}
    foreach group $lower_tracks {
        set tagged {}
        foreach net $group {lappend tagged [list $name $lower $net]}
        lappend mine $tagged
    }

    if {$open ne {} && [list $name [lindex $open 3]] in $shared} {
        if {[lindex $open 0] ne $lower} {error "rows $name and [lindex $open 3] face different channels"}
        # Shared channel: the lower row's tracks outwards from it, then ours ending next to us
        lassign $open channel tracks y_first owner
        set merged $tracks
        set extra {}
        foreach group $mine {
            set nets {}
            foreach tagged $group {lappend nets [lindex $tagged 2]}
            set found -1
            set k 0
            foreach other $merged {
                foreach tagged $other {
                    if {[lindex $tagged 2] in $nets} {set found $k}
                }
                incr k
            }
            if {$found >= 0} {
                lset merged $found [concat [lindex $merged $found] $group]
            } else {
                set extra [linsert $extra 0 $group]
            }
        }
        if {[list $name $owner] in $stacked} {
            set top [place_channel $owner,$channel $tracks $y_first $shared_track]
            set top [place_channel $name,$lower [lreverse $mine] [expr {$top + $shared_track}] $shared_track]
        } else {
            set top [place_channel $owner,$channel [concat $merged $extra] $y_first $shared_track]
        }
        set y0 [ongrid [expr {$top + [offset $lower]}]]
    } else {
        if {$open ne {}} {
            lassign $open channel tracks y_first owner
            set ybase [expr {[place_channel $owner,$channel $tracks $y_first $track] + $track}]
        }
        set top [expr {$ybase + $track * [llength $mine]}]
        if {$mine ne {}} {place_channel $name,$lower [lreverse $mine] [expr {$ybase + $track}] $track}
        set y0 [ongrid [expr {$top + [offset $lower]}]]
    }

    set tagged_upper {}
    foreach group $upper_tracks {
        set tagged {}
        foreach net $group {lappend tagged [list $name $upper $net]}
        lappend tagged_upper $tagged
    }
    set open [list $upper $tagged_upper [ongrid [expr {$y0 + $wmax + [offset $upper]}]] $name]
    lappend placedrows [list {*}$entry $y0]
    set row_top($name) [expr {$y0 + $wmax + [offset $upper] + $track * ([llength $upper_tracks] - 1)}]
    puts [format "row %-10s %7.2f to %7.2f um" $name $ybase $row_top($name)]
    set ybase [expr {$row_top($name) + $track}]
}
lassign $open channel tracks y_first owner
set ybase [expr {[place_channel $owner,$channel $tracks $y_first $track] + $track}]
set height [ongrid $ybase]
set placedrows [lreverse $placedrows]

# Devices, stubs, taps and wells
set segments {}
set stubs {}
set previous {}
foreach entry $placedrows {
    lassign $entry name type supply placed terminals wmax gate_tracks sd_tracks xs flip y0
    set explicit [expr {$xs ne {}}]

    foreach item $placed {
        lassign $item x instance span kind w l nf half
        if {$instance eq "tap"} continue
        # The generator places a cell by its lower left corner, which lies below the poly end cap (or the
        # gate contacts of a flipped row) and, for a PMOS, outside its own well.
        if {$kind eq "pfet"} {
            set dx 0.18; set dy 0.31
        } elseif {$flip} {
            set dx 0.0; set dy 0.44
        } else {
            set dx 0.0; set dy 0.13
        }
        set corner [list [format %.3fum [ongrid [expr {$x - $dx}]]] [format %.3fum [ongrid [expr {$y0 - $dy}]]]]
        box {*}$corner {*}$corner
        set options [list w $w l $l nf $nf m 1 guard 0 topc [expr {!$flip}] botc $flip full_metal 1 \
            viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100]
        if {$half > $l / 2.0} {
            set stretch [expr {$half - $l / 2.0}]
            lappend options gate_to_diffcont [expr {0.145 + $stretch}] diff_extension [expr {0.29 + $stretch}] \
                min_effl 0 min_allc 0
        }
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 [string map {. _} $instance] {*}$options
    }

    # Tap stripe between the row and its source-drain channel, contacted wherever a supply stub crosses it
    set xmin [expr {[lindex $placed 0 0] - 0.3}]
    set xmax [expr {[lindex $placed end 0] + [lindex $placed end 2] + 0.3}]
    if {$explicit} {set xmin 0.0; set xmax $width}
    set xmin [expr {max($xmin, 0.2)}]; set xmax [expr {min($xmax, $width - 0.2)}]
    set ty [expr {$flip ? $y0 + $wmax + 0.61 : $y0 - 0.61}]
    if {$type eq "nfet"} {set tap psd; set tapc psc} else {set tap nsd; set tapc nsc}
    rect $tap $xmin [expr {$ty - 0.21}] $xmax [expr {$ty + 0.21}]

    # Stubs on m1 from each terminal to its track; a flipped row mirrors them vertically
    set sign [expr {$flip ? -1 : 1}]
    foreach terminal $terminals {
        lassign $terminal channel net x w
        set y $ys($name,$channel,$net)
        set edge [expr {$y > $y0 ? 0.16 : -0.16}]
        if {$channel eq "gate"} {
            set from [expr {$flip ? $y0 - 0.3 : $y0 + $w + 0.3}]
        } elseif {$w eq "tap"} {
            set from [expr {$ty + 0.2 * $sign}]
        } else {
            set from [expr {$flip ? $y0 + $w - 0.1 : $y0 + 0.1}]
        }
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + $edge}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$channel eq "sd" && $net eq $supply} {
            rect locali [expr {$x - 0.085}] [expr {$ty - 0.165}] [expr {$x + 0.085}] [expr {$ty + 0.165}]
            rect $tapc [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
            rect viali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
        }
        set id $channel_id($name,$channel)
        lappend segments [list $net $y $x $id]
        lappend stubs [list $id $net $x [expr {min($from, $y + $edge)}] [expr {max($from, $y + $edge)}]]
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

# Stubs of the two rows of a shared channel must not cross
foreach a $stubs {
    lassign $a id net x y1 y2
    foreach b $stubs {
        lassign $b other_id other_net other_x other_y1 other_y2
        if {$other_id ne $id || $other_net eq $net || abs($other_x - $x) >= 0.4} continue
        if {$y1 < $other_y2 + 0.14 && $other_y1 < $y2 + 0.14} {
            error "stubs of $net and $other_net cross at x = $x in channel $id"
        }
    }
}

# Stubs of one net that land less than 0.43 um apart in a channel would leave their vias and m1 too
# close, so they are joined into one via area.
foreach a $segments {
    lassign $a net y x id
    foreach b $segments {
        lassign $b other_net other_y other_x other_id
        if {$other_id ne $id || $other_net ne $net || $other_x <= $x || $other_x - $x >= 0.43} continue
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$other_x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$other_x + 0.13}] [expr {$y + 0.13}]
    }
}

# Channel tracks on m2, each reaching its net's spine
foreach segment $segments {
    lassign $segment net y x id
    set key $id,$net
    lappend track_x($key) $x
    set track_y($key) $y
    set track_net($key) $net
}
foreach key [array names track_x] {
    set net $track_net($key)
    set xs $track_x($key)
    if {[info exists landing($net)]} {
        lappend xs $landing($net)
    } elseif {[info exists spine($net)]} {
        lappend xs {*}$spine($net)
    }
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
    set id [join [lrange [split $key ,] 0 end-1] ,]
    foreach other [array names extent] {
        if {$other eq $key || ![string match "$id,*" $other] || $track_y($other) != $track_y($key)} continue
        lassign $extent($key) a1 a2
        lassign $extent($other) b1 b2
        if {$a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {error "$key and $other collide"}
    }
}

# Spines on m3, or on m4 with a via stack at the landing place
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
            set via $x
            if {[info exists landing($net)]} {set via $landing($net)}
            rect via2 [expr {$via - 0.14}] [expr {$y - 0.14}] [expr {$via + 0.14}] [expr {$y + 0.14}]
            if {$layer eq "metal4"} {
                rect metal3 [expr {$via - 0.2}] [expr {$y - 0.31}] [expr {$via + 0.2}] [expr {$y + 0.31}]
                rect via3 [expr {$via - 0.16}] [expr {$y - 0.16}] [expr {$via + 0.16}] [expr {$y + 0.16}]
                rect metal4 [expr {min($x, $via) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $via) + 0.2}] [expr {$y + 0.2}]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ylist] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ylist] + 0.2}]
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
        if {[info exists landing($net)]} {set x $landing($net)}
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
