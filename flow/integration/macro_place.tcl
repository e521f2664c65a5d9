# -----------------------------------------------------------------------------
# macro_place.tcl  Fixed place of the hard macro
# -----------------------------------------------------------------------------
# The origin is a multiple of 0.42 um in x and 0.48 um in y, so the macro's
# Metal2 pins stay on the platform's Metal2 tracks and its Metal3 pins on the
# Metal3 tracks.
place_macro -macro_name u_rom -location {50.40 48.00} -orientation R0
