# known-answer layouts of the path resistance measurement, written to paths_cases.gds (units: um)
# Each net runs from a port label to the drain of its own 1 um nfet. Pairs of nets differ in one
# feature only, so that the device's own stripe and contacts cancel in their difference.

drc off
set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
cellname create cases
load cases -silent

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# nfet at (x, y) with its drain stripe (m1, 0.105 to 0.335 um right of the centre) and its
# source and gate on their own labels
proc nfet {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $::device child 0 0
    identify $name
    port_label ${name}_g m1 [expr {$x - 0.5}] [expr {$y + 0.69}] [expr {$x + 0.5}] [expr {$y + 0.89}]
    box [expr {$x - 0.335}]um [expr {$y - 0.5}]um [expr {$x - 0.105}]um [expr {$y + 0.5}]um
    label ${name}_s FreeSans 0.3um 0 0 0 c m1
    port make
}

# metal-1 wires of 0.5 um, 20 and 220 um long: 400 squares apart
foreach {net length y} {short 20 0 long 220 10} {
    nfet M$net 0 $y
    rect m1 0.105 [expr {$y - 0.25}] $length [expr {$y + 0.25}]
    port_label $net m1 [expr {$length - 0.5}] [expr {$y - 0.25}] $length [expr {$y + 0.25}]
}

# via stacks from a metal-4 port down to metal 1: one cut of each via, or 4 x 4 cuts of each.
# A contact area of n cuts is n * size + (n - 1) * spacing + 2 * border of the kit's GDS rule.
foreach {net via1 via2 via3 y} {single 0.26 0.28 0.32 20 array 1.22 1.48 1.52 30} {
    nfet M$net 0 $y
    set y0 [expr {$y - 1.0}]
    set y1 [expr {$y + 1.0}]
    rect m1 0.105 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}]
    rect m1 1.5 $y0 3.5 $y1
    rect m2 1.5 $y0 6.5 $y1
    rect m3 4.5 $y0 9.5 $y1
    port_label $net m4 7.5 $y0 10.5 $y1

    # cuts after the metal, so that no metal paint lands on a contact
    foreach {layer size x} [list via1 $via1 2.5 via2 $via2 5.5 via3 $via3 8.5] {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

gds write paths_cases.gds
quit -noprompt
