# Static timing of the six-stage chain

The chain of `tests/cases/sta_chain.toml` (`doc/sta.rst`) was timed in OpenSTA 3.1.0 on the committed
Liberty of commit 77c4a26 at the floor of each corner: `python -m stave.sta tests/cases/sta_chain.toml`.
Times are in ns. The slack of a setup path on a latch data pin (A, B) is taken to the opening edge of
the receiver, and a path that arrives later borrows time and ends with slack 0. The max borrow is the
pulse width less the library setup time. A setup path on A_N or B_N is checked at the closing edge.

## Direct paths at typ, 750 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y s2/A | phi fall | phi_b fall | 0.0000 | 0.6336 | 0.3329 |
| s1 | s2 | hold | s1/PHI s1/Y_N s2/A_N | phi fall | phi_b rise | 0.0000 |  | 0.2654 |
| s2 | s3 | setup | s2/PHI s2/Y s3/A | phi_b fall | phi fall | 0.0000 | 0.6050 | 0.3064 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.2063 |
| s3 | s4 | setup | s3/A s3/Y s4/A | phi fall | phi_b fall | 0.2586 | 0.6444 | 0.0000 |
| s3 | s4 | hold | s3/PHI s3/Y_N s4/A_N | phi fall | phi_b rise | 0.0000 |  | 0.2654 |
| s1 | s4 | setup | s1/PHI s1/Y s4/B | phi fall | phi_b fall | 0.0000 | 0.5909 | 0.3329 |
| s1 | s4 | hold | s1/PHI s1/Y s4/B | phi fall | phi_b rise | 0.0000 |  | 0.2855 |
| s4 | s5 | setup | s4/A s4/Y s5/A | phi_b fall | phi fall | 0.4969 | 0.6413 | 0.0000 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.2063 |
| s5 | s6 | setup | s5/A s5/Y s6/A | phi fall | phi_b fall | 0.3569 | 0.6624 | 0.0000 |
| s5 | s6 | hold | s5/PHI s5/Y_N s6/A_N | phi fall | phi_b rise | 0.0000 |  | 0.2513 |
| s3 | s6 | setup | s3/A s3/Y s6/B | phi fall | phi_b fall | 0.2586 | 0.6228 | 0.0000 |
| s3 | s6 | hold | s3/PHI s3/Y s6/B | phi fall | phi_b rise | 0.0000 |  | 0.2855 |

## Direct paths at slow, 475 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y s2/A | phi fall | phi_b fall | 0.0000 | 0.9749 | 0.5205 |
| s1 | s2 | hold | s1/PHI s1/Y s2/A | phi fall | phi_b rise | 0.0000 |  | 0.4091 |
| s2 | s3 | setup | s2/PHI s2/Y s3/A | phi_b fall | phi fall | 0.0000 | 0.9657 | 0.4715 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.3875 |
| s3 | s4 | setup | s3/A s3/Y s4/A | phi fall | phi_b fall | 0.3976 | 0.9958 | 0.0000 |
| s3 | s4 | hold | s3/PHI s3/Y s4/A | phi fall | phi_b rise | 0.0000 |  | 0.4091 |
| s1 | s4 | setup | s1/PHI s1/Y s4/B | phi fall | phi_b fall | 0.0000 | 0.8987 | 0.5205 |
| s1 | s4 | hold | s1/PHI s1/Y s4/B | phi fall | phi_b rise | 0.0000 |  | 0.4355 |
| s4 | s5 | setup | s4/A s4/Y s5/A | phi_b fall | phi fall | 0.6864 | 0.9852 | 0.0000 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.3551 |
| s5 | s6 | setup | s5/A s5/Y s6/A | phi fall | phi_b fall | 0.5015 | 0.9978 | 0.0000 |
| s5 | s6 | hold | s5/PHI s5/Y_N s6/A_N | phi fall | phi_b rise | 0.0000 |  | 0.3871 |
| s3 | s6 | setup | s3/A s3/Y s6/B | phi fall | phi_b fall | 0.3976 | 0.9607 | 0.0000 |
| s3 | s6 | hold | s3/PHI s3/Y s6/B | phi fall | phi_b rise | 0.0000 |  | 0.4355 |

No direct path fails at either corner. The setup paths from s3, s4 and s5 start at a data pin with time
given to the startpoint, which comes from the paths through a stage below.

## Paths through a stage

OpenSTA times A_N and B_N as combinational pins, so these paths pass a stage whose enable is closed.
They cannot occur in the circuit, and each one fails.

### typ

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s3 | setup | s1/PHI s1/Y_N s2/Y s3/A | phi fall | phi fall | 0.6023 | 0.6023 | -0.1355 (fails) |
| s2 | s4 | setup | s2/PHI s2/Y_N s3/Y s4/A | phi_b fall | phi_b fall | 0.6444 | 0.6444 | -0.3227 (fails) |
| s1 | s4 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/A_N | phi fall | phi_b rise | 0.0000 |  | -0.1905 (fails) |
| s1 | s5 | setup | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/Y_N s5/A_N | phi fall | phi rise | 0.0000 |  | -1.3071 (fails) |
| s2 | s5 | hold | s2/PHI s2/Y_N s3/Y_N s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | -0.1400 (fails) |
| s2 | s6 | setup | s2/PHI s2/Y_N s3/Y_N s4/Y_N s5/Y_N s6/A_N | phi_b fall | phi_b rise | 0.0000 |  | -1.6629 (fails) |
| s1 | s6 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/Y_N s5/Y_N s6/A_N | phi fall | phi_b rise | 0.0000 |  | -0.6606 (fails) |
| s2 | s6 | setup | s2/PHI s2/Y_N s3/Y s6/B | phi_b fall | phi_b fall | 0.6228 | 0.6228 | -0.3442 (fails) |
| s1 | s6 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s6/B_N | phi fall | phi_b rise | 0.0000 |  | -0.1710 (fails) |

### slow

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s3 | setup | s1/PHI s1/Y_N s2/Y s3/A | phi fall | phi fall | 0.9294 | 0.9294 | -0.2311 (fails) |
| s2 | s4 | setup | s2/PHI s2/Y_N s3/Y s4/A | phi_b fall | phi_b fall | 0.9958 | 0.9958 | -0.4960 (fails) |
| s1 | s4 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/A_N | phi fall | phi_b rise | 0.0000 |  | -0.2247 (fails) |
| s1 | s5 | setup | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/Y_N s5/A_N | phi fall | phi rise | 0.0000 |  | -2.0559 (fails) |
| s2 | s5 | hold | s2/PHI s2/Y_N s3/Y_N s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | -0.1456 (fails) |
| s2 | s6 | setup | s2/PHI s2/Y_N s3/Y_N s4/Y_N s5/Y_N s6/A_N | phi_b fall | phi_b rise | 0.0000 |  | -2.5236 (fails) |
| s1 | s6 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s4/Y_N s5/Y_N s6/A_N | phi fall | phi_b rise | 0.0000 |  | -0.9488 (fails) |
| s2 | s6 | setup | s2/PHI s2/Y_N s3/Y s6/B | phi_b fall | phi_b fall | 0.9607 | 0.9607 | -0.5310 (fails) |
| s1 | s6 | hold | s1/PHI s1/Y_N s2/Y_N s3/Y_N s6/B_N | phi fall | phi_b rise | 0.0000 |  | -0.1919 (fails) |
