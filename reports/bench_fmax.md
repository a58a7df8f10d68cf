# FO4 benches and the chain at the floor and above

The swing and window benches were run on the netlists that `signoff extract` wrote for the
frequency-floor sizing, at the floor and one step above it at each corner:
`python -m stave.benches BENCH --corners CORNER --fclk F --extracted FOLDER`, with `FOLDER` a copy of
`build/extracted`. Each swing figure is the least high and the greatest low output at the PHI peaks,
and each window figure the longest evaluation, as a share of the footer window. The swing and window
figures are from the bench runs of the frequency-floor sizing and cover its first three gates.

| cell | swing typ 750 MHz | swing typ 900 MHz | swing slow 475 MHz | swing slow 550 MHz |
|---|---|---|---|---|
| boost_buf | 0.976 / 0.010 | 0.948 / 0.033 | 0.978 / 0.011 | 0.954 / 0.032 |
| boost_buf_2 | 0.984 / 0.004 | 0.979 / 0.009 | 0.986 / 0.004 | 0.982 / 0.009 |
| boost_pp | 0.973 / 0.018 | 0.943 / 0.039 | 0.974 / 0.020 | 0.945 / 0.040 |

| cell | window typ 750 MHz | window typ 900 MHz | window slow 475 MHz | window slow 550 MHz |
|---|---|---|---|---|
| boost_buf | 0.81 | 1.55 | 0.93 | 1.58 |
| boost_buf_2 | 0.74 | 1.17 | 0.77 | 1.14 |
| boost_pp | 1.43 | 1.57 | 1.50 | 1.61 |

The chain figures are the highest frequency on a 50 MHz grid on each gate's worst input and side value,
without offsets, on the array nets of extracted cells
(`python -m stave.chain CELL --input PIN --side S --corners C --fmax START 5e7 STOP`, with the chain
bench of commit 0855f23). `doc/cells.rst` gives the cases, the loads and the figures with offsets.

| cell | case | chain typ | chain slow |
|---|---|---|---|
| boost_buf | A | 850 MHz | 500 MHz |
| boost_buf_2 | A | 750 MHz | 450 MHz |
| boost_pp | A with B = 1 | 950 MHz | 550 MHz |
| boost_xor2 | B with A = 0 | 850 MHz | 500 MHz |
| boost_maj3 | A with B = 1, C = 0 | 600 MHz | 350 MHz |

The swing rows hold at every point. The window bench ends an evaluation when the outputs have split by
half of Vth, and boost_pp takes longer than the footer window to get there at the floor, with A and B
both true through its series network, while its chain on the heavier array net holds the floor. The
boost stage resolves the smaller split that the window has left, so the window rows stay at their
stated 350 MHz, where every gate holds them (the sign-off run), and the chain rows of boost_pp hold the floor.
