# -----------------------------------------------------------------------------
# mepr.tcl  Common-centroid MEPR array and tuning mirror
# -----------------------------------------------------------------------------
# Run from the project root in batch Magic with the kit's magicrc. Units are um.
# The cells are written to $MEPR_OUT (default build/layout).

if {[info exists ::env(MEPR_OUT)]} {
    set out $::env(MEPR_OUT)
} else {
    set out build/layout
}
file mkdir $out
cd $out

units microns
drc off
snap internal
box 0 0 0 0

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

# Element columns and the array ends
set pitch  58.0
set ends   24.0
set count  16

# Chain position of each column, left to right. Element k and element 17-k sit
# mirrored about the array centre, and the first eight elements have their
# centroid there too, so a linear gradient leaves the middle node exact and
# the division error symmetric along the chain (largest deviation 4 units).
set order {15 11 4 7 1 3 12 9 8 5 14 16 10 13 6 2}

# Rails in each column, metal3 (centre y); vss and nt run through. The vdd
# track is drawn in the left end only, because a vdd rail along the columns
# coupled 59 fF of supply ripple into the chain nodes.
set rail(vss)  0.6
set rail(nt)   1.8
set rail(vdd)  3.0
set rail(lo)   4.2
set rail(hi)   5.4
set rail(g)    6.6
set rail(d)    7.8
set rail(e)    9.0
set railwidth  0.6

# Devices stand on this line, above the rails
set base 12.0

# Column riser of each net, metal4 (x within the column). The g riser runs
# over the element's n-well, which is on hi, so that its capacitance goes to
# hi and not to the substrate. Gate capacitance to anything but hi delays the
# chain's return after a large step (eletia design failures and fixes, 3.4).
set riser(hi)  21.0
set riser(lo)  22.0
set riser(g)   25.8

# Element capacitor and its top-plate tap
set capy       80.0
set tapy       75.0

# Chain tracks below the rails, metal3
set tracktop  -1.4
set trackstep  1.2

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Via with pads on both metals, centred on x y
proc via {cut lower upper x y {pad 0.15} {size 0.1}} {
    rect $lower [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    rect $upper [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    rect $cut   [expr {$x-$size}] [expr {$y-$size}] [expr {$x+$size}] [expr {$y+$size}]
}

proc wire {layer x1 y1 x2 y2 {half 0.15}} {
    rect $layer [expr {min($x1,$x2)-$half}] [expr {min($y1,$y2)-$half}] \
                [expr {max($x1,$x2)+$half}] [expr {max($y1,$y2)+$half}]
}

# Metal2 drop from a device terminal at x y to a rail, with both vias
proc drop {x y net} {
    global rail
    via via1 metal1 metal2 $x $y
    wire metal2 $x $y $x $rail($net)
    via via2 metal2 metal3 $x $rail($net)
}

# Rotate a device-local point by the placement orientation
proc turn {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
    }
}

# Kit devices are generated first, each set of sizes once, and their port
# label positions kept in local(KEY,LABEL), so that drawing never leaves the
# cell being drawn.
proc generate {type w l nf} {
    global made local
    set key "$type $w $l $nf"
    set made($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 1]
    load $made($key)
    foreach label {D S G D0 S1 D2 S3} {
        box 0 0 0 0
        if {![catch {findlabel $label}] && [box values] ne "0 0 0 0"} {
            set b [box values]
            set local($key,$label) [list [lindex $b 0] [lindex $b 1]]
        }
    }
    save $made($key)
}

# One kit device, centre at x y; terminals go to term(NAME,LABEL)
proc device {name type w l nf orient x y} {
    global made local term
    set key "$type $w $l $nf"
    box 0 0 0 0
    getcell $made($key) $orient child 0 0 parent $x $y
    identify $name
    foreach label {D S G D0 S1 D2 S3} {
        if {![info exists local($key,$label)]} continue
        set p [turn $orient {*}$local($key,$label)]
        set term($name,$label) [list [expr {$x + [lindex $p 0]}] [expr {$y + [lindex $p 1]}]]
    }
    # gate end nearest the rails, for long devices turned upright
    set g [turn $orient [expr {$l/2.0 - 0.6}] [lindex $local($key,G) 1]]
    set term($name,Gend) [list [expr {$x + [lindex $g 0]}] [expr {$y + [lindex $g 1]}]]
}

proc at {name label} {
    global term
    return $term($name,$label)
}

# Upright long device: source at the bottom, drain at the top, gate on the
# right. The drain comes down on metal2 beside the body, to the left.
proc upright {name type w l x net_d net_g net_s} {
    global base
    set y [expr {$base + $l/2.0 + 0.8}]
    device $name $type $w $l 1 90 $x $y
    lassign [at $name S] sx sy
    drop $sx $sy $net_s
    lassign [at $name Gend] gx gy
    drop $gx $gy $net_g
    lassign [at $name D] dx dy
    set side [expr {$x - $w/2.0 - 0.45}]
    via via1 metal1 metal2 $dx $dy
    wire metal2 $dx $dy $side $dy
    drop_from $side $dy $net_d
}

# Metal2 drop that starts on metal2
proc drop_from {x y net} {
    global rail
    wire metal2 $x $y $x $rail($net)
    via via2 metal2 metal3 $x $rail($net)
}

# Flat device: terminals dropped straight down, gate through the body
proc flat {name type w l x net_d net_g net_s} {
    global base
    set y [expr {$base + $w/2.0 + 0.6}]
    device $name $type $w $l 1 0 $x $y
    lassign [at $name D] dx dy
    drop $dx $dy $net_d
    lassign [at $name S] sx sy
    drop $sx $sy $net_s
    lassign [at $name G] gx gy
    drop $gx $gy $net_g
}

# Tap strip, upright, from the base line to top
proc tap {kind x top net} {
    global base
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    set y0 [expr {$base - 1.0}]
    rect $diffusion [expr {$x-0.32}] $y0 [expr {$x+0.32}] $top
    rect $contact   [expr {$x-0.18}] [expr {$y0+0.14}] [expr {$x+0.18}] [expr {$top-0.14}]
    drop $x [expr {$y0+0.5}] $net
}

# Labelled port on a rectangle of metal in the current cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    label $name c $layer
    port make
}

