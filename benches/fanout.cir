* clocks and rails
vphi phi 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)
vphib phib 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)
vvddp vddp 0 {(vdd + vth) / 2}
vvssp vssp 0 {(vdd - vth) / 2}
vvdd vdd 0 {vdd}

* data, one value a cycle, changing while phase A boosts
bdbuf dbuf 0 v = pwl(time * {fclk}, 0,0, 1.45,0, 1.55,1, 2.45,1, 2.55,0, 3.45,0, 3.55,1, 5.45,1, 5.55,0,
+ 7.45,0, 7.55,1, 9.45,1, 9.55,0, 10.45,0, 10.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1)
bda da 0 v = pwl(time * {fclk}, 0,0, 1.45,0, 1.55,1, 2.45,1, 2.55,0, 3.45,0, 3.55,1, 6.45,1, 6.55,0,
+ 7.45,0, 7.55,1, 8.45,1, 8.55,0, 9.45,0, 9.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1)
bdb db 0 v = pwl(time * {fclk}, 0,0, 1.45,0, 1.55,1, 4.45,1, 4.55,0, 5.45,0, 5.55,1, 6.45,1, 6.55,0,
+ 8.45,0, 8.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1)

* ideal phase-B outputs into the first stage
bsbuf sbuf 0 v = v(dbuf) * max(v(phib), v(vddp)) + (1 - v(dbuf)) * min(v(phi), v(vssp))
bsbuf_n sbuf_n 0 v = (1 - v(dbuf)) * max(v(phib), v(vddp)) + v(dbuf) * min(v(phi), v(vssp))
bsa sa 0 v = v(da) * max(v(phib), v(vddp)) + (1 - v(da)) * min(v(phi), v(vssp))
bsa_n sa_n 0 v = (1 - v(da)) * max(v(phib), v(vddp)) + v(da) * min(v(phi), v(vssp))
bsb sb 0 v = v(db) * max(v(phib), v(vddp)) + (1 - v(db)) * min(v(phi), v(vssp))
bsb_n sb_n 0 v = (1 - v(db)) * max(v(phib), v(vddp)) + v(db) * min(v(phi), v(vssp))

* fan-in, phase A then phase B
xpre_buf sbuf sbuf_n pbuf pbuf_n phi phib vddp vssp vdd 0 boost_buf
xdrv_buf pbuf pbuf_n ibuf ibuf_n phib phi vddp vssp vdd 0 boost_buf
xpre_a sa sa_n pa pa_n phi phib vddp vssp vdd 0 boost_buf
xdrv_a pa pa_n ia ia_n phib phi vddp vssp vdd 0 boost_buf
xpre_b sb sb_n pb pb_n phi phib vddp vssp vdd 0 boost_buf
xdrv_b pb pb_n ib ib_n phib phi vddp vssp vdd 0 boost_buf

* gates under test
xbuf ibuf ibuf_n ybuf ybuf_n phi phib vddp vssp vdd 0 boost_buf
xbuf2 ibuf ibuf_n ybuf2 ybuf2_n phi phib vddp vssp vdd 0 boost_buf_2
xpp ia ia_n ib ib_n ypp ypp_n phi phib vddp vssp vdd 0 boost_pp

* fo4 load on phase B
* the second input of every boost_pp load is held true
xlbuf1 ybuf ybuf_n lbuf1 lbuf1_n phib phi vddp vssp vdd 0 boost_buf
xlbuf2 ybuf ybuf_n lbuf2 lbuf2_n phib phi vddp vssp vdd 0 boost_buf
xlbuf3 ybuf ybuf_n lbuf3 lbuf3_n phib phi vddp vssp vdd 0 boost_buf
xlbuf4 ybuf ybuf_n lbuf4 lbuf4_n phib phi vddp vssp vdd 0 boost_buf
xlbuf2_1 ybuf2 ybuf2_n lbuf2_1 lbuf2_1_n phib phi vddp vssp vdd 0 boost_buf_2
xlbuf2_2 ybuf2 ybuf2_n lbuf2_2 lbuf2_2_n phib phi vddp vssp vdd 0 boost_buf_2
xlbuf2_3 ybuf2 ybuf2_n lbuf2_3 lbuf2_3_n phib phi vddp vssp vdd 0 boost_buf_2
xlbuf2_4 ybuf2 ybuf2_n lbuf2_4 lbuf2_4_n phib phi vddp vssp vdd 0 boost_buf_2
bhold hold 0 v = max(v(phi), v(vddp))
bhold_n hold_n 0 v = min(v(phib), v(vssp))
xlpp1 ypp ypp_n hold hold_n lpp1 lpp1_n phib phi vddp vssp vdd 0 boost_pp
xlpp2 ypp ypp_n hold hold_n lpp2 lpp2_n phib phi vddp vssp vdd 0 boost_pp
xlpp3 ypp ypp_n hold hold_n lpp3 lpp3_n phib phi vddp vssp vdd 0 boost_pp
xlpp4 ypp ypp_n hold hold_n lpp4 lpp4_n phib phi vddp vssp vdd 0 boost_pp
