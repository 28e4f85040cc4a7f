# unit device sizes: model, total w and l (um), fingers
set cc {sg13_hv_nmos 120 0.45 12}
set sw {sg13_lv_nmos 44 0.13 8}
set cs {sg13_lv_nmos 96 0.18 16}

# slice width and track pitch (um)
set W 12.6
set track 0.5
set tpitch 0.8
set tx0 1.4

# common-centroid map, columns 0 to 3 by rows; columns 4 to 7
# mirror it through the centre, cell 0 onto the dummy
set map {
    {4 5 4 5 5 4 5 4}
    {6 7 7 6 6 7 7 6}
    {8 9 8 9 9 8 9 8}
    {3 2 3 1 0 3 2 3}
}

proc um {v} {format %.3fum [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc measure {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# device cells
proc device {d spec gate_top} {
    lassign $spec type w l nf
    load gumra_$d
    box values 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] [list w [expr {double($w) / $nf}] l $l nf $nf \
        guard 0 topc $gate_top botc [expr {!$gate_top}] conn_gates 1 viasrc 0 viadrn 0 doports 0]]
    sg13g2::${type}_draw [sg13g2::${type}_check $p]
    # the generator shifts rows off the origin, so measure them
    set ::nf($d) $nf
    set ::pitch($d) [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
    set x0 [expr {-$nf / 2.0 * $::pitch($d)}]
    lassign [measure pc -20 -20 20 20] - y1 - y2
    set ::gate($d) [expr {($y1 + $y2) / 2}]
    lassign [measure "ndc,hvndc" [expr {$x0 - 0.05}] -20 [expr {$x0 + 0.05}] 20] - y1 - y2
    set ::lo($d) [expr {$y1 + 0.11}]
    set ::hi($d) [expr {$y2 - 0.11}]
    lassign [measure poly -20 -20 20 20] - ::plo($d) - ::phi($d)
}
device cc $cc 1
device sw $sw 1
device cs $cs 0

# slice rows, bottom up
set xc [expr {$W / 2 + 0.25}]
set yc(cs) [expr {0.8 - $gate(cs)}]
set yc(sw) [expr {$yc(cs) + $phi(cs) + 0.3 - $plo(sw)}]
set yc(cc) [expr {$yc(sw) + $phi(sw) + 1.0 - $plo(cc)}]
foreach d {cc sw cs} {
    set gate($d) [expr {$yc($d) + $gate($d)}]
    set mid($d) [expr {$yc($d) + ($lo($d) + $hi($d)) / 2}]
}
proc lower {d} {list [expr {$::yc($d) + $::lo($d) + 0.1}] [expr {$::mid($d) - 0.15}]}
proc upper {d} {list [expr {$::mid($d) + 0.15}] [expr {$::yc($d) + $::hi($d) - 0.1}]}
# strap rows
set strap(vss) [lower cs]
set strap(s) [list [lindex [upper cs] 0] [lindex [lower sw] 1]]
set strap(c) [upper sw]
set strap(c2) [lower cc]
set strap(drain) [upper cc]
set strap(vbn) [list [expr {$gate(cs) - 0.65}] [expr {$gate(cs) + 0.15}]]
set strap(g) [list [expr {$gate(sw) - 0.15}] [expr {[lindex [lower cc] 0] - 0.3}]]
set strap(vcg) [list [expr {$gate(cc) - 0.15}] [expr {$gate(cc) + 0.5}]]
set H [expr {ceil(($gate(cc) + 0.65) * 20) / 20.0}]
# topmetal1 rows, wide of the topvia1 rows beneath
set tm1(vss) [list [expr {[lindex $strap(vss) 0] - 0.2}] [expr {[lindex $strap(vss) 1] + 1.6}]]
set tm1(drain) [list [expr {[lindex $strap(drain) 0] - 2.0}] [expr {[lindex $strap(drain) 1] + 0.45}]]
puts "slice $W by $H um"

# stripe vias only under their own strap, which keeps drain and source metal apart
proc stripes {d parity y1 y2 {via2 1}} {
    for {set k $parity} {$k <= $::nf($d)} {incr k [expr {$via2 ? 2 : 1}]} {
        set x [expr {$::xc + ($k - $::nf($d) / 2.0) * $::pitch($d)}]
        rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        if {$via2} {rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]}
    }
}
proc gates {d} {
    for {set k 0} {$k < $::nf($d)} {incr k} {
        set x [expr {$::xc + ($k - ($::nf($d) - 1) / 2.0) * $::pitch($d)}]
        rect via2 [expr {$x - 0.1}] [expr {$::gate($d) - 0.1}] [expr {$x + 0.1}] [expr {$::gate($d) + 0.1}]
    }
}
proc devices {} {
    foreach d {cc sw cs} {
        box values 0 0 0 0
        getcell gumra_$d child 0 0 parent [um $::xc] [um $::yc($d)]
    }
}
# substrate tie and vss stack in the left band
proc tie {} {
    rect psd 0.15 0 0.55 $::H
    rect psc 0.27 0.1 0.43 [expr {$::H - 0.1}]
    rect m1 0.22 0 0.48 $::H
    lassign $::strap(vss) y1 y2
    rect m2 0.25 [expr {$y1 - 0.05}] 0.45 [expr {$y2 + 0.05}]
    rect via1 0.25 $y1 0.45 $y2
    rect via2 0.25 $y1 0.45 $y2
    rect m3 0.1 $y1 1.1 $y2
    rect via3 0.2 [expr {$y1 + 0.05}] 1.0 [expr {$y2 - 0.05}]
    rect via4 0.2 [expr {$y1 + 0.05}] 1.0 [expr {$y2 - 0.05}]
}

# unit slice
load gumra_unit
devices
tie
foreach name {s c c2} {
    lassign $strap($name) y1 y2
    rect m3 0.3 $y1 [expr {$W - 0.3}] $y2
}
rect m3 0.3 [lindex $strap(g) 0] [expr {$W - 2.1}] [lindex $strap(g) 1]
# c bridge past the gate strap, carrying the unit current
rect m3 [expr {$W - 1.6}] [lindex $strap(c) 0] [expr {$W - 0.3}] [lindex $strap(c2) 1]
stripes cs 1 {*}[lower cs]
stripes cs 0 {*}[upper cs]
stripes sw 1 {*}[lower sw]
stripes sw 0 {*}[upper sw]
stripes cc 1 {*}[lower cc]
stripes cc 0 {*}[upper cc]
foreach d {cs sw cc} {gates $d}
lassign $strap(drain) y1 y2
rect via3 [expr {$W - 1.1}] [expr {$y1 + 0.05}] [expr {$W - 0.3}] [expr {$y2 - 0.05}]
rect via4 [expr {$W - 1.1}] [expr {$y1 + 0.05}] [expr {$W - 0.3}] [expr {$y2 - 0.05}]

# dummy slice: every terminal on one metal2 plate, tied to vss
load gumra_dummy
devices
tie
foreach d {cs sw cc} {stripes $d 0 [lindex [lower $d] 0] [lindex [upper $d] 1] 0}
rect m2 [expr {$xc - 5.2}] [expr {$gate(cs) - 0.3}] [expr {$xc + 5.2}] [expr {$gate(cc) + 0.3}]
lassign $strap(vss) y1 y2
rect via2 [expr {$xc - 4.5}] [expr {$y1 + 0.05}] [expr {$xc + 4.5}] [expr {$y2 - 0.05}]

# array with a dummy ring
load gumra_array
proc cell_at {x y} {
    if {$x < 4} {return [lindex $::map $x $y]}
    set k [lindex $::map [expr {7 - $x}] [expr {7 - $y}]]
    expr {$k == 0 ? "d" : $k}
}
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set kind dummy
        if {$i > 0 && $i < 9 && $j > 0 && $j < 9 && [cell_at [expr {$i - 1}] [expr {$j - 1}]] ne "d"} {set kind unit}
        box values 0 0 0 0
        getcell gumra_$kind child 0 0 parent [um [expr {$i * $W}]] [um [expr {$j * $H}]]
    }
}

