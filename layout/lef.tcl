# Block abstract
# Usage: PYTHON_EXE=python LEF_CELL=name magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/lef.tcl </dev/null, from the project's root, writes build/layout/NAME.lef from build/layout/NAME.gds.

proc abstract {cell} {
    set gds build/layout/$cell.gds
    set target build/layout/$cell.lef
    if {![file exists $gds]} {
        error "there is no $gds"
    }
    if {[tech name] ne "sky130A"} {
        error "Magic runs on [tech name], not sky130A: give it the kit's magicrc"
    }

    # read the layout
    puts "lef: reading $gds"
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell

    # Take the outline from KLayout, because Magic keeps no select implants and its own box stops short of them.
    set extent [exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).dbbox()
print(" ".join(f"{value:.3f}um" for value in (box.left, box.bottom, box.right, box.top)))
} $gds $cell]
    property FIXED_BBOX $extent
    puts "lef: outline $extent"

    # pins on the labelled metal, obstructions over the rest
    file delete -force $target
    lef write $target -hide
    if {![file exists $target]} {
        error "Magic wrote no $target"
    }
    set text [read [set file [open $target]]]
    close $file
    puts "lef: wrote $target, [regexp -all {\n  PIN } $text] pins"
}

# Magic ends a batch script that fails with status 0, so each error leaves with 1 here.
if {[catch {abstract $env(LEF_CELL)} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
