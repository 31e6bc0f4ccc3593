# The stock tracks miss the cells' 0.48 x 0.42 um pin grid, which slows detailed routing threefold.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Detailed routing builds its grid from the tracks of every layer, routed or not, so the top
# metals' tracks are kept on that grid too.
make_tracks TopMetal1 -x_offset 1.44 -x_pitch 2.40 -y_offset 1.26 -y_pitch 2.52
make_tracks TopMetal2 -x_offset 2.40 -x_pitch 4.32 -y_offset 2.10 -y_pitch 4.20
