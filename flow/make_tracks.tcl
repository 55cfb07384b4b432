# Routing tracks for ospod_byte: the tech LEF's pitches on Metal1 to Metal5, 0.48 um across (the cells' site
# width) and 0.42 um along the rows (a ninth of the row height), so that tracks meet the cells' pins. The
# platform's own file gives Metal2 and Metal4 0.42 um across, off the cells' grid. TopMetal1 and TopMetal2
# (the power grid's layers, no signal routing) as the platform has them.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
