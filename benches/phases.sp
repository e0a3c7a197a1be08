phases: clock_phases alone with the switch gates as load, one conversion and the next h0 to h2

* supplies: the block alone on vdd_block, so its current can be read
vblock vdd_block 0 {vdd}
vbench vdd_bench 0 {vdd}

* bench clock, 6 MHz, 50 ohm and 1 ns edges; the first rise starts h22
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 82.3333n 166.6667n)
rclk clk_source clk 50

* track as the logic makes it: falls after the rise that starts h14, rises after the fall that starts h23
vtrack track_bit 0 pwl(0.00n 0 94.83n 0 94.93n {vdd} 1344.83n {vdd} 1344.93n 0 2094.83n 0 2094.93n {vdd})
xtrack track track_bit vdd_bench 0 sg13g2_buf_1

* comparator outputs resolve a dlygate after the latch clock and clear with it, and stay low
* while their _off source is high; decisions by the gap they are latched in: h22 +1, h23 0,
* h0 -1 (D10 of the last conversion), h1 to h14 +1 (to be ignored), h15 to h23 and h0
* -1 +1 0 -1 never +1 -1 0 +1 0 (D1 to D10), next h1 and h2 +1 (to be ignored)
xresolve lclk_resolved lclk vdd_bench 0 sg13g2_dlygate4sd3_1
xresolve_n lclk_resolved_n lclk_resolved vdd_bench 0 sg13g2_inv_2
vq_hi_off q_hi_off 0 pwl(0.00n 0 52.17n 0 52.27n {vdd} 218.83n {vdd} 218.93n 0 1385.50n 0 1385.60n {vdd} 1468.83n {vdd} 1468.93n 0 1552.17n 0 1552.27n {vdd} 1802.17n {vdd} 1802.27n 0 1885.50n 0 1885.60n {vdd} 2052.17n {vdd} 2052.27n 0 2135.50n 0 2135.60n {vdd} 2218.83n {vdd} 2218.93n 0)
xq_hi q_hi lclk_resolved_n q_hi_off vdd_bench 0 sg13g2_nor2_1
vqb_hi_off qb_hi_off 0 pwl(0.00n {vdd} 52.17n {vdd} 52.27n 0 218.83n 0 218.93n {vdd} 1385.50n {vdd} 1385.60n 0 1468.83n 0 1468.93n {vdd} 1552.17n {vdd} 1552.27n 0 1718.83n 0 1718.93n {vdd} 1885.50n {vdd} 1885.60n 0 2052.17n 0 2052.27n {vdd} 2135.50n {vdd} 2135.60n 0 2218.83n 0 2218.93n {vdd})
xqb_hi qb_hi lclk_resolved_n qb_hi_off vdd_bench 0 sg13g2_nor2_1
vq_lo_off q_lo_off 0 pwl(0.00n 0 135.50n 0 135.60n {vdd} 218.83n {vdd} 218.93n 0 1385.50n 0 1385.60n {vdd} 1468.83n {vdd} 1468.93n 0 1635.50n 0 1635.60n {vdd} 1802.17n {vdd} 1802.27n 0 1885.50n 0 1885.60n {vdd} 1968.83n {vdd} 1968.93n 0)
xq_lo q_lo lclk_resolved_n q_lo_off vdd_bench 0 sg13g2_nor2_1
vqb_lo_off qb_lo_off 0 pwl(0.00n {vdd} 135.50n {vdd} 135.60n 0 218.83n 0 218.93n {vdd} 1385.50n {vdd} 1385.60n 0 1468.83n 0 1468.93n {vdd} 1635.50n {vdd} 1635.60n 0 1718.83n 0 1718.93n {vdd} 1885.50n {vdd} 1885.60n 0 1968.83n 0 1968.93n {vdd})
xqb_lo qb_lo lclk_resolved_n qb_lo_off vdd_bench 0 sg13g2_nor2_1

xdut clk track q_hi qb_hi q_lo qb_lo lclk ph1 ph1b ph2 ph2b
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst mux_vin mux_vin_b mux_res mux_res_b dec_up dec_dn vdd_block 0 clock_phases

* load: the switch gates, their channels held near the common mode through 10 kohm
xswitches vin vin vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n
+ b_tp_p b_tp_n b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst mux_vin mux_vin_b mux_res mux_res_b vdd_bench 0 mdac_switches
vvcm vcm 0 {vdd/2}
vvin vin 0 {vdd/2}
vvrefp vrefp 0 {vdd/2 + 0.25}
vvrefn vrefn 0 {vdd/2 - 0.25}
vvcmi vcmi 0 0.28
rtie_sp sp vcmi 10k
rtie_sn sn vcmi 10k
rtie_a_tp_p a_tp_p vcm 10k
rtie_a_tp_n a_tp_n vcm 10k
rtie_a_cs_p a_cs_p vcm 10k
rtie_a_cs_n a_cs_n vcm 10k
rtie_a_cf_p a_cf_p vcm 10k
rtie_a_cf_n a_cf_n vcm 10k
rtie_b_tp_p b_tp_p vcm 10k
rtie_b_tp_n b_tp_n vcm 10k
rtie_b_cs_p b_cs_p vcm 10k
rtie_b_cs_n b_cs_n vcm 10k
rtie_outp outp vcm 10k
rtie_outn outn vcm 10k
rtie_cmp_p cmp_p vcm 10k
rtie_cmp_n cmp_n vcm 10k

* estimated loads of the op-amp's CMFB switches, the comparator clocks and the logic inputs
cph1 ph1 0 30f
cph1b ph1b 0 30f
cph2 ph2 0 30f
cph2b ph2b 0 30f
clclk lclk 0 30f
cdecup dec_up 0 10f
cdecdn dec_dn 0 10f

* the default trtol lets the trapezoidal rule ring on the fast drive edges, which reads as
* glitches; the 1 Tohm shunts let the operating point converge at slow_cold, where gmin
* stepping otherwise fails on the resistors' thermal nodes
.option trtol=1 rshunt=1e12
.control
tran 1n 2432.2n
meas tran iblock avg i(vblock) from=177.167n to=2177.167n
let idd_ua = -iblock * 1e6
echo "idd_ua = $&idd_ua"
rusage all
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd_block) v(clk) v(track) v(q_hi) v(qb_lo) v(lclk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(a_in) v(a_in_b) v(a_top) v(a_sum) v(a_fb) v(a_fb_b) v(a_cso) v(a_cso_b) v(a_up) v(a_up_b) v(a_dn) v(a_dn_b) v(a_zero) v(a_zero_b) v(b_top) v(b_sum) v(b_cso) v(b_cso_b) v(b_up) v(b_up_b) v(b_dn) v(b_dn_b) v(b_zero) v(b_zero_b) v(s_rst) v(mux_vin) v(mux_vin_b) v(mux_res) v(mux_res_b) v(dec_up) v(dec_dn)
.endc
.end
