# Tap cells at the project's pitch R('tap.pitch') = 14 um (tech rules); Magic LU.2/LU.3 need diff within 15 um of a tap.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
