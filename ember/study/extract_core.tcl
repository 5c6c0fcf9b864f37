# Extract the labelled study copy of ember_fadb_core with parasitic capacitance

foreach name {STUDY_GDS STUDY_CELL STUDY_OUT} {
    if {![info exists env($name)]} {
        puts stderr "STUDY ERROR: $name is not set"
        quit -noprompt
    }
}
set folder [file dirname $env(STUDY_OUT)]

# read the layout
drc off
gds readonly true
gds read $env(STUDY_GDS)
if {[lsearch [cellname list allcells] $env(STUDY_CELL)] < 0} {
    puts stderr "STUDY ERROR: no cell $env(STUDY_CELL) in $env(STUDY_GDS)"
    quit -noprompt
}
load $env(STUDY_CELL)
select top cell

# devices, junctions and wiring capacitance, no wire resistance
cd $folder
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no adjust
extract all

# one flat subcircuit, every capacitor kept
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o $env(STUDY_OUT)

# report every extraction warning for the caller to judge
set count [feedback count]
for {set index 1} {$index <= $count} {incr index} {
    feedback find $index
    foreach line [split [feedback why] "\n"] {
        puts "STUDY FEEDBACK $line"
    }
}
puts "STUDY DONE"
quit -noprompt
