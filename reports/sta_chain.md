# Static timing of the six-stage chain

The chain of `tests/cases/sta_chain.toml` (`doc/sta.rst`) was timed in OpenSTA 3.1.0 on the committed
Liberty of the pulse-width change at the floor of each corner: `python -m stave.sta
tests/cases/sta_chain.toml`. Times are in ns. The slack of a setup path on a latch data pin is taken
to the opening edge of the receiver. The pulse-width check of each PHI pin sets the table of its cell
against half the period, the low pulse at the load of Y and the high pulse at the load of Y_N, and it
is what bounds the frequency (`doc/liberty.rst`, Frequency limit).

## Direct paths at typ, 750 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y_N s2/A_N | phi fall | phi_b fall | 0.0000 | 0.6148 | 0.3510 |
| s1 | s2 | hold | s1/PHI s1/Y s2/A | phi fall | phi_b rise | 0.0000 |  | 0.0935 |
| s2 | s3 | setup | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi fall | 0.0000 | 0.5533 | 0.3233 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.0649 |
| s3 | s4 | setup | s3/PHI s3/Y_N s4/A_N | phi fall | phi_b fall | 0.0000 | 0.6148 | 0.3510 |
| s3 | s4 | hold | s3/PHI s3/Y s4/A | phi fall | phi_b rise | 0.0000 |  | 0.0935 |
| s1 | s4 | setup | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b fall | 0.0000 | 0.4841 | 0.3510 |
| s1 | s4 | hold | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b rise | 0.0000 |  | 0.1301 |
| s4 | s5 | setup | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi fall | 0.0000 | 0.5533 | 0.3233 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.0649 |
| s5 | s6 | setup | s5/PHI s5/Y s6/A | phi fall | phi_b fall | 0.0000 | 0.6387 | 0.3845 |
| s5 | s6 | hold | s5/PHI s5/Y s6/A | phi fall | phi_b rise | 0.0000 |  | 0.1527 |
| s3 | s6 | setup | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b fall | 0.0000 | 0.4841 | 0.3510 |
| s3 | s6 | hold | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b rise | 0.0000 |  | 0.1301 |

## Pulse width at typ, 750 MHz

| pin | pulse | required | actual | slack |
|---|---|---|---|---|
| s1/PHI | high | 0.5960 | 0.6667 | 0.0706 |
| s3/PHI | high | 0.5960 | 0.6667 | 0.0706 |
| s1/PHI | low | 0.5626 | 0.6667 | 0.1041 |
| s3/PHI | low | 0.5626 | 0.6667 | 0.1041 |
| s2/PHI | high | 0.5595 | 0.6667 | 0.1072 |
| s4/PHI | high | 0.5595 | 0.6667 | 0.1072 |
| s2/PHI | low | 0.5505 | 0.6667 | 0.1162 |
| s4/PHI | low | 0.5505 | 0.6667 | 0.1162 |
| s6/PHI | high | 0.5374 | 0.6667 | 0.1292 |
| s6/PHI | low | 0.5374 | 0.6667 | 0.1292 |
| s5/PHI | high | 0.5294 | 0.6667 | 0.1373 |
| s5/PHI | low | 0.5128 | 0.6667 | 0.1539 |

## Direct paths at slow, 475 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y_N s2/A_N | phi fall | phi_b fall | 0.0000 | 0.9701 | 0.5432 |
| s1 | s2 | hold | s1/PHI s1/Y s2/A | phi fall | phi_b rise | 0.0000 |  | 0.1849 |
| s2 | s3 | setup | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi fall | 0.0000 | 0.8783 | 0.5070 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.1259 |
| s3 | s4 | setup | s3/PHI s3/Y_N s4/A_N | phi fall | phi_b fall | 0.0000 | 0.9701 | 0.5432 |
| s3 | s4 | hold | s3/PHI s3/Y s4/A | phi fall | phi_b rise | 0.0000 |  | 0.1849 |
| s1 | s4 | setup | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b fall | 0.0000 | 0.7429 | 0.5432 |
| s1 | s4 | hold | s1/PHI s1/Y s4/B | phi fall | phi_b rise | 0.0000 |  | 0.2290 |
| s4 | s5 | setup | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi fall | 0.0000 | 0.8783 | 0.5070 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.1259 |
| s5 | s6 | setup | s5/PHI s5/Y s6/A | phi fall | phi_b fall | 0.0000 | 0.9731 | 0.5977 |
| s5 | s6 | hold | s5/PHI s5/Y s6/A | phi fall | phi_b rise | 0.0000 |  | 0.2584 |
| s3 | s6 | setup | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b fall | 0.0000 | 0.7429 | 0.5432 |
| s3 | s6 | hold | s3/PHI s3/Y s6/B | phi fall | phi_b rise | 0.0000 |  | 0.2290 |

## Pulse width at slow, 475 MHz

| pin | pulse | required | actual | slack |
|---|---|---|---|---|
| s1/PHI | high | 0.9639 | 1.0526 | 0.0887 |
| s3/PHI | high | 0.9639 | 1.0526 | 0.0887 |
| s1/PHI | low | 0.9085 | 1.0526 | 0.1441 |
| s3/PHI | low | 0.9085 | 1.0526 | 0.1441 |
| s2/PHI | high | 0.9035 | 1.0526 | 0.1491 |
| s4/PHI | high | 0.9035 | 1.0526 | 0.1491 |
| s2/PHI | low | 0.8955 | 1.0526 | 0.1572 |
| s4/PHI | low | 0.8955 | 1.0526 | 0.1572 |
| s6/PHI | high | 0.8836 | 1.0526 | 0.1690 |
| s6/PHI | low | 0.8836 | 1.0526 | 0.1690 |
| s5/PHI | high | 0.8511 | 1.0526 | 0.2016 |
| s5/PHI | low | 0.8287 | 1.0526 | 0.2239 |

No path fails at either corner, no setup path borrows and no output passes its `max_capacitance`.
Every path launches at the PHI pin of its driver, and no path runs through a stage, because both rails
of every input are latch data (`data_in` of the form `(A & !A_N)`). The least pulse-width slack is
that of the high pulse of s1 and s3 (boost_buf, at the load of Y_N): 0.0706 ns at typ and 0.0887 ns at
slow.
