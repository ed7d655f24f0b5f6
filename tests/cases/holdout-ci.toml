# Held-out point of pamet validate in CI: the sample's own corner, against the reference it already measures.
cell = "sky130_fd_sc_hd__dfxtp_1"

[[point]]
corner = "tt_025C_1v80"
