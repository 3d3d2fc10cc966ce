# Drawing helpers shared by the layout scripts

# Snap a coordinate in um to the 5 nm grid
proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint a rectangle given by two corners in um
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um \
        [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

# Bounding box of a placed instance, in internal units
proc bbox {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# Move a placed instance so that its origin sits at x y in um
proc place {instance x y} {
    select cell $instance
    move to [um $x]um [um $y]um
    select clear
}
