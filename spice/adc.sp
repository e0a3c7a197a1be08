* adc: the whole analog circuit, with the conversion control outside it
.subckt adc vinp vinn vrefp vrefn iref vcm clk track dec_up dec_dn vdd vss

xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo nbias ncas pbias pcas vdd vss bias

xmdac vinp vinn vrefp vrefn vcmi vcm outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss mdac

xphases clk track q_hi qb_hi q_lo qb_lo lclk ph1 ph1b ph2 ph2b
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b dec_up dec_dn vdd vss clock_phases

* q of the low comparator is high above -vref/4
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk q_hi qb_hi vdd vss comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk q_lo qb_lo vdd vss comparator

* estimated wire loads between blocks, not extracted
cw_lclk lclk vss 10f
cw_vthhi vth_hi vss 20f
cw_vthlo vth_lo vss 20f
cw_vcmi vcmi vss 30f
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f
cw_ph1b ph1b vss 10f
cw_ph2b ph2b vss 10f
.ends adc
