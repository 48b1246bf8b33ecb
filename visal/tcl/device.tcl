# Device generation for one kit device

# Read the request
set generator $::env(VISAL_GENERATOR)
set request $::env(VISAL_PARAMS)
set cellname $::env(VISAL_CELL)
set outdir $::env(VISAL_OUT)

proc fail {message} {
    global outdir
    set handle [open [file join $outdir status] w]
    puts $handle "error: $message"
    close $handle
    quit -noprompt
}

if {[info procs sky130::${generator}_defaults] eq ""} {
    fail "the kit has no generator for device $generator"
}

# Merge the request into the generator's defaults
set defaults [sky130::${generator}_defaults]
foreach key [dict keys $request] {
    if {![dict exists $defaults $key]} {
        fail "parameter $key is not a parameter of $generator"
    }
}
set parameters [dict merge $defaults $request]

# Let the generator's own check judge the request
set checked [sky130::${generator}_check $parameters]
foreach key [dict keys $request] {
    set asked [dict get $request $key]
    set kept [dict get $checked $key]
    if {[string is double -strict $asked] && [string is double -strict $kept]} {
        set same [expr {abs($asked - $kept) <= 1e-9 * (abs($asked) + 1)}]
    } else {
        set same [expr {$asked eq $kept}]
    }
    if {!$same} {
        fail "parameter $key = $asked cannot be drawn by $generator (its check would draw $kept)"
    }
}

# Draw the device
cd $outdir
cellname rename (UNNAMED) $cellname
load $cellname
box values 0 0 0 0
sky130::${generator}_draw $checked
select clear
property parameters $checked
save $cellname

# Extract before writing GDS, because after a GDS write Magic finds no resistor device
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o $cellname.spice
gds write $cellname.gds

set handle [open status w]
puts $handle "ok"
close $handle
quit -noprompt
