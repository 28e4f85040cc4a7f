# unit device sizes: model, total w and l (um), fingers
set cc {sg13_hv_nmos 120 0.45 12}
set sw {sg13_lv_nmos 36 0.13 8}
set cs {sg13_lv_nmos 96 0.18 16}

# slice width, device centre and track width (um)
set W 12.6
set xc 6.55
set track 0.2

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

# cascode fingers are contacted only where their own strap is, drain near the top and source
# near the bottom, so that drain and source metal1 never run side by side. The silicide, taken
# at the kit's 7 ohm/sq for salicided poly, carries the rest of each finger's current, with at
# most 15 mV at the far end and about 6 mV on average at the unit current. The switch and the
# current source keep full contacts, since their resistance sets the switch drop and the unit
# current.
set span(cc) {3.7 3.7}
proc trim {d} {
    lassign $::span($d) lower upper
    load gumra_$d
    for {set k 0} {$k <= $::nf($d)} {incr k} {
        set x [expr {($k - $::nf($d) / 2.0) * $::pitch($d)}]
        if {$k % 2} {
            box values [um [expr {$x - 0.2}]] [um [expr {$::lo($d) + $lower}]] [um [expr {$x + 0.2}]] [um [expr {$::hi($d) + 0.15}]]
        } else {
            box values [um [expr {$x - 0.2}]] [um [expr {$::lo($d) - 0.15}]] [um [expr {$x + 0.2}]] [um [expr {$::hi($d) - $upper}]]
        }
        erase m1
    }
}
trim cc

# slice rows, bottom up
set yc(cs) [expr {0.8 - $gate(cs)}]
set yc(sw) [expr {$yc(cs) + $phi(cs) + 0.3 - $plo(sw)}]
set yc(cc) [expr {$yc(sw) + $phi(sw) + 1.0 - $plo(cc)}]
foreach d {cc sw cs} {
    set gate($d) [expr {$yc($d) + $gate($d)}]
    set mid($d) [expr {$yc($d) + ($lo($d) + $hi($d)) / 2}]
    if {![info exists span($d)]} {set span($d) [list [expr {$mid($d) - $yc($d) - $lo($d) - 0.15}] [expr {$hi($d) + $yc($d) - $mid($d) - 0.15}]]}
}
# finger spans strapped to the lower and the upper net, halves unless trimmed
proc lower {d} {list [expr {$::yc($d) + $::lo($d) + 0.1}] [expr {$::yc($d) + $::lo($d) + [lindex $::span($d) 0] - 0.1}]}
proc upper {d} {list [expr {$::yc($d) + $::hi($d) - [lindex $::span($d) 1] + 0.1}] [expr {$::yc($d) + $::hi($d) - 0.1}]}
# strap rows
set strap(vbn) [list [expr {$gate(cs) - 0.65}] [expr {$gate(cs) + 0.15}]]
set strap(vss) [lower cs]
set strap(s) [list [expr {[lindex [upper cs] 1] - 0.7}] [expr {[lindex [lower sw] 0] + 1.3}]]
set strap(c) [upper sw]
set strap(g) [list [expr {$gate(sw) - 0.145}] [expr {$gate(sw) + 0.145}]]
set strap(c2) [list [lindex [lower cc] 0] [expr {[lindex [lower cc] 0] + 1.8}]]
set strap(drain) [list [lindex [upper cc] 0] [expr {[lindex [upper cc] 0] + 1.5}]]
set strap(vcg) [list [expr {$gate(cc) - 0.2}] [expr {$gate(cc) + 0.2}]]
set H [expr {ceil(($gate(cc) + 0.65) * 20) / 20.0}]
puts "slice $W by $H um"

