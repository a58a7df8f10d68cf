evaluated output levels of boost_buf, boost_buf_2, boost_pp, boost_xor2, boost_maj3 and boost_s2d while phi is low
.param vdd=1.2 vth=0.4532
.csparam vphi={vdd}
vphi phi 0 0
vphib phib 0 {vdd}
vvddp vddp 0 {(vdd + vth) / 2}
vvssp vssp 0 {(vdd - vth) / 2}
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* every pull-down network conducting once: boost_pp's series network with a and b high
xbuf high low ybuf ybuf_n phi phib vddp vssp vdd 0 boost_buf
xbufn low high zbuf zbuf_n phi phib vddp vssp vdd 0 boost_buf
xbuf2 high low ybuf2 ybuf2_n phi phib vddp vssp vdd 0 boost_buf_2
xbuf2n low high zbuf2 zbuf2_n phi phib vddp vssp vdd 0 boost_buf_2
xpp high low high low ypp ypp_n phi phib vddp vssp vdd 0 boost_pp
xppn high low low high zpp zpp_n phi phib vddp vssp vdd 0 boost_pp
xxor2 high low low high yxor2 yxor2_n phi phib vddp vssp vdd 0 boost_xor2
xxor2n high low high low zxor2 zxor2_n phi phib vddp vssp vdd 0 boost_xor2

* boost_maj3 with one series path conducting, through the a branch and through the b-c branch
xmaj3a high low high low low high ymaj3a ymaj3a_n phi phib vddp vssp vdd 0 boost_maj3
xmaj3b low high high low high low ymaj3b ymaj3b_n phi phib vddp vssp vdd 0 boost_maj3
xmaj3an low high low high high low zmaj3a zmaj3a_n phi phib vddp vssp vdd 0 boost_maj3
xmaj3bn high low low high low high zmaj3b zmaj3b_n phi phib vddp vssp vdd 0 boost_maj3

* boost_s2d with its static input at VDD and at 0 V
xs2d high ys2d ys2d_n phi phib vddp vssp vdd 0 boost_s2d
xs2dn low zs2d zs2d_n phi phib vddp vssp vdd 0 boost_s2d

.control
op
let buf_low = max(v(ybuf_n), v(zbuf)) / vphi
let buf_high = min(v(ybuf), v(zbuf_n)) / vphi
let buf2_low = max(v(ybuf2_n), v(zbuf2)) / vphi
let buf2_high = min(v(ybuf2), v(zbuf2_n)) / vphi
let pp_low = max(v(ypp_n), v(zpp)) / vphi
let pp_high = min(v(ypp), v(zpp_n)) / vphi
echo "buf_low = $&buf_low"
echo "buf_high = $&buf_high"
echo "buf2_low = $&buf2_low"
echo "buf2_high = $&buf2_high"
let xor2_low = max(v(yxor2_n), v(zxor2)) / vphi
let xor2_high = min(v(yxor2), v(zxor2_n)) / vphi
let maj3_low = max(max(v(ymaj3a_n), v(ymaj3b_n)), max(v(zmaj3a), v(zmaj3b))) / vphi
let maj3_high = min(min(v(ymaj3a), v(ymaj3b)), min(v(zmaj3a_n), v(zmaj3b_n))) / vphi
echo "pp_low = $&pp_low"
echo "pp_high = $&pp_high"
echo "xor2_low = $&xor2_low"
echo "xor2_high = $&xor2_high"
echo "maj3_low = $&maj3_low"
echo "maj3_high = $&maj3_high"
let s2d_low = max(v(ys2d_n), v(zs2d)) / vphi
let s2d_high = min(v(ys2d), v(zs2d_n)) / vphi
echo "s2d_low = $&s2d_low"
echo "s2d_high = $&s2d_high"
.endc
.end
