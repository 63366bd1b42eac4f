# -----------------------------------------------------------------------------
# ea.tcl   Magic layout of the chopped error amplifier
# -----------------------------------------------------------------------------

crashbackups stop
drc off
set out build/layout/ea.gds
if {[info exists env(EA_GDS)]} {set out $env(EA_GDS)}
cellname create ea
load ea

# -----------------------------------------------------------------------------
# Rules of the drawing (um)
# -----------------------------------------------------------------------------

set pitch_track   0.70   ;# metal3 track pitch in a channel
set width_track   0.30
set width_stub    0.20   ;# metal2 stub from a terminal to its track
set width_spine   0.40   ;# metal4 net spine left of the groups
set pitch_spine   0.70
set gap_unit      1.00   ;# diffusion to diffusion between units of a row
set gap_row       0.80   ;# row metal to the nearest track
set ring_margin   1.20   ;# ring contact centre to the nearest track or device
set gap_group     3.60   ;# ring to ring: 1.8 of PWell between wells of two nets
set well_margin   0.90   ;# NWell beyond the ring's centre line

# -----------------------------------------------------------------------------
# Units: kind, w, l (um per unit) and nets drain gate source
# -----------------------------------------------------------------------------
# Devices with ng fingers are drawn as ng single-finger units of w/ng each;
# parallel units merge back into the schematic's device in LVS. Dummies have
# every terminal on their bulk, so LVS drops them.

array set unit {
    M1A   {n 2.5 1.0 DA    INA   TAIL}
    M1B   {n 2.5 1.0 DB    INB   TAIL}
    XN25  {n 2.5 1.0 GND   GND   GND}
    N1    {n 1.0 0.6 INA   P1N   VFB}
    N2    {n 1.0 0.6 INB   P1N   VREFR}
    N3    {n 1.0 0.6 INA   P2N   VREFR}
    N4    {n 1.0 0.6 INB   P2N   VFB}
    M5    {n 8.0 2.0 TAIL  IEA1  GND}
    M10   {n 8.0 2.0 IEA1  IEA1  GND}
    M11   {n 8.0 2.0 VCP   IEA1  GND}
    XN8   {n 8.0 2.0 GND   GND   GND}
    M7A   {n 8.0 0.6 GATE  IEA2  SNA}
    M7B   {n 8.0 0.6 N1    IEA2  SNB}
    M9    {n 1.0 3.0 IEA2  IEA2  GND}
    SA1   {n 1.0 0.6 SNB   D1    DMA}
    SB1   {n 1.0 0.6 SNA   D1    DMB}
    SA2   {n 1.0 0.6 SNA   D2    DMA}
    SB2   {n 1.0 0.6 SNB   D2    DMB}
    M4A   {n 8.0 2.0 DMA   N1    GND}
    M4B   {n 8.0 2.0 DMB   N1    GND}
    M2A   {p 2.0 0.5 DA    DA    VIN}
    M2B   {p 2.0 0.5 DB    DB    VIN}
    M2C   {p 2.0 0.5 DC    DA    VIN}
    M2D   {p 2.0 0.5 DD    DB    VIN}
    XP2   {p 2.0 0.5 VIN   VIN   VIN}
    SC1   {p 2.0 0.5 SPA   D1B   DC}
    SD1   {p 2.0 0.5 SPB   D1B   DD}
    SC2   {p 2.0 0.5 SPB   D2B   DC}
    SD2   {p 2.0 0.5 SPA   D2B   DD}
    M6A   {p 8.0 0.5 GATE  VCP   SPA}
    M6B   {p 8.0 0.5 N1    VCP   SPB}
    XP8   {p 8.0 0.5 VIN   VIN   VIN}
    M8    {p 2.0 2.0 VCP   VCP   VIN}
    MSS   {p 2.0 0.5 GATE  BOK   VIN}
    S1    {p 2.0 0.5 INA   P1B   VFB}
    S2    {p 2.0 0.5 INB   P1B   VREFR}
    S3    {p 2.0 0.5 INA   P2B   VREFR}
    S4    {p 2.0 0.5 INB   P2B   VFB}
    RV    {r 0.5 23.0 VREF  {}    VREFR}
}