# Capacitor from the kit's generator; the top plate reaches down to a
# metal5 tap at tapy, where a metal4 riser from the rails lands.
proc capacitor {name w x y top_x bottom_x} {
    global tapy made
    box 0 0 0 0
    getcell $made(cap$w) 0 child 0 0 parent $x [expr {$y + $w/2.0}]
    identify $name
    rect metal6 [expr {$top_x-0.9}] [expr {$tapy-0.9}] [expr {$top_x+0.9}] [expr {$y+3.0}]
    via via5 metal5 metal6 $top_x $tapy 0.9 0.31
    via via4 metal4 metal5 $top_x $tapy 0.2 0.1
    via via4 metal4 metal5 $bottom_x [expr {$y+3.0}] 0.2 0.1
}

# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

foreach {type w l nf} {
    sg13_hv_nmos 1    132 1
    sg13_hv_nmos 1    33  1
    sg13_hv_nmos 1    1   1
    sg13_hv_nmos 6.25 2   1
    sg13_hv_pmos 1    100 1
    sg13_hv_pmos 1    1   1
    sg13_hv_pmos 4    10  1
    sg13_hv_pmos 25   2   4
} {
    generate $type $w $l $nf
}
foreach w {52 20} {
    set made(cap$w) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    load $made(cap$w)
    save $made(cap$w)
}

# -----------------------------------------------------------------------------
# Element column
# -----------------------------------------------------------------------------

load mepr_element

# rails
foreach net {vss nt} {
    rect metal3 0 [expr {$rail($net)-$railwidth/2}] $pitch [expr {$rail($net)+$railwidth/2}]
}
foreach net {lo hi g d e} {
    rect metal3 0.8 [expr {$rail($net)-$railwidth/2}] [expr {$pitch-0.8}] [expr {$rail($net)+$railwidth/2}]
}

