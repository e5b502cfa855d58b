# Drawing helpers shared by the layout scripts, in microns

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Vias below Metal5 are single 0.19 um cuts. Magic draws the metal of a contact no
# larger than the contact itself, so a pad of each metal is painted around it.
proc via {type x y} {
    set pads [dict create via1 {m1 0.3 m2 0.4} via2 {m2 0.4 m3 0.4} via3 {m3 0.4 m4 0.4} via4 {m4 0.4 m5 0.4}]
    dict for {metal size} [dict get $pads $type] { square $metal $x $y $size }
    square $type $x $y 0.2
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via via$level $x $y }
}

proc label_at {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Each generated cell is centred on its own origin. The first copy of a size is
# measured, and every copy is then placed by its centre.
proc device {kind name x y args} {
    global device_size
    set key [list $kind {*}$args]
    if {![info exists device_size($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind probe {*}$args
        select cell probe
        lassign [box values] llx lly urx ury
        set device_size($key) [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        delete
    }
    lassign $device_size($key) width height
    set x0 [expr {$x - $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sg13g2::$kind $name {*}$args
}