# -----------------------------------------------------------------------------
# Floor plan: groups from the bottom up, each in its own guard ring
# -----------------------------------------------------------------------------
# Each group: name, ring net, well (psub or nwell), rows from the bottom up.
# The input pair is a 2-D common centroid (rows BAAB over ABBA) and the NMOS
# mirror is common centroid. The PMOS diodes and their 1:4 copies share one
# 2 um unit and one centroid: each diode has a unit in both rows, and the
# second row is the first with A/B and C/D exchanged. Every chopper row is mirror-symmetric, so
# each side sees the same wiring. The pair sits right under the PMOS mirror
# to keep DA and DB short, and the VREF resistor between the two chopper
# wells, so that the VFB and VREFR spines come out alike.

set groups {
    {nmirror GND psub {
        {XN8 M4A M4B M4B M4A XN8}
        {SA1 SA2 SB2 SB1}}}
    {ncascode GND psub {
        {M9 M7A M7B M7B M7A}}}
    {nbias GND psub {
        {XN8 M5 M11 M5 M10 XN8}
        {XN8 M10 M5 M11 M5 XN8}}}
    {chopfb VFB nwell {
        {S1 S4}}}
    {vref GND psub {
        {RV}}}
    {chopref VREFR nwell {
        {S3 S2}}}
    {pair GND psub {
        {N1 N4 N3 N2}
        {XN25 M1A M1B M1B M1A XN25}
        {XN25 M1B M1A M1A M1B XN25}}}
    {pmirror VIN nwell {
        {SC1 SC2 SD2 SD1}
        {XP2 M2C M2D M2C M2D M2A M2B M2D M2C M2D M2C XP2}
        {XP2 M2D M2C M2D M2C M2B M2A M2C M2D M2C M2D XP2}}}
    {pcascode VIN nwell {
        {XP8 M6A M6B M6B M6A XP8 MSS}
        {XP8 M6B M6A M6A M6B XP8 M8}}}
}

set ports {VIN GND VREF VFB GATE IEA1 IEA2 BOK P1B P2B P1N P2N D1 D1B D2 D2B}

# -----------------------------------------------------------------------------
# Channel order: tracks from the bottom up where a row holds a pair
# -----------------------------------------------------------------------------
# Shield tracks (GND under the NMOS and the input chopper, VIN in the n-well
# groups) separate the two members of a pair and the pair from its
# neighbours. Where one member has to border the row itself or another net,
# the second row of the common centroid gives that place to the other member.
# Other channels keep the order in which their nets first appear in the row.

set shields {GND VIN}
set pairs {{INA INB} {DA DB} {DC DD} {SPA SPB} {SNA SNB} {VFB VREFR} {DMA DMB}}

array set stacks {
    nmirror,0,down  {GND DMA GND DMB GND}
    nmirror,1,down  {GND SNA GND DMA GND DMB GND SNB GND}
    ncascode,0,down {IEA2 GATE N1 GND SNA GND SNB GND}
    pair,0,down     {GND INA GND INB GND VFB GND VREFR GND}
    pair,1,down     {GND DA GND DB TAIL}
    pair,1,up       {INA GND INB GND}
    pair,2,down     {GND DB GND DA TAIL}
    pair,2,up       {INB GND INA GND}
    chopref,0,down  {GND INA GND INB GND VREFR}
    chopfb,0,down   {GND INB GND INA GND VFB}
    pmirror,0,down  {VIN SPA VIN SPB VIN DC VIN DD VIN}
    pmirror,1,down  {VIN DC VIN DD VIN DA VIN DB}
    pmirror,1,up    {DA VIN DB VIN}
    pmirror,2,down  {VIN DD VIN DC VIN DB VIN DA}
    pmirror,2,up    {DB VIN DA VIN}
    pcascode,0,down {GATE N1 VIN SPA VIN SPB VIN}
    pcascode,1,down {VCP N1 GATE VIN SPB VIN SPA VIN}
}

