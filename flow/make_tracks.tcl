# Routing tracks for the logic's flow on ihp-sg13g2: Metal1 to Metal5 on the standard cells' own
# grid (0.48 um in x, 0.42 um in y; the cells' pin pitch and row height / 9), in place of the
# platform's tracks, which miss that grid ('signoff help closing', ihp-sg13g2). TopMetal1/2 as the
# platform has them (unused: routing stops at Metal5).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
