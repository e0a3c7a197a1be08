* mdac: switches around the core
.subckt mdac vinp vinn vrefp vrefn vcmi vcm outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss

xswitches vinp vinn vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n
+ b_tp_p b_tp_n b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b vdd vss mdac_switches

xcore a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ sp sn outp outn outp outn vctrl vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss mdac_core
.ends mdac