# Substrate devices. The long sinks stand upright so that the column stays
# one capacitor wide, and tap strips run beside them along their length. Their
# upper terminal is the vss one, so that the long metal2 return over the
# substrate is on vss and not on the high-impedance gate or wake nodes.
tap p 1.3 [expr {$base + 134.0}] vss
upright Mds sg13_hv_nmos 1 132 4.0  vss nt d   ;# wake sense load
upright Ms  sg13_hv_nmos 1 33  7.0  vss nt g   ;# 150 pA leg sink
upright Mis sg13_hv_nmos 1 33  10.0 vss nt e   ;# wake inverter load
tap p 12.8 [expr {$base + 134.0}] vss
flat Mn sg13_hv_nmos 1 1 15.5 g e vss          ;# power-up gate pull-down

# Tuning diode unit beside the element's own leg sinks, so the 16 units
# spread over the array like the elements and each draws its own mismatch.
flat Mt sg13_hv_nmos 6.25 2 19.0 nt nt vss

# The element's own n-well, tied to hi as the schematic's bodies are, with a
# tap strip at each side
rect nwell 23.6 [expr {$base - 1.8}] 54.0 [expr {$base + 104.0}]
tap n 24.8 [expr {$base + 102.0}] hi
upright Mb sg13_hv_pmos 1 100 27.6 g g hi      ;# leg diode
flat Mi sg13_hv_pmos 1 1 30.6 e d hi           ;# wake inverter
upright Md sg13_hv_pmos 4 10 35.0 d g hi       ;# wake sense

# Pseudo-resistor, four fingers: drains to lo, sources to hi. It sits at the
# same place in every column, so the 16 of them form the common-centroid set.
set y [expr {$base + 12.5 + 0.6}]
device Mr sg13_hv_pmos 25 2 4 0 44.0 $y
foreach label {D0 D2} {
    lassign [at Mr $label] px py
    drop $px $py lo
}
lassign [at Mr D0] px py
drop [expr {2*44.0 - $px}] $py lo
foreach label {S1 S3} {
    lassign [at Mr $label] px py
    drop $px $py hi
}
lassign [at Mr G] gx gy
drop [expr {44.0 - 1.19}] $gy g
tap n 52.4 [expr {$base + 102.0}] hi

# risers: hi and lo down to the chain tracks (drawn in the array), g up to
# the capacitor's top plate
via via3 metal3 metal4 $riser(hi) $rail(hi) 0.2 0.1
wire metal4 $riser(hi) $rail(hi) $riser(hi) [expr {$capy + 3.0}] 0.2
via via3 metal3 metal4 $riser(lo) $rail(lo) 0.2 0.1
via via3 metal3 metal4 $riser(g)  $rail(g)  0.2 0.1
wire metal4 $riser(g) $rail(g) $riser(g) $tapy 0.2

# gate capacitor, g on the top plate, hi on the bottom plate
capacitor Cf 52 [expr {$pitch/2}] $capy $riser(g) $riser(hi)

# element ports, for names in the extracted netlist
foreach net {vss nt} {
    set y $rail($net)
    box values 0.2 [expr {$y-0.2}] 0.6 [expr {$y+0.2}]
    label $net c metal3
}
foreach net {lo hi g d e} {
    set y $rail($net)
    box values 1.0 [expr {$y-0.2}] 1.4 [expr {$y+0.2}]
    label $net c metal3
}
save mepr_element

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

load mepr

set width [expr {$count * $pitch}]
set left  [expr {-$ends}]
set right [expr {$width + $ends}]

# columns
for {set position 0} {$position < $count} {incr position} {
    set k [lindex $order $position]
    set column($k) [expr {$position * $pitch}]
    box 0 0 0 0
    getcell mepr_element 0 child 0 0 parent $column($k) 0
    identify xe$k
}

# through rails in the ends, and the vdd track of the left dummy
foreach net {vss nt} {
    set y0 [expr {$rail($net)-$railwidth/2}]
    set y1 [expr {$rail($net)+$railwidth/2}]
    rect metal3 $left $y0 0 $y1
    rect metal3 $width $y0 $right $y1
}
rect metal3 $left [expr {$rail(vdd)-$railwidth/2}] -2.0 [expr {$rail(vdd)+$railwidth/2}]

