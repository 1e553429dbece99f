# ==================================================================================================
# clock_names.tcl   Clock tree names without brackets
# ==================================================================================================

# The tree builder names its buffers and nets after the clock net pins[0]. The final SPEF then
# spells those buffers in a form that OpenSTA cannot match, so their pins lose their parasitics.
# Every name that carries pins[0], except the port's own net, is renamed to carry tck instead.

set block [ord::get_db_block]

foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string first {pins[0]} $name] >= 0} {
        $inst rename [string map {pins[0] tck} $name]
    }
}

foreach net [$block getNets] {
    set name [$net getName]
    if {$name ne {pins[0]} && [string first {pins[0]} $name] >= 0} {
        $net rename [string map {pins[0] tck} $name]
    }
}
