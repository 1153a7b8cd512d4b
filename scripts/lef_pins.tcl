# Use and direction of every pin of pudvane_slicer, as OpenROAD reads the macro's LEF
# Run from the project root: openroad -no_init -no_splash -exit scripts/lef_pins.tcl
# MACRO_LEF names another LEF of the macro.

set lef build/layout/pudvane_slicer.lef
if {[info exists ::env(MACRO_LEF)]} { set lef $::env(MACRO_LEF) }
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $lef

set master NULL
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findMaster pudvane_slicer]
    if {$found ne "NULL"} { set master $found }
}
if {$master eq "NULL"} {
    puts stderr "lef_pins: $lef holds no macro pudvane_slicer"
    exit 1
}

# OpenROAD reads a pin with no USE as SIGNAL and one with no DIRECTION as INPUT.
foreach mterm [$master getMTerms] {
    puts "pin [$mterm getName] use [$mterm getSigType] direction [$mterm getIoType]"
}