# Chain tracks: node j joins hi of element j to lo of element j+1. Node 0 is
# a and node 16 is b, brought out to the left and right edges.
for {set j 0} {$j <= $count} {incr j} {
    set y [expr {$tracktop - $j*$trackstep}]
    set xs {}
    if {$j > 0} {
        set x [expr {$column($j) + $riser(hi)}]
        wire metal4 $x $y $x $rail(hi) 0.2
        via via3 metal3 metal4 $x $y 0.2 0.1
        lappend xs $x
    } else {
        lappend xs [expr {$left + 1.0}]
    }
    if {$j < $count} {
        set x [expr {$column([expr {$j+1}]) + $riser(lo)}]
        wire metal4 $x $y $x $rail(lo) 0.2
        via via3 metal3 metal4 $x $y 0.2 0.1
        lappend xs $x
    } else {
        lappend xs [expr {$right - 1.0}]
    }
    set x0 [expr {min([lindex $xs 0],[lindex $xs 1]) - 0.2}]
    set x1 [expr {max([lindex $xs 0],[lindex $xs 1]) + 0.2}]
    rect metal3 $x0 [expr {$y-0.25}] $x1 [expr {$y+0.25}]
    if {$j == 0} {
        pin a metal3 $x0 [expr {$y-0.25}] [expr {$x0+1.0}] [expr {$y+0.25}]
    } elseif {$j == $count} {
        pin b metal3 [expr {$x1-1.0}] [expr {$y-0.25}] $x1 [expr {$y+0.25}]
    } else {
        box values [expr {$x0+0.1}] [expr {$y-0.2}] [expr {$x0+0.5}] [expr {$y+0.2}]
        label n$j c metal3
    }
}

# left end: a PMOS dummy of the pseudo-resistor, all of it on vdd, where an
# element's n-well would be, and the tuning-line capacitor above it
rect nwell [expr {$left + 3.0}] [expr {$base - 1.8}] [expr {-2.4}] [expr {$base + 28.0}]
tap n [expr {$left + 4.2}] [expr {$base + 26.0}] vdd
set y [expr {$base + 12.5 + 0.6}]
set x [expr {$left + 14.5}]
device Mdummy_p sg13_hv_pmos 25 2 4 0 $x $y
foreach label {D0 S1 D2 S3} {
    lassign [at Mdummy_p $label] px py
    drop $px $py vdd
}
lassign [at Mdummy_p D0] px py
drop [expr {2*$x - $px}] $py vdd
lassign [at Mdummy_p G] gx gy
drop [expr {$x - 1.19}] $gy vdd

# Tuning-line capacitor: top plate on itune, bottom plate on vss
set cx [expr {$left + 12.0}]
set tx [expr {$left + 6.0}]
set bx [expr {$left + 5.0}]
via via3 metal3 metal4 $tx $rail(nt) 0.2 0.1
wire metal4 $tx $rail(nt) $tx $tapy 0.2
via via3 metal3 metal4 $bx $rail(vss) 0.2 0.1
wire metal4 $bx $rail(vss) $bx [expr {$capy + 3.0}] 0.2
capacitor Ct 20 $cx $capy $tx $bx

# right end: NMOS dummies of the leg devices and the tuning diode on vss,
# where an element's substrate devices would be
set x [expr {$width + 4.0}]
upright Mdummy_n1 sg13_hv_nmos 1 33 $x vss vss vss
flat Mdummy_n2 sg13_hv_nmos 6.25 2 [expr {$width + 9.0}] vss vss vss
tap p [expr {$width + 13.0}] [expr {$base + 36.0}] vss

# ports
pin vss   metal3 $left [expr {$rail(vss)-0.3}] [expr {$left+1.0}] [expr {$rail(vss)+0.3}]
pin itune metal3 $left [expr {$rail(nt)-0.3}]  [expr {$left+1.0}] [expr {$rail(nt)+0.3}]
pin vdd   metal3 $left [expr {$rail(vdd)-0.3}] [expr {$left+1.0}] [expr {$rail(vdd)+0.3}]

save mepr
gds write mepr.gds
select top cell
puts "mepr.tcl: wrote [pwd]/mepr.mag and mepr.gds, bounding box [box values]"
quit -noprompt
