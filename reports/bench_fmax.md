# Highest phi frequency of the swing and window benches

Each figure is the last step of a fixed upward search from 100 MHz in 50 MHz steps before the cell's
first miss of any of its rows, on the netlists that `signoff extract` wrote at commit 88a863f:
`python -m stave.benches BENCH --corners CORNER --fmax 100e6 50e6 1000e6 --extracted build/fmax`,
with `build/fmax` a copy of `build/extracted`. The rows are those of `signoff/stave.limits.toml` (swing:
high output at least 0.9 and low output at most 0.1 of Vphi at the PHI peak with FO4 load; window:
evaluation within the footer window).

| cell | swing typ | window typ | swing slow | window slow |
|---|---|---|---|---|
| boost_buf | 600 MHz | 650 MHz | 350 MHz | 350 MHz |
| boost_pp | 550 MHz | 500 MHz | 350 MHz | 300 MHz |

The stated fclk of the benches is 350 MHz at both corners. boost_buf meets it at both corners.
boost_pp meets it at typ, and at slow it meets the swing rows and misses the window row, which
`signoff/pending` lists. Both cells stay below the fmax of the registered sg13g2_stdcell 4-bit
multiplier (673 MHz typ, 425 MHz slow, from `make static-fmax`), which the array must beat.
