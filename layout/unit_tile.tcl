# Unit capacitor and 4x4 tile from the kit's cap_cmim generator
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> unit_tile.tcl

# The generator clamps w and l to 2.0 um unless wmin and lmin are lowered with them.
# cap_surround 0.03 keeps the MIM contact 1.14 um wide so that TopVia1 still fits.
set unit {w 1.2 l 1.2 wmin 1.2 lmin 1.2 cap_surround 0.03}

load cmim_unit -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cu1 {*}$unit
gds write cmim_unit.gds

# The default 0.6 um spacing puts the TopMetal1 columns 1.41 um apart, under TM1.b (1.64 um).
load cmim_tile -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim ct1 {*}$unit nx 4 ny 4 cap_spacing 0.9
gds write cmim_tile.gds

quit -noprompt
