boost-phase output levels of boost_buf, boost_buf_2 and boost_pp with fo4 load
.param vdd=1.2 vth=0.4532 fclk=350meg
.include fanout.cir
.csparam period={1 / fclk}
.csparam vphi={vdd}
* a largest step of a fiftieth of the period and KLU kept every level of this deck within 0.1 % of Vphi of
* the former step of a two-hundredth, at 30 % of its CPU time
.option klu
.save v(da) v(db) v(dbuf) v(ybuf) v(ybuf2) v(ybuf2_n) v(ybuf_n) v(ypp) v(ypp_n)
.tran {1 / fclk / 200} {14 / fclk} 0 {1 / fclk / 50}

.control
run

* each gate shows at the peak of cycle k the data of cycle k - 1
let k = 3
while k < 14
  let tdata = (k - 1) * period
  let tpeak = (k + 0.5) * period
  meas tran bufdata find v(dbuf) at=$&tdata
  meas tran ppa find v(da) at=$&tdata
  meas tran ppb find v(db) at=$&tdata
  meas tran buftrue find v(ybuf) at=$&tpeak
  meas tran buffalse find v(ybuf_n) at=$&tpeak
  meas tran buf2true find v(ybuf2) at=$&tpeak
  meas tran buf2false find v(ybuf2_n) at=$&tpeak
  meas tran pptrue find v(ypp) at=$&tpeak
  meas tran ppfalse find v(ypp_n) at=$&tpeak
  let ppdata = ppa * ppb
  let buf_high = (bufdata * buftrue + (1 - bufdata) * buffalse) / vphi
  let buf_low = (bufdata * buffalse + (1 - bufdata) * buftrue) / vphi
  let buf2_high = (bufdata * buf2true + (1 - bufdata) * buf2false) / vphi
  let buf2_low = (bufdata * buf2false + (1 - bufdata) * buf2true) / vphi
  let pp_high = (ppdata * pptrue + (1 - ppdata) * ppfalse) / vphi
  let pp_low = (ppdata * ppfalse + (1 - ppdata) * pptrue) / vphi
  echo "buf_high = $&buf_high"
  echo "buf_low = $&buf_low"
  echo "buf2_high = $&buf2_high"
  echo "buf2_low = $&buf2_low"
  echo "pp_high = $&pp_high"
  echo "pp_low = $&pp_low"
  let k = k + 1
end
.endc
.end
