* clocks and rails
vphi phi 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)
vphib phib 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)
vvddp vddp 0 {(vdd + vth) / 2}
vvssp vssp 0 {(vdd - vth) / 2}
vvdd vdd 0 {vdd}

* data, one value a cycle, changing while phase A boosts
bda da 0 v = pwl(time * {fclk}, 0,0, 1.45,0, 1.55,1, 2.45,1, 2.55,0, 3.45,0, 3.55,1, 6.45,1, 6.55,0,
+ 7.45,0, 7.55,1, 8.45,1, 8.55,0, 9.45,0, 9.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1)
bdb db 0 v = pwl(time * {fclk}, 0,0, 1.45,0, 1.55,1, 4.45,1, 4.55,0, 5.45,0, 5.55,1, 6.45,1, 6.55,0,
+ 8.45,0, 8.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1)
bdc dc 0 v = pwl(time * {fclk}, 0,0, 4.45,0, 4.55,1, 5.45,1, 5.55,0, 6.45,0, 6.55,1, 8.45,1, 8.55,0,
+ 9.45,0, 9.55,1, 10.45,1, 10.55,0, 11.45,0, 11.55,1, 12.45,1, 12.55,0)

* ideal phase-B outputs into the first stage
bsa sa 0 v = v(da) * max(v(phib), v(vddp)) + (1 - v(da)) * min(v(phi), v(vssp))
bsa_n sa_n 0 v = (1 - v(da)) * max(v(phib), v(vddp)) + v(da) * min(v(phi), v(vssp))
bsb sb 0 v = v(db) * max(v(phib), v(vddp)) + (1 - v(db)) * min(v(phi), v(vssp))
bsb_n sb_n 0 v = (1 - v(db)) * max(v(phib), v(vddp)) + v(db) * min(v(phi), v(vssp))
bsc sc 0 v = v(dc) * max(v(phib), v(vddp)) + (1 - v(dc)) * min(v(phi), v(vssp))
bsc_n sc_n 0 v = (1 - v(dc)) * max(v(phib), v(vddp)) + v(dc) * min(v(phi), v(vssp))

* fan-in of each gate, phase A then phase B
xpre_xa sa sa_n pxa pxa_n phi phib vddp vssp vdd 0 boost_buf
xdrv_xa pxa pxa_n ixa ixa_n phib phi vddp vssp vdd 0 boost_buf
xpre_xb sb sb_n pxb pxb_n phi phib vddp vssp vdd 0 boost_buf
xdrv_xb pxb pxb_n ixb ixb_n phib phi vddp vssp vdd 0 boost_buf
xpre_ma sa sa_n pma pma_n phi phib vddp vssp vdd 0 boost_buf
xdrv_ma pma pma_n ima ima_n phib phi vddp vssp vdd 0 boost_buf
xpre_mb sb sb_n pmb pmb_n phi phib vddp vssp vdd 0 boost_buf
xdrv_mb pmb pmb_n imb imb_n phib phi vddp vssp vdd 0 boost_buf
xpre_mc sc sc_n pmc pmc_n phi phib vddp vssp vdd 0 boost_buf
xdrv_mc pmc pmc_n imc imc_n phib phi vddp vssp vdd 0 boost_buf

* gates under test
xxor2 ixa ixa_n ixb ixb_n yxor2 yxor2_n phi phib vddp vssp vdd 0 boost_xor2
xmaj3 ima ima_n imb imb_n imc imc_n ymaj3 ymaj3_n phi phib vddp vssp vdd 0 boost_maj3

* fo4 load on phase B
* every load has its other inputs held so that the driven input decides
bhold hold 0 v = max(v(phi), v(vddp))
bhold_n hold_n 0 v = min(v(phib), v(vssp))
xlxor2_1 yxor2 yxor2_n hold hold_n lxor2_1 lxor2_1_n phib phi vddp vssp vdd 0 boost_xor2
xlxor2_2 yxor2 yxor2_n hold hold_n lxor2_2 lxor2_2_n phib phi vddp vssp vdd 0 boost_xor2
xlxor2_3 yxor2 yxor2_n hold hold_n lxor2_3 lxor2_3_n phib phi vddp vssp vdd 0 boost_xor2
xlxor2_4 yxor2 yxor2_n hold hold_n lxor2_4 lxor2_4_n phib phi vddp vssp vdd 0 boost_xor2
xlmaj3_1 hold hold_n ymaj3 ymaj3_n hold_n hold lmaj3_1 lmaj3_1_n phib phi vddp vssp vdd 0 boost_maj3
xlmaj3_2 hold hold_n ymaj3 ymaj3_n hold_n hold lmaj3_2 lmaj3_2_n phib phi vddp vssp vdd 0 boost_maj3
xlmaj3_3 hold hold_n ymaj3 ymaj3_n hold_n hold lmaj3_3 lmaj3_3_n phib phi vddp vssp vdd 0 boost_maj3
xlmaj3_4 hold hold_n ymaj3 ymaj3_n hold_n hold lmaj3_4 lmaj3_4_n phib phi vddp vssp vdd 0 boost_maj3
