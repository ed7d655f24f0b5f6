# Held-out points of pamet validate for the release flow. The fitting code never reads this file.
# One whole corner of each process at a corner that is no anchor, one of our low-supply corners, and two slew pairs
# off the constraint grid at tt_025C_1v80, far off the diagonal as a synchroniser's first stage sees them.
cell = "sky130_fd_sc_hd__dfxtp_1"

[[point]]
corner = "tt_100C_1v80"

[[point]]
corner = "ff_100C_1v65"

[[point]]
corner = "ss_n40C_1v60"

[[point]]
corner = "tt_025C_1v20"

[[point]]
corner = "tt_025C_1v80"
clock_slew_ns = 0.05
data_slew_ns = 1.2

[[point]]
corner = "tt_025C_1v80"
clock_slew_ns = 1.2
data_slew_ns = 0.05