# row straps
proc row {name y x1 x2} {
    lassign $::strap($name) y1 y2
    rect m3 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
}
for {set j 0} {$j < 10} {incr j} {
    set y [expr {$j * $H}]
    lassign $strap(vss) y1 y2
    row vss $y 0 [expr {10 * $W}]
    rect m5 0 [expr {$y + $y1}] [expr {10 * $W}] [expr {$y + $y2}]
    rect m6 0 [expr {$y + [lindex $tm1(vss) 0]}] [expr {10 * $W}] [expr {$y + [lindex $tm1(vss) 1]}]
    rect via5 0.5 [expr {$y + $y1 + 0.3}] [expr {10 * $W - 0.5}] [expr {$y + $y2 - 0.1}]
    if {$j == 0 || $j == 9} continue
    foreach name {drain vbn vcg} {row $name $y 0 [expr {10 * $W}]}
    lassign $strap(drain) y1 y2
    rect m5 $W [expr {$y + $y1}] [expr {9 * $W}] [expr {$y + $y2}]
    rect m6 $W [expr {$y + [lindex $tm1(drain) 0]}] [expr {9 * $W}] [expr {$y + [lindex $tm1(drain) 1]}]
    rect via5 [expr {$W + 0.5}] [expr {$y + $y1 + 0.1}] [expr {9 * $W - 0.5}] [expr {$y + $y2 - 0.1}]
    # bias buses in the ring columns
    foreach {name x} [list vbn 2 vcg [expr {9 * $W + 2}]] {
        lassign $strap($name) y1 y2
        rect via3 $x [expr {$y + $y1 + 0.05}] [expr {$x + 2}] [expr {$y + $y2 - 0.05}]
    }
}
rect m4 2 $H 4 [expr {9 * $H}]
rect m4 [expr {9 * $W + 2}] $H [expr {9 * $W + 4}] [expr {9 * $H}]

