# Layout helpers shared by the drawn blocks

# label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# generate a kit cell in a scratch cell of its own
# A second gencell call with the same instance name turns the first cell into
# the second device, so every kit cell gets its own scratch cell.
set scratch_count 0
proc make_cell {generator args} {
    global scratch_count
    incr scratch_count
    cellname create scratch$scratch_count
    load scratch$scratch_count
    box values 0 0 0 0
    magic::gencell $generator device {*}$args
    return [instance list celldef device]
}
