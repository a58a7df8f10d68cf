# Static timing of the six-stage chain

The chain of `tests/cases/sta_chain.toml` (`doc/sta.rst`) was timed in OpenSTA 3.1.0 on the committed
Liberty of the frequency-floor change at the floor of each corner: `python -m stave.sta
tests/cases/sta_chain.toml`. Times are in ns. The slack of a setup path on a latch data pin is taken
to the opening edge of the receiver, and a path that arrives later borrows time and ends with slack 0.
The max borrow is the pulse width less the library setup time.

## Direct paths at typ, 750 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y_N s2/A_N | phi fall | phi_b fall | 0.0000 | 0.6227 | 0.3594 |
| s1 | s2 | hold | s1/PHI s1/Y s2/A | phi fall | phi_b rise | 0.0000 |  | 0.0964 |
| s2 | s3 | setup | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi fall | 0.0000 | 0.5498 | 0.3353 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.0903 |
| s3 | s4 | setup | s3/PHI s3/Y_N s4/A_N | phi fall | phi_b fall | 0.0000 | 0.6227 | 0.3594 |
| s3 | s4 | hold | s3/PHI s3/Y s4/A | phi fall | phi_b rise | 0.0000 |  | 0.0964 |
| s1 | s4 | setup | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b fall | 0.0000 | 0.5273 | 0.3594 |
| s1 | s4 | hold | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b rise | 0.0000 |  | 0.1265 |
| s4 | s5 | setup | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi fall | 0.0000 | 0.5498 | 0.3353 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.0903 |
| s5 | s6 | setup | s5/PHI s5/Y s6/A | phi fall | phi_b fall | 0.0000 | 0.6504 | 0.3893 |
| s5 | s6 | hold | s5/PHI s5/Y s6/A | phi fall | phi_b rise | 0.0000 |  | 0.1458 |
| s3 | s6 | setup | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b fall | 0.0000 | 0.5273 | 0.3594 |
| s3 | s6 | hold | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b rise | 0.0000 |  | 0.1265 |

## Direct paths at slow, 475 MHz

| from | to | check | path | launch | capture | borrowed | max borrow | slack |
|---|---|---|---|---|---|---|---|---|
| s1 | s2 | setup | s1/PHI s1/Y_N s2/A_N | phi fall | phi_b fall | 0.0000 | 0.9691 | 0.5583 |
| s1 | s2 | hold | s1/PHI s1/Y s2/A | phi fall | phi_b rise | 0.0000 |  | 0.1827 |
| s2 | s3 | setup | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi fall | 0.0000 | 0.8711 | 0.5283 |
| s2 | s3 | hold | s2/PHI s2/Y_N s3/A_N | phi_b fall | phi rise | 0.0000 |  | 0.2351 |
| s3 | s4 | setup | s3/PHI s3/Y_N s4/A_N | phi fall | phi_b fall | 0.0000 | 0.9691 | 0.5583 |
| s3 | s4 | hold | s3/PHI s3/Y s4/A | phi fall | phi_b rise | 0.0000 |  | 0.1827 |
| s1 | s4 | setup | s1/PHI s1/Y_N s4/B_N | phi fall | phi_b fall | 0.0000 | 0.8019 | 0.5583 |
| s1 | s4 | hold | s1/PHI s1/Y s4/B | phi fall | phi_b rise | 0.0000 |  | 0.2355 |
| s4 | s5 | setup | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi fall | 0.0000 | 0.8711 | 0.5283 |
| s4 | s5 | hold | s4/PHI s4/Y_N s5/A_N | phi_b fall | phi rise | 0.0000 |  | 0.2351 |
| s5 | s6 | setup | s5/PHI s5/Y s6/A | phi fall | phi_b fall | 0.0000 | 0.9900 | 0.6062 |
| s5 | s6 | hold | s5/PHI s5/Y s6/A | phi fall | phi_b rise | 0.0000 |  | 0.2586 |
| s3 | s6 | setup | s3/PHI s3/Y_N s6/B_N | phi fall | phi_b fall | 0.0000 | 0.8019 | 0.5583 |
| s3 | s6 | hold | s3/PHI s3/Y s6/B | phi fall | phi_b rise | 0.0000 |  | 0.2355 |

No path fails at either corner, and no setup path borrows. Every path launches at the PHI pin of
its driver, and no path runs through a stage, because both rails of every input are latch data
(`data_in` of the form `(A & !A_N)`).
