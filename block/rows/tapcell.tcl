# Name jv_tap_1 here: the platform's tapcell.tcl takes TAP_CELL_NAME, which the platform's
# config.mk sets to its own tap after ours (Design review of the Jevra architecture, DR3)
tapcell \
  -distance 14 \
  -tapcell_master jv_tap_1