# cell tracks and channel
set lines {g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 c1 c2 c3 c4 c5 c6 c7 c8 c9 s1 s2 s3 s4 s5 s6 s7 s8 s9}
proc line_y {name} {expr {-2.0 - [lsearch $::lines $name] * $::tpitch}}
set reach [dict create]
for {set x 0} {$x < 8} {incr x} {
    set slots {}
    for {set y 0} {$y < 8} {incr y} {
        set k [cell_at $x $y]
        if {$k ne "d" && $k ni $slots} {lappend slots $k}
    }
    set x0 [expr {($x + 1) * $W + $tx0}]
    foreach k $slots {
        set q [lsearch $slots $k]
        set nets [expr {$k == 0 ? {g} : {g c s}}]
        set top 0
        for {set y 0} {$y < 8} {incr y} {
            if {[cell_at $x $y] ne $k} continue
            set top [expr {($y + 1) * $H}]
            foreach net $nets {
                set tx [expr {$x0 + (3 * $q + [lsearch {g c s} $net]) * $tpitch}]
                lassign $strap($net) y1 y2
                rect via3 $tx [expr {$top + $y1 + 0.05}] [expr {$tx + $track}] [expr {$top + $y2 - 0.05}]
            }
        }
        foreach net $nets {
            set tx [expr {$x0 + (3 * $q + [lsearch {g c s} $net]) * $tpitch}]
            set ly [line_y $net$k]
            rect m4 $tx [expr {$ly - $track - 0.1}] [expr {$tx + $track}] [expr {$top + [lindex $strap(g) 1] + 0.2}]
            rect via3 $tx [expr {$ly - $track}] [expr {$tx + $track}] $ly
            dict lappend reach $net$k $tx
        }
    }
}
dict for {name xs} $reach {
    set ly [line_y $name]
    set x1 [expr {[string index $name 0] eq "g" ? 0 : [tcl::mathfunc::min {*}$xs] - 0.1}]
    rect m3 $x1 [expr {$ly - $track}] [expr {[tcl::mathfunc::max {*}$xs] + $track + 0.1}] $ly
}

# topmetal2 trunks and buses
set bottom [expr {[line_y s9] - $track - 3}]
for {set i 1} {$i < 9} {incr i} {
    set x [expr {$i * $W}]
    rect m7 [expr {$x + 1.1}] [expr {$bottom - 0.1}] [expr {$x + 5.2}] [expr {10 * $H}]
    rect m7 [expr {$x + 7.3}] $H [expr {$x + 11.5}] [expr {10 * $H + 3.1}]
    for {set j 0} {$j < 10} {incr j} {
        set y [expr {$j * $H}]
        lassign $tm1(vss) y1 y2
        rect via6 [expr {$x + 1.1}] [expr {$y + $y1}] [expr {$x + 5.2}] [expr {$y + $y2}]
        if {$j == 0 || $j == 9} continue
        lassign $tm1(drain) y1 y2
        rect via6 [expr {$x + 7.3}] [expr {$y + $y1}] [expr {$x + 11.5}] [expr {$y + $y2}]
    }
}
# 12 um buses: 160 mA peak under 16 mA/um
rect m7 $W [expr {10 * $H + 3}] [expr {9 * $W}] [expr {10 * $H + 15}]
rect m7 $W [expr {$bottom - 12}] [expr {9 * $W}] $bottom

# ports
pin drain m7 $W [expr {10 * $H + 3}] [expr {9 * $W}] [expr {10 * $H + 15}]
for {set k 0} {$k < 10} {incr k} {
    set ly [line_y g$k]
    pin g$k m3 0 [expr {$ly - $track}] 1 $ly
}
pin vbn m4 2 $H 4 [expr {$H + 2}]
pin vcg m4 [expr {9 * $W + 2}] $H [expr {9 * $W + 4}] [expr {$H + 2}]
pin vss m7 $W [expr {$bottom - 12}] [expr {9 * $W}] $bottom

select top cell
gds write gumra_array.gds
quit -noprompt
