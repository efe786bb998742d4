# Dickson chain layout

set stages 24
set pitch 32.2
set island_y 8.6
set cap_y [expr {$island_y + 35.3}]
set island_dx -8.0
set out build/layout

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place a kit device with its centre at x, y
proc device {name x y args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x * 200 - ($x1 + $x2) / 2}]
    set dy [expr {$y * 200 - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# Draw the well strap of one island
# The n-well ring tap and the p-well tap lie under one metal1 frame, which
# joins the named terminal of the diode at one point. The body of the device
# is the frame's net, so a wrong net here shows as a body mismatch in LVS.
proc well_strap {x y net} {
    rect m1 [expr {$x - 3.0}] [expr {$y - 7.8}] [expr {$x + 3.0}] [expr {$y - 5.95}]
    rect m1 [expr {$x - 3.0}] [expr {$y + 5.95}] [expr {$x + 3.0}] [expr {$y + 7.8}]
    rect m1 [expr {$x - 3.0}] [expr {$y - 7.8}] [expr {$x - 0.85}] [expr {$y + 7.8}]
    rect m1 [expr {$x + 0.85}] [expr {$y - 7.8}] [expr {$x + 3.0}] [expr {$y + 7.8}]
    switch $net {
        anode   { rect m1 [expr {$x - 0.85}] [expr {$y - 0.5}] [expr {$x - 0.4}] [expr {$y + 0.5}] }
        cathode { rect m1 [expr {$x + 0.4}] [expr {$y - 0.5}] [expr {$x + 0.85}] [expr {$y + 0.5}] }
        default { error "well_strap: no terminal $net" }
    }
}

# Draw one island: diode-connected device in its own deep n-well
proc island {k x y} {
    device M$k $x $y sky130::sky130_fd_pr__nfet_01v8_lvt M$k w 10 l 0.5 nf 1 viagl 100 viagr 100

    # Deep n-well inside an n-well ring
    rect dnwell [expr {$x - 2.83}] [expr {$y - 7.63}] [expr {$x + 2.83}] [expr {$y + 7.63}]
    rect nwell [expr {$x - 3.23}] [expr {$y - 8.03}] [expr {$x + 3.23}] [expr {$y + 8.03}]
    box values [expr {$x - 1.8}]um [expr {$y - 6.6}]um [expr {$x + 1.8}]um [expr {$y + 6.6}]um
    erase nwell

    # N-tap along the ring
    foreach side {-1 1} {
        set inner [expr {$x + $side * 2.2}]
        set outer [expr {$x + $side * 2.8}]
        rect nsd [expr {min($inner, $outer)}] [expr {$y - 7.4}] [expr {max($inner, $outer)}] [expr {$y + 7.4}]
        rect nsd [expr {$x - 2.8}] [expr {$y + $side * 7.4}] [expr {$x + 2.8}] [expr {$y + $side * 6.8}]
    }
    foreach side {-1 1} {
        set inner [expr {$x + $side * 2.3}]
        set outer [expr {$x + $side * 2.7}]
        rect nsc [expr {min($inner, $outer)}] [expr {$y - 7.2}] [expr {max($inner, $outer)}] [expr {$y + 7.2}]
        rect li [expr {min($inner, $outer)}] [expr {$y - 7.3}] [expr {max($inner, $outer)}] [expr {$y + 7.3}]
        rect mcon [expr {min($inner, $outer)}] [expr {$y - 7.0}] [expr {max($inner, $outer)}] [expr {$y + 7.0}]
    }

    # Gate to drain at both poly contacts
    foreach side {-1 1} {
        set y1 [expr {$y + $side * 5.16}]
        set y2 [expr {$y + $side * 5.39}]
        rect m1 [expr {$x - 0.54}] [expr {min($y1, $y2)}] [expr {$x + 0.23}] [expr {max($y1, $y2)}]
        rect m1 [expr {$x - 0.54}] [expr {$y - 5.39}] [expr {$x - 0.25}] [expr {$y + 5.39}]
    }
    rect m1 [expr {$x + 0.25}] [expr {$y - 5.0}] [expr {$x + 0.54}] [expr {$y + 5.0}]

    # Drain and source up to metal2
    foreach dx {-0.395 0.395} {
        rect m2 [expr {$x + $dx - 0.145}] [expr {$y - 4.9}] [expr {$x + $dx + 0.145}] [expr {$y + 4.9}]
        rect via1 [expr {$x + $dx - 0.135}] [expr {$y - 4.8}] [expr {$x + $dx + 0.135}] [expr {$y + 4.8}]
    }
}

# Stage capacitor: two 29 x 29 um MIM units, bottom plate on the phase
# The top plate's contact and its metal4 are kept to a 1.1 um strip down the
# middle (ccov 4), because Magic counts metal4 over capm as metal4 over the
# metal3 plate, a capacitance that the kit's MIM model already holds. Returns
# the x of the strip, which is the MIM's centre and not the box's.
proc capacitor {k x y} {
    device C$k $x $y sky130::sky130_fd_pr__cap_mim_m3_1 C$k w 29 l 29 nx 1 ny 2 ccov 4
    select cell C$k
    set left [lindex [box values] 0]
    select clear
    return [expr {$left / 200.0 + 0.2 + 29 / 2.0}]
}

load dickson -silent
snap internal

# Stages stepped along the row
for {set k 1} {$k <= $stages + 1} {incr k} {
    set cx [expr {($k - 1) * $pitch + 16.0}]
    set ix [expr {$cx + $island_dx}]
    island $k $ix $island_y
    well_strap $ix $island_y anode

    # Node wire from this source to the next drain
    set next [expr {$ix + $pitch}]
    if {$k <= $stages} {
        rect m2 [expr {$ix + 0.25}] [expr {$island_y - 0.25}] [expr {$next - 0.25}] [expr {$island_y + 0.25}]
        port_label n$k m2 [expr {$ix + 4}] [expr {$island_y - 0.25}] [expr {$ix + 5}] [expr {$island_y + 0.25}]
    } else {
        rect m2 [expr {$ix + 0.25}] [expr {$island_y - 0.25}] [expr {$ix + 6}] [expr {$island_y + 0.25}]
        port_label vout m2 [expr {$ix + 5}] [expr {$island_y - 0.25}] [expr {$ix + 6}] [expr {$island_y + 0.25}]
    }
    if {$k > $stages} continue

    # Capacitor, top plate down to the node wire
    set sx [capacitor $k $cx $cap_y]
    rect m4 [expr {$sx - 0.5}] [expr {$island_y - 0.5}] [expr {$sx + 0.5}] [expr {$cap_y - 29.0}]
    rect m3 [expr {$sx - 0.5}] [expr {$island_y - 0.5}] [expr {$sx + 0.5}] [expr {$island_y + 0.5}]
    rect via3 [expr {$sx - 0.3}] [expr {$island_y - 0.3}] [expr {$sx + 0.3}] [expr {$island_y + 0.3}]
    rect m2 [expr {$sx - 0.5}] [expr {$island_y - 0.5}] [expr {$sx + 0.5}] [expr {$island_y + 0.5}]
    rect via2 [expr {$sx - 0.3}] [expr {$island_y - 0.3}] [expr {$sx + 0.3}] [expr {$island_y + 0.3}]

    # Bottom plate to its phase bus, odd stages up to ph1, even down to ph2
    if {$k % 2} {
        rect m3 [expr {$cx - 10}] [expr {$cap_y + 29.9}] [expr {$cx + 10}] [expr {$cap_y + 31.5}]
    } else {
        rect m3 [expr {$cx - 10}] [expr {$cap_y - 31.5}] [expr {$cx + 10}] [expr {$cap_y - 29.9}]
    }
}

# Input wire and the two phase buses
set ix [expr {16.0 + $island_dx}]
rect m2 [expr {$ix - 6}] [expr {$island_y - 0.25}] [expr {$ix - 0.25}] [expr {$island_y + 0.25}]
port_label vin m2 [expr {$ix - 6}] [expr {$island_y - 0.25}] [expr {$ix - 5}] [expr {$island_y + 0.25}]
set left 0.5
set right [expr {($stages - 1) * $pitch + 31.5}]
rect m3 $left [expr {$cap_y + 31.4}] $right [expr {$cap_y + 34.4}]
rect m3 $left [expr {$cap_y - 34.4}] $right [expr {$cap_y - 31.4}]
port_label ph1 m3 $left [expr {$cap_y + 31.4}] [expr {$left + 3}] [expr {$cap_y + 34.4}]
port_label ph2 m3 $left [expr {$cap_y - 34.4}] [expr {$left + 3}] [expr {$cap_y - 31.4}]

# Substrate tap
set tx [expr {$ix - 6}]
rect psd $tx [expr {$island_y + 2}] [expr {$tx + 1.0}] [expr {$island_y + 6}]
rect psc [expr {$tx + 0.2}] [expr {$island_y + 2.2}] [expr {$tx + 0.8}] [expr {$island_y + 5.8}]
rect li [expr {$tx + 0.2}] [expr {$island_y + 2.1}] [expr {$tx + 0.8}] [expr {$island_y + 5.9}]
rect mcon [expr {$tx + 0.2}] [expr {$island_y + 2.4}] [expr {$tx + 0.8}] [expr {$island_y + 5.6}]
rect m1 [expr {$tx + 0.1}] [expr {$island_y + 2.3}] [expr {$tx + 0.9}] [expr {$island_y + 5.7}]
port_label vss m1 [expr {$tx + 0.1}] [expr {$island_y + 2.3}] [expr {$tx + 0.9}] [expr {$island_y + 5.7}]

# Check and write
select top cell
drc catchup
set errors [drc listall count total]
puts "dickson: drc errors $errors"
foreach {why boxes} [drc listall why] { puts "dickson: [llength $boxes] x $why [lindex $boxes 0]" }
file mkdir $out
cd $out
gds write dickson.gds
quit -noprompt
