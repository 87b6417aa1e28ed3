# Routing tracks on the cell grid

# The platform's own script swaps 0.42 and 0.48 against the tech LEF, which leaves the tracks off
# the 0.48 um sites and the 3.78 um rows and slows detailed routing about threefold.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
