evaluation time of boost_xor2 and boost_maj3 against the footer window, fo4 load
.param vdd=1.2 vth=0.4532 fclk=350meg share=0.5
.include adder_fanout.cir
.csparam period={1 / fclk}
.csparam swing={vth}
.csparam share={share}
* KLU kept every figure of this deck where the former solver put it; a largest step of a hundredth of the period
* moved the evaluation time of boost_xor2 at slow by 0.26 % of the footer window, so the step stays a two-hundredth
.option klu
.save v(da) v(db) v(dc) v(gt) v(phib) v(vssp) v(ymaj3) v(ymaj3_n) v(yxor2) v(yxor2_n)
.tran {1 / fclk / 200} {14 / fclk} 0 {1 / fclk / 200}

* footer threshold with its source on vssp and body on ground
* the gate is servoed until the device sinks 100 nA x W/L at vds = 50 mV
* the servo is limited to 0 .. vdd, because an unbounded gate finds a false solution in gate-induced drain leakage
* cdt outweighs the miller gain of the servo on the gate-drain capacitance, which would otherwise make the loop unstable
idt 0 dt {100n / 0.13}
vdref dref 0 {(vdd - vth) / 2 + 0.05}
bgt gt 0 v = {vdd / 2} * (1 + tanh(1e4 * (v(dt) - v(dref))))
cdt dt 0 100p
xthreshold dt gt vssp 0 sg13_lv_nmos w=1u l=0.13u

.control
run

* window of cycle k opens as phib rises through the footer threshold
meas tran level find v(gt) at=0
meas tran rail find v(vssp) at=0
meas tran opened when v(phib)=$&level rise=3
meas tran closed when v(phib)=$&level fall=4
let vth_body = level - rail
let window = closed - opened
let window_ps = window * 1e12
echo "vth_body = $&vth_body"
echo "window_ps = $&window_ps"

* evaluation ends when the pair has split by share x swing towards the new value
let threshold = share * swing
let xor2_rising = v(yxor2) - v(yxor2_n)
let xor2_falling = v(yxor2_n) - v(yxor2)
let maj3_rising = v(ymaj3) - v(ymaj3_n)
let maj3_falling = v(ymaj3_n) - v(ymaj3)
let k = 3
while k < 14
  let start = opened + (k - 3) * period
  let tnew = (k - 1) * period
  let told = (k - 2) * period
  meas tran anew find v(da) at=$&tnew
  meas tran aold find v(da) at=$&told
  meas tran bnew find v(db) at=$&tnew
  meas tran bold find v(db) at=$&told
  meas tran cnew find v(dc) at=$&tnew
  meas tran cold find v(dc) at=$&told
  let xor2new = anew + bnew - 2 * anew * bnew
  let xor2old = aold + bold - 2 * aold * bold
  let maj3new = anew * bnew + anew * cnew + bnew * cnew - 2 * anew * bnew * cnew
  let maj3old = aold * bold + aold * cold + bold * cold - 2 * aold * bold * cold
  if xor2new ne xor2old
    if xor2new gt 0.5
      meas tran xor2done when xor2_rising=$&threshold rise=1 td=$&start
    else
      meas tran xor2done when xor2_falling=$&threshold rise=1 td=$&start
    end
    let xor2_eval_ps = (xor2done - start) * 1e12
    let xor2_eval = (xor2done - start) / window
    echo "xor2_eval_ps = $&xor2_eval_ps"
    echo "xor2_eval = $&xor2_eval"
  end
  if maj3new ne maj3old
    if maj3new gt 0.5
      meas tran maj3done when maj3_rising=$&threshold rise=1 td=$&start
    else
      meas tran maj3done when maj3_falling=$&threshold rise=1 td=$&start
    end
    let maj3_eval_ps = (maj3done - start) * 1e12
    let maj3_eval = (maj3done - start) / window
    echo "maj3_eval_ps = $&maj3_eval_ps"
    echo "maj3_eval = $&maj3_eval"
  end
  let k = k + 1
end
.endc
.end
