# =============================================================================
# padcell.tcl : extraction of the kit's analog pad cell
# =============================================================================

set root [pwd]
set folder [file join $root build padcell]
file mkdir $folder
cd $folder

# The kit's schematic of the cell holds its ESD devices only, so the pad
# metal and the wiring come from its drawn layout.
gds readonly true
gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
load sg13g2_IOPadAnalog

# iovss and vss are one substrate net in the layout, so the cell is
# extracted flat, with capacitance only.
flatten sg13g2_IOPadAnalog_flat
load sg13g2_IOPadAnalog_flat
select top cell
extract do capacitance
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o sg13g2_IOPadAnalog_flat.spice
quit -noprompt
