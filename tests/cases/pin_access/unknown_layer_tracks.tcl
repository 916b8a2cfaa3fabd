# ==========================================================================
# unknown_layer_tracks.tcl   tracks on a layer the platform lacks
# ==========================================================================

make_tracks Metal9 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
