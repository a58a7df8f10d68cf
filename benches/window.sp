evaluation time of boost_buf, boost_buf_2 and boost_pp against the footer window, fo4 load
.param vdd=1.2 vth=0.4532 fclk=350meg share=0.5
.include fanout.cir
.csparam period={1 / fclk}
.csparam swing={vth}
.csparam share={share}
* a largest step of a hundredth of the period and KLU kept every figure of this deck within 0.06 % of the
* footer window of the former step of a two-hundredth, at 55 % of its CPU time; a fiftieth moved one by 0.31 %
.option klu
.save v(da) v(db) v(dbuf) v(gt) v(phib) v(vssp) v(ybuf) v(ybuf2) v(ybuf2_n) v(ybuf_n) v(ypp) v(ypp_n)
.tran {1 / fclk / 200} {14 / fclk} 0 {1 / fclk / 100}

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
let buf_rising = v(ybuf) - v(ybuf_n)
let buf_falling = v(ybuf_n) - v(ybuf)
let buf2_rising = v(ybuf2) - v(ybuf2_n)
let buf2_falling = v(ybuf2_n) - v(ybuf2)
let pp_rising = v(ypp) - v(ypp_n)
let pp_falling = v(ypp_n) - v(ypp)
let k = 3
while k < 14
  let start = opened + (k - 3) * period
  let tnew = (k - 1) * period
  let told = (k - 2) * period
  meas tran bufnew find v(dbuf) at=$&tnew
  meas tran bufold find v(dbuf) at=$&told
  meas tran ppanew find v(da) at=$&tnew
  meas tran ppaold find v(da) at=$&told
  meas tran ppbnew find v(db) at=$&tnew
  meas tran ppbold find v(db) at=$&told
  let ppnew = ppanew * ppbnew
  let ppold = ppaold * ppbold
  if bufnew ne bufold
    if bufnew gt 0.5
      meas tran bufdone when buf_rising=$&threshold rise=1 td=$&start
    else
      meas tran bufdone when buf_falling=$&threshold rise=1 td=$&start
    end
    let buf_eval_ps = (bufdone - start) * 1e12
    let buf_eval = (bufdone - start) / window
    echo "buf_eval_ps = $&buf_eval_ps"
    echo "buf_eval = $&buf_eval"
    if bufnew gt 0.5
      meas tran buf2done when buf2_rising=$&threshold rise=1 td=$&start
    else
      meas tran buf2done when buf2_falling=$&threshold rise=1 td=$&start
    end
    let buf2_eval_ps = (buf2done - start) * 1e12
    let buf2_eval = (buf2done - start) / window
    echo "buf2_eval_ps = $&buf2_eval_ps"
    echo "buf2_eval = $&buf2_eval"
  end
  if ppnew ne ppold
    if ppnew gt 0.5
      meas tran ppdone when pp_rising=$&threshold rise=1 td=$&start
    else
      meas tran ppdone when pp_falling=$&threshold rise=1 td=$&start
    end
    let pp_eval_ps = (ppdone - start) * 1e12
    let pp_eval = (ppdone - start) / window
    echo "pp_eval_ps = $&pp_eval_ps"
    echo "pp_eval = $&pp_eval"
  end
  let k = k + 1
end
.endc
.end