# -----------------------------------------------------------------------------
# Spine order, from the rings outwards
# -----------------------------------------------------------------------------
# Each member of a pair lies between two GND shields, next to its partner's
# shield, so both members see the same lines on either side. GATE and the
# clocks lie beyond the last shield and VIN, and their tracks cross both
# members of every pair alike.

set spines {
    GND  DA   GND  DB     GND  INA  GND  INB
    GND  DC   GND  DD     GND  SPA  GND  SPB
    GND  VFB  GND  VREFR  GND  SNA  GND  SNB
    GND  DMA  GND  DMB    GND
    VIN  N1   TAIL VCP    IEA1 IEA2 VREF GATE BOK
    P1N  P2N  P1B  P2B    D1   D2   D1B  D2B
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generated cells are shared by every unit of the same kind and size
proc devcell {kind w l} {
    global cells
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        switch $kind {
            n {set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_nmos \
                  w $w l $l nf 1 guard 0 topc 1 botc 0 doports 1]}
            p {set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_pmos \
                  w $w l $l nf 1 guard 0 topc 1 botc 0 doports 1]}
            r {set cells($key) [magic::gencell_makecell sg13g2::rppd \
                  w $w l $l guard 0 bar 0 doports 1]}
        }
        load ea
    }
    return $cells($key)
}

# width of a unit in a row (its drawn diffusion or resistor body)
proc unitwidth {kind w l} {
    if {$kind eq "r"} {return [expr {$l + 0.8}]}
    return [expr {$l + 0.68}]
}

# A unit is placed with its diffusion bottom at ybot. It returns its
# terminals as {net x y direction}: drain and source leave downwards from
# the bottom of their metal2 column, the gate upwards from its poly pad.
proc place {name kind w l x ybot nets} {
    lassign $nets drain gate source
    set cell [devcell $kind $w $l]
    if {$kind eq "r"} {
        set yc [expr {$ybot + 0.25}]
        box ${x}um ${yc}um ${x}um ${yc}um
        getcell $cell 90 child 0 0
        identify $name
        set end [expr {$l / 2.0 + 0.24}]
        return [list [list $drain [expr {$x - $end}] $yc down] \
                     [list $source [expr {$x + $end}] $yc down] \
                     [expr {$yc + 0.25}]]
    }
    set yc [expr {$ybot + $w / 2.0 + 0.095}]
    box ${x}um ${yc}um ${x}um ${yc}um
    getcell $cell child 0 0
    identify $name
    set xsd [expr {$l / 2.0 + 0.19}]
    set ysd [expr {$yc - $w / 2.0 - 0.065}]
    set ygate [expr {$yc + $w / 2.0 + 0.125}]
    return [list [list $drain [expr {$x - $xsd}] $ysd down] \
                 [list $gate $x $ygate up] \
                 [list $source [expr {$x + $xsd}] $ysd down] \
                 [expr {$yc + $w / 2.0 + 0.27}]]
}

proc uniq {items} {
    set seen {}
    foreach item $items {if {$item ni $seen} {lappend seen $item}}
    return $seen
}

# the other member of a pair, or nothing
proc partner {net} {
    global pairs
    foreach pair $pairs {
        lassign $pair first second
        if {$net eq $first} {return $second}
        if {$net eq $second} {return $first}
    }
    return ""
}

# a channel's tracks from the bottom up: its own order if it has one
proc stackorder {gname r dir nets} {
    global stacks shields
    if {![info exists stacks($gname,$r,$dir)]} {return $nets}
    set order $stacks($gname,$r,$dir)
    foreach net $nets {
        if {$net ni $order} {error "ea: $net missing from the $dir channel of $gname row $r"}
    }
    foreach net $order {
        if {$net ni $nets && $net ni $shields} {
            error "ea: $net has no terminal in the $dir channel of $gname row $r"
        }
    }
    return $order
}

# -----------------------------------------------------------------------------
# Rows: units, their channels and stubs
# -----------------------------------------------------------------------------

