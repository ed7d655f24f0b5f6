# Metastability of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `pamet characterise --corner tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1` at commit 1917dc0085eb, with every value from its own ngspice runs on the extracted netlist. Slews are 500 ps on CLK and 500 ps on D, with 0.5 fF on Q.

| data edge | s0 (ps) | t_nom (ps) | τ (ps) | τ new, old (ps) | Tw (ps) | Tw new, old (ps) | τ from t_res, new side (ps) |
|---|---|---|---|---|---|---|---|
| rise | 76.063 | 399.71 | 71.38 | 69.90, 72.86 | 18.901 | 7.948, 10.953 | 72.25 |
| fall | 211.501 | 411.23 | 66.82 | 62.44, 71.21 | 15.535 | 13.681, 1.854 | 71.04 |

## Loops

τ_loop is 1/λ of the linearised loop, with G at the operating point and C at f = 1/(2π·τ_loop).

| loop | trip (V) | other node (V) | f (GHz) | τ_loop (ps) |
|---|---|---|---|---|
| master | 0.7790 | 0.7890 | 2.224 | 71.33 |
| slave | 0.7983 | 0.7784 | 2.282 | 69.67 |

## Step convergence

The metastable runs use a maximum step of τ_loop/40. Each edge was characterised again at half that step, and τ must hold within 0.15% and Tw within 1%.

| data edge | step (ps) | τ (ps) | τ at half step (ps) | change | Tw (ps) | Tw at half step (ps) | change | holds |
|---|---|---|---|---|---|---|---|---|
| rise | 1.783 | 71.379 | 71.384 | 0.0064% | 18.9008 | 18.9031 | 0.0126% | yes |
| fall | 1.783 | 66.821 | 66.822 | 0.0021% | 15.5353 | 15.5455 | 0.0658% | yes |

## Setup and hold at the grid centre

| constraint | data edge | CLK slew (ps) | D slew (ps) | value (ps) | clean clock-to-Q (ps) | runs |
|---|---|---|---|---|---|---|
| setup | rise | 500 | 500 | 98.33 | 399.91 | 17 |
| setup | fall | 500 | 500 | 224.71 | 411.23 | 20 |
| hold | rise | 500 | 500 | -64.45 | 411.23 | 19 |
| hold | fall | 500 | 500 | -141.04 | 399.96 | 19 |
