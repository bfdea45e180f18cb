# ------------------------------------------------------------------------------
# make_tracks_metal2_one_pitch_over.tcl    Metal2 tracks one pitch off, a test case
# ------------------------------------------------------------------------------

make_tracks Metal1 -x_offset 0.24  -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal2 -x_offset 0.72  -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24  -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24  -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24  -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
