boost-phase output levels of boost_xor2 and boost_maj3 with fo4 load
.param vdd=1.2 vth=0.5476 fclk=350meg
.include adder_fanout.cir
.csparam period={1 / fclk}
.csparam vphi={vdd}
* the step stays a two-hundredth of the period with the default solver: KLU alone, at this step, moved the
* levels of boost_maj3 at slow by 1.1 % of Vphi, where its swing row is marginal (0.841 of Vphi)
.tran {1 / fclk / 200} {14 / fclk}

.control
run

* each gate shows at the peak of cycle k the data of cycle k - 1
let k = 3
while k < 14
  let tdata = (k - 1) * period
  let tpeak = (k + 0.5) * period
  meas tran a find v(da) at=$&tdata
  meas tran b find v(db) at=$&tdata
  meas tran c find v(dc) at=$&tdata
  meas tran xor2true find v(yxor2) at=$&tpeak
  meas tran xor2false find v(yxor2_n) at=$&tpeak
  meas tran maj3true find v(ymaj3) at=$&tpeak
  meas tran maj3false find v(ymaj3_n) at=$&tpeak
  let xor2data = a + b - 2 * a * b
  let maj3data = a * b + a * c + b * c - 2 * a * b * c
  let xor2_high = (xor2data * xor2true + (1 - xor2data) * xor2false) / vphi
  let xor2_low = (xor2data * xor2false + (1 - xor2data) * xor2true) / vphi
  let maj3_high = (maj3data * maj3true + (1 - maj3data) * maj3false) / vphi
  let maj3_low = (maj3data * maj3false + (1 - maj3data) * maj3true) / vphi
  echo "xor2_high = $&xor2_high"
  echo "xor2_low = $&xor2_low"
  echo "maj3_high = $&maj3_high"
  echo "maj3_low = $&maj3_low"
  let k = k + 1
end
.endc
.end