# stripes of metal1, via1 and metal2 along the span, with via2 where the strap crosses
proc stripes {d parity span {strap {}}} {
    lassign $span y1 y2
    for {set k $parity} {$k <= $::nf($d)} {incr k [expr {$strap ne "" ? 2 : 1}]} {
        set x [expr {$::xc + ($k - $::nf($d) / 2.0) * $::pitch($d)}]
        rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        if {$strap ne ""} {
            lassign $strap v1 v2
            rect via2 [expr {$x - 0.1}] [expr {max($v1, $y1) + 0.05}] [expr {$x + 0.1}] [expr {min($v2, $y2) - 0.05}]
        }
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
# substrate tie on the vss edge, shared with the mirrored neighbour
proc tie {} {
    rect psd 0 0 0.4 $::H
    rect psc 0.12 0.1 0.28 [expr {$::H - 0.1}]
    rect m1 0 0 0.33 $::H
    lassign $::strap(vss) y1 y2
    rect m2 0 $y1 0.33 $y2
    rect via1 0.11 [expr {$y1 + 0.05}] 0.31 [expr {$y2 - 0.05}]
    rect via2 0.11 [expr {$y1 + 0.05}] 0.31 [expr {$y2 - 0.05}]
}

# unit slice, vss on the left edge and drain on the right
load gumra_unit
devices
tie
lassign $strap(vss) y1 y2
rect m3 0 $y1 [expr {$xc + ($nf(cs) / 2.0 - 1) * $pitch(cs) + 0.15}] $y2
lassign $strap(s) y1 y2
rect m3 1.6 $y1 [expr {$xc + $nf(cs) / 2.0 * $pitch(cs) + 0.15}] $y2
lassign $strap(c2) y1 y2
rect m3 1.6 $y1 [expr {$xc + ($nf(cc) / 2.0 - 1) * $pitch(cc) + 0.15}] $y2
lassign $strap(c) y1 y2
rect m3 3.0 $y1 [expr {$xc + $nf(sw) / 2.0 * $pitch(sw) + 0.15}] $y2
lassign $strap(drain) y1 y2
rect m3 [expr {$xc - $nf(cc) / 2.0 * $pitch(cc) - 0.15}] $y1 $W $y2
# c bridge past the gate line, carrying the unit current
rect m3 3.0 [lindex $strap(c) 0] 4.4 [lindex $strap(c2) 1]
stripes cs 1 [lower cs] $strap(vss)
stripes cs 0 [upper cs] $strap(s)
stripes sw 1 [lower sw] $strap(s)
stripes sw 0 [upper sw] $strap(c)
stripes cc 1 [lower cc] $strap(c2)
stripes cc 0 [upper cc] $strap(drain)
foreach d {cs cc} {gates $d}

# dummy slice: every terminal on one metal2 plate, tied to vss
load gumra_dummy
devices
tie
foreach d {cs sw cc} {stripes $d 0 [list [expr {$yc($d) + $lo($d) + 0.1}] [expr {$yc($d) + $hi($d) - 0.1}]]}
rect m2 [expr {$xc - 5.2}] [expr {$gate(cs) - 0.3}] [expr {$xc + 5.2}] [expr {$gate(cc) + 0.3}]
lassign $strap(vss) y1 y2
rect m3 0 $y1 [expr {$xc + 4.6}] $y2
rect via2 [expr {$xc - 4.5}] [expr {$y1 + 0.05}] [expr {$xc + 4.5}] [expr {$y2 - 0.05}]

# array with a dummy ring, every other column mirrored so that vss edges and drain
# edges pair up and every cell but cell 0 has half its units either way round
load gumra_array
proc cell_at {x y} {
    if {$x < 4} {return [lindex $::map $x $y]}
    set k [lindex $::map [expr {7 - $x}] [expr {7 - $y}]]
    expr {$k == 0 ? "d" : $k}
}
proc unit_at {i j} {
    expr {$i > 0 && $i < 9 && $j > 0 && $j < 9 && [cell_at [expr {$i - 1}] [expr {$j - 1}]] ne "d"}
}
proc mirrored {i} {expr {$i % 2 == 0}}
# slice x to array x
proc ax {i x} {expr {[mirrored $i] ? ($i + 1) * $::W - $x : $i * $::W + $x}}
proc arect {layer i x1 y1 x2 y2} {
    set a [ax $i $x1]
    set b [ax $i $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set kind [expr {[unit_at $i $j] ? "unit" : "dummy"}]
        box values 0 0 0 0
        if {[mirrored $i]} {
            getcell gumra_$kind h child 0 0 parent [um [expr {($i + 1) * $W}]] [um [expr {$j * $H}]]
        } else {
            getcell gumra_$kind child 0 0 parent [um [expr {$i * $W}]] [um [expr {$j * $H}]]
        }
    }
}

# vss stacks on the shared vss edges, up to topmetal1 trunks
set vss_edges [list $W [expr {3 * $W}] [expr {5 * $W}] [expr {7 * $W}] [expr {9 * $W}]]
set drain_edges [list [expr {2 * $W}] [expr {4 * $W}] [expr {6 * $W}] [expr {8 * $W}]]
for {set j 0} {$j < 10} {incr j} {
    set y [expr {$j * $H}]
    lassign $strap(vss) y1 y2
    foreach x $vss_edges {
        rect m3 [expr {$x - 1.0}] [expr {$y + $y1}] [expr {$x + 1.0}] [expr {$y + $y2}]
        foreach via {via3 via4 via5} {
            rect $via [expr {$x - 0.9}] [expr {$y + $y1 + 0.05}] [expr {$x + 0.9}] [expr {$y + $y2 - 0.05}]
        }
        rect via6 [expr {$x - 1.5}] [expr {$y + $y1 - 0.3}] [expr {$x + 1.5}] [expr {$y + $y2 + 0.3}]
    }
}

# drain stacks on the shared drain edges, up to topmetal2 trunks
for {set j 1} {$j < 9} {incr j} {
    set y [expr {$j * $H}]
    lassign $strap(drain) y1 y2
    set ym [expr {$y + ($y1 + $y2) / 2}]
    foreach x $drain_edges {
        foreach via {via3 via4} {
            rect $via [expr {$x - 1.2}] [expr {$y + $y1 + 0.05}] [expr {$x + 1.2}] [expr {$y + $y2 - 0.05}]
        }
        rect via5 [expr {$x - 0.9}] [expr {$ym - 0.9}] [expr {$x + 0.9}] [expr {$ym + 0.9}]
        rect m6 [expr {$x - 1.25}] [expr {$ym - 1.25}] [expr {$x + 1.25}] [expr {$ym + 1.25}]
        rect via6 [expr {$x - 1.25}] [expr {$ym - 1.25}] [expr {$x + 1.25}] [expr {$ym + 1.25}]
    }
    # the drain strap runs on over a dummy inside the array
    for {set i 1} {$i < 9} {incr i} {
        if {![unit_at $i $j]} {arect m3 $i 0 [expr {$y + $y1}] $W [expr {$y + $y2}]}
    }
}

# bias rows and buses in the ring columns
for {set j 1} {$j < 9} {incr j} {
    set y [expr {$j * $H}]
    lassign $strap(vbn) y1 y2
    rect m3 2 [expr {$y + $y1}] [expr {9 * $W}] [expr {$y + $y2}]
    rect via3 2 [expr {$y + $y1 + 0.05}] 4 [expr {$y + $y2 - 0.05}]
    lassign $strap(vcg) y1 y2
    rect m3 $W [expr {$y + $y1}] [expr {9 * $W + 7}] [expr {$y + $y2}]
    rect via3 [expr {9 * $W + 5}] [expr {$y + $y1 + 0.05}] [expr {9 * $W + 7}] [expr {$y + $y2 - 0.05}]
}
rect m4 2 $H 4 [expr {9 * $H}]
rect m4 [expr {9 * $W + 5}] $H [expr {9 * $W + 7}] [expr {9 * $H}]

# cell tracks, gates on metal5 between the trunks and c and s on metal4
# near the vss edge, spread apart to keep the gates light
set gband {5.0 9.6}
set csband {1.7 2.5}
proc gslot {q n} {
    lassign $::gband x1 x2
    expr {$n == 1 ? $x1 : $x1 + $q * ($x2 - $x1) / ($n - 1)}
}
# channel lines below the array, gates first and wide apart
set lines {g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 c1 c2 c3 c4 c5 c6 c7 c8 c9 s1 s2 s3 s4 s5 s6 s7 s8 s9}
proc line_y {name} {
    set n [lsearch $::lines $name]
    expr {$n < 10 ? -1.5 - $n * 1.5 : -1.5 - 9 * 1.5 - 1.5 - ($n - 10) * 1.0}
}
set reach [dict create]
for {set x 0} {$x < 8} {incr x} {
    set i [expr {$x + 1}]
    set slots {}
    for {set y 0} {$y < 8} {incr y} {
        set k [cell_at $x $y]
        if {$k ne "d" && $k ni $slots} {lappend slots $k}
    }
    set n [llength $slots]
    set pairs [expr {$n - ("0" in $slots)}]
    lassign $csband x0 room
    set p [expr {min(0.8, $room / (2 * $pairs - 1))}]
    set m 0
    foreach k $slots {
        set gx [gslot [lsearch $slots $k] $n]
        set tx(g) $gx
        if {$k != 0} {
            set tx(c) [expr {$x0 + $m * $p}]
            set tx(s) [expr {$x0 + ($m + 1) * $p}]
            incr m 2
        }
        set nets [expr {$k == 0 ? {g} : {g c s}}]
        set top 0
        for {set y 0} {$y < 8} {incr y} {
            if {[cell_at $x $y] ne $k} continue
            set j [expr {$y + 1}]
            set base [expr {$j * $H}]
            set top $base
            # metal2 gate line from the switch to a via stack under the track
            lassign $strap(g) y1 y2
            arect m2 $i [expr {$xc - $nf(sw) / 2.0 * $pitch(sw) + 0.1}] [expr {$base + $y1}] [expr {$gx + 0.2}] [expr {$base + $y2}]
            arect via2 $i [expr {$gx - 0.1}] [expr {$base + $gate(sw) - 0.1}] [expr {$gx + 0.1}] [expr {$base + $gate(sw) + 0.1}]
            arect m3 $i [expr {$gx - 0.2}] [expr {$base + $gate(sw) - 0.2}] [expr {$gx + 0.2}] [expr {$base + $gate(sw) + 0.2}]
            arect m4 $i [expr {$gx - 0.2}] [expr {$base + $gate(sw) - 0.2}] [expr {$gx + 0.2}] [expr {$base + $gate(sw) + 0.2}]
            arect via3 $i [expr {$gx - 0.1}] [expr {$base + $gate(sw) - 0.1}] [expr {$gx + 0.1}] [expr {$base + $gate(sw) + 0.1}]
            arect via4 $i [expr {$gx - 0.1}] [expr {$base + $gate(sw) - 0.1}] [expr {$gx + 0.1}] [expr {$base + $gate(sw) + 0.1}]
            if {$k != 0} {
                foreach net {c s} name {c2 s} {
                    set ty [expr {$base + [lindex $strap($name) 0] + 0.9}]
                    arect via3 $i [expr {$tx($net) - 0.1}] [expr {$ty - 0.3}] [expr {$tx($net) + 0.1}] [expr {$ty + 0.3}]
                }
            }
        }
        foreach net $nets {
            set ly [line_y $net$k]
            set layer [expr {$net eq "g" ? "m5" : "m4"}]
            set ytop [expr {$top + ($net eq "g" ? $gate(sw) + 0.2 : [lindex $strap([expr {$net eq "c" ? "c2" : "s"}]) 0] + 1.3)}]
            arect $layer $i [expr {$tx($net) - $track / 2}] [expr {$ly - 0.3}] [expr {$tx($net) + $track / 2}] $ytop
            arect via3 $i [expr {$tx($net) - 0.1}] [expr {$ly - 0.25}] [expr {$tx($net) + 0.1}] [expr {$ly - 0.05}]
            if {$net eq "g"} {
                arect m4 $i [expr {$tx($net) - 0.2}] [expr {$ly - 0.35}] [expr {$tx($net) + 0.2}] [expr {$ly + 0.05}]
                arect via4 $i [expr {$tx($net) - 0.1}] [expr {$ly - 0.25}] [expr {$tx($net) + 0.1}] [expr {$ly - 0.05}]
            }
            dict lappend reach $net$k [ax $i $tx($net)]
        }
    }
}
dict for {name xs} $reach {
    set ly [line_y $name]
    set x1 [expr {[string index $name 0] eq "g" ? 0 : [tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $x1 [expr {$ly - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ly
}

# vss trunks for two columns each, on both top metals for a low drop, down to the vss bus
set bottom [expr {[line_y s9] - 3}]
foreach x $vss_edges {
    rect m6 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] [expr {9 * $H + 5}]
    rect m7 [expr {$x - 3.0}] [expr {$bottom - 0.1}] [expr {$x + 3.0}] [expr {9 * $H + 5}]
}
# drain trunks 3 um wide for the 41 mA peak of two columns at 16 mA/um, up to the drain bus
foreach x $drain_edges {
    rect m7 [expr {$x - 1.5}] [expr {$H + [lindex $strap(drain) 0] - 1.0}] [expr {$x + 1.5}] [expr {10 * $H + 3.1}]
}
# buses for the 160 mA peak at 16 mA/um
rect m7 [expr {2 * $W - 1.5}] [expr {10 * $H + 3}] [expr {8 * $W + 1.5}] [expr {10 * $H + 13}]
rect m7 [expr {$W - 3.0}] [expr {$bottom - 12}] [expr {9 * $W + 3.0}] $bottom

# ports
pin drain m7 [expr {2 * $W - 1.5}] [expr {10 * $H + 3}] [expr {8 * $W + 1.5}] [expr {10 * $H + 13}]
for {set k 0} {$k < 10} {incr k} {
    set ly [line_y g$k]
    pin g$k m3 0 [expr {$ly - 0.3}] 1 $ly
}
pin vbn m4 2 $H 4 [expr {$H + 2}]
pin vcg m4 [expr {9 * $W + 5}] $H [expr {9 * $W + 7}] [expr {$H + 2}]
pin vss m7 [expr {$W - 3.0}] [expr {$bottom - 12}] [expr {9 * $W + 3.0}] $bottom

select top cell
gds write gumra_array.gds
quit -noprompt