proc rowwidth {row} {
    global unit gap_unit
    set width 0
    foreach name $row {
        lassign $unit($name) kind w l
        set width [expr {$width + [unitwidth $kind $w $l] + $gap_unit}]
    }
    return $width
}

set ring_left 0.0

set y 0.0
set tracks {}       ;# {net y xmin xmax}
set rings {}        ;# {net well x1 y1 x2 y2}
set vias {}         ;# {x y} of every stub to track via2

foreach group $groups {
    lassign $group gname ringnet well rows
    set ring_bottom $y
    set widest 0
    foreach row $rows {set widest [expr {max($widest, [rowwidth $row])}]}
    set axis [expr {$ring_left + $ring_margin + $widest / 2.0}]
    set ring_right [expr {2.0 * $axis - $ring_left}]
    set y [expr {$y + $ring_margin}]
    set nrow [llength $rows]
    for {set r 0} {$r < $nrow} {incr r} {
        set row [lindex $rows $r]

        # channel below the row: drains and sources
        set downnets {}
        foreach name $row {
            lassign $unit($name) kind w l drain gate source
            lappend downnets $drain $source
        }
        set downnets [uniq [lsearch -all -inline -not $downnets {}]]
        set stack(down) {}
        foreach net [stackorder $gname $r down $downnets] {
            lappend stack(down) [list $net $y]
            set y [expr {$y + $pitch_track}]
        }
        set y [expr {$y - $pitch_track + $gap_row + 0.3}]

        # units
        set x [expr {$axis - [rowwidth $row] / 2.0}]
        set top $y
        set terminals {}
        set count 0
        foreach name $row {
            lassign $unit($name) kind w l drain gate source
            set half [expr {([unitwidth $kind $w $l] + $gap_unit) / 2.0}]
            set x [expr {$x + $half}]
            incr count
            set t [place ${name}_${gname}_${r}_$count $kind $w $l $x $y \
                       [list $drain $gate $source]]
            set top [expr {max($top, [lindex $t end])}]
            lappend terminals {*}[lrange $t 0 end-1]
            set x [expr {$x + $half}]
        }

        # channel above the row: gates
        set upnets {}
        foreach name $row {
            lassign $unit($name) kind w l drain gate source
            if {$kind ne "r"} {lappend upnets $gate}
        }
        set upnets [uniq $upnets]
        set y [expr {$top + $gap_row}]
        set stack(up) {}
        foreach net [stackorder $gname $r up $upnets] {
            lappend stack(up) [list $net $y]
            set y [expr {$y + $pitch_track}]
        }

        # stubs, each to the track of its net nearest the row
        set rowxs {}
        foreach t $terminals {
            lassign $t net tx ty dir
            set tracklist $stack($dir)
            if {$dir eq "down"} {set tracklist [lreverse $tracklist]}
            set yt ""
            foreach track $tracklist {
                if {[lindex $track 0] eq $net} {set yt [lindex $track 1]; break}
            }
            rect metal2 [expr {$tx - $width_stub / 2.0}] $ty \
                        [expr {$tx + $width_stub / 2.0}] $yt
            lappend vias [list $tx $yt]
            lappend span($yt) $tx
            lappend rowxs $tx
        }

        # The two members of a pair run as far as the longer of them, so both
        # pass under the same stubs. A shield track has no stub and runs
        # under the whole row.
        foreach dir {down up} {
            foreach track $stack($dir) {
                lassign $track net yt
                if {![info exists span($yt)]} {
                    set xs $rowxs
                } else {
                    set xs $span($yt)
                    foreach other $stack($dir) {
                        lassign $other othernet othery
                        if {[partner $net] eq $othernet} {lappend xs {*}$span($othery)}
                    }
                }
                lappend tracks [list $net $yt [tcl::mathfunc::min {*}$xs] \
                                    [tcl::mathfunc::max {*}$xs]]
            }
        }
        set y [expr {$y - $pitch_track + $ring_margin}]
    }
    lappend rings [list $ringnet $well $ring_left $ring_bottom $ring_right $y]
    set y [expr {$y + $gap_group}]
}

# -----------------------------------------------------------------------------
# Guard rings and wells
# -----------------------------------------------------------------------------

# ring diffusion 0.5 wide, so that its ThickGateOx is wider than 0.86
set ruleset_p [dict merge $sg13g2::ruleset {plus_diff_type hvpsd \
    plus_contact_type hvpsc sub_type psub full_metal 1 diff_width 0.5}]
set ruleset_n [dict merge $sg13g2::ruleset {plus_diff_type hvnsd \
    plus_contact_type hvnsc sub_type nwell full_metal 1 diff_width 0.5}]

foreach ring $rings {
    lassign $ring net well x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$well eq "nwell"} {
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
                   [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
        set rules $ruleset_n
    } else {
        set rules $ruleset_p
    }
    box ${xc}um ${yc}um ${xc}um ${yc}um
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    lappend tracks [list $net $y1 $x1 $x1 ring]
}

# -----------------------------------------------------------------------------
# Spines: metal4 lines left of the rings, in the order of $spines
# -----------------------------------------------------------------------------

# every net seen in two channels or more, and every port, needs its place
foreach t $tracks {
    lappend channels([lindex $t 0]) [lindex $t 1]
}
set needed $ports
foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] > 1 && $net ni $needed} {
        lappend needed $net
    }
}
foreach net $needed {
    if {$net ni $spines} {error "ea: net $net has no place in the spine order"}
}
foreach net [uniq $spines] {
    if {$net ni $needed} {error "ea: spine $net has no tracks to join"}
}

# A net listed more than once (the GND shields) runs its tracks out to its
# outermost line and drops a via3 on each of its lines.
set x [expr {$ring_left - 1.5}]
set lines {}
foreach net $spines {
    lappend lines [list $net $x]
    lappend spinexs($net) $x
    set spinex($net) $x
    set x [expr {$x - $pitch_spine}]
}

foreach t $tracks {
    lassign $t net yt xmin xmax kind
    if {[info exists spinex($net)]} {
        set xmin $spinex($net)
        lappend spiney($net) $yt
    }
    if {$kind eq "ring"} {
        # ring tap: metal1 from the ring's lower left corner out to the spine
        rect metal1 $xmin [expr {$yt - 0.2}] $xmax [expr {$yt + 0.2}]
        via via1 $xmin $yt 0.4
        via via2 $xmin $yt 0.4
        via via3 $xmin $yt 0.4
        continue
    }
    set xmax [expr {max($xmax, $xmin + 0.6)}]
    rect metal3 $xmin [expr {$yt - $width_track / 2.0}] \
                $xmax [expr {$yt + $width_track / 2.0}]
    if {[info exists spinex($net)]} {
        foreach xs $spinexs($net) {via via3 $xs $yt $width_track}
    }
}
foreach v $vias {
    via via2 {*}$v $width_track
}

# A shield line also spans both its neighbours, so that each covers the
# whole length of the signal lines beside it.
proc extent {net} {
    global spiney
    return [list [tcl::mathfunc::min {*}$spiney($net)] \
                 [tcl::mathfunc::max {*}$spiney($net)]]
}

set nline [llength $lines]
for {set i 0} {$i < $nline} {incr i} {
    lassign [lindex $lines $i] net x
    lassign [extent $net] low high
    if {[llength $spinexs($net)] > 1} {
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set other [lindex $lines $j 0]
            if {$other eq "" || $other eq $net} continue
            lassign [extent $other] otherlow otherhigh
            set low [expr {min($low, $otherlow)}]
            set high [expr {max($high, $otherhigh)}]
        }
    }
    set y1 [expr {$low - 0.3}]
    set y2 [expr {$high + 0.3}]
    rect metal4 [expr {$x - $width_spine / 2.0}] $y1 \
                [expr {$x + $width_spine / 2.0}] $y2
    if {$net in $ports && $x == $spinex($net)} {
        box [expr {$x - $width_spine / 2.0}]um [expr {$y2 - 0.6}]um \
            [expr {$x + $width_spine / 2.0}]um ${y2}um
        label $net c metal4
        port make
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "ea: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
