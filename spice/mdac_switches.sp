* mdac_switches: bottom-plate CMOS switches, top-plate NMOS switches, reference switches, comparator mux
.subckt mdac_switches vinp vinn vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n
+ b_tp_p b_tp_n b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b vdd vss

* Mid-rail CMOS switches use l = 0.26 um: at minimum length the threshold rises and a
* 2u/4u pair reads 32 kohm at vdd/2 at slow_cold, against 8 kohm at 0.26 um. With a
* pmos twice the nmos, 16u/32u gives 0.9 kohm worst over vcm +/- 0.3 V at slow_cold
* (sweep of a 2u/4u pair scaled by width, gm/ID tables at slow_cold: vth 0.38 V n, 0.45 V p).

* pair A input, 0.9 kohm into 0.5 pF each
xain_csp_n vinp a_in a_cs_p vss sg13_lv_nmos w=16u l=0.26u ng=4
xain_csp_p vinp a_in_b a_cs_p vdd sg13_lv_pmos w=32u l=0.26u ng=8
xain_cfp_n vinp a_in a_cf_p vss sg13_lv_nmos w=16u l=0.26u ng=4
xain_cfp_p vinp a_in_b a_cf_p vdd sg13_lv_pmos w=32u l=0.26u ng=8
xain_csn_n vinn a_in a_cs_n vss sg13_lv_nmos w=16u l=0.26u ng=4
xain_csn_p vinn a_in_b a_cs_n vdd sg13_lv_pmos w=32u l=0.26u ng=8
xain_cfn_n vinn a_in a_cf_n vss sg13_lv_nmos w=16u l=0.26u ng=4
xain_cfn_p vinn a_in_b a_cf_n vdd sg13_lv_pmos w=32u l=0.26u ng=8

* pair A top plates to vcmi, sampling switch
* About 2 kohm into 1.2 pF puts the sampling bandwidth near 70 MHz, which filters the
* op-amp's wideband noise before it is held and still leaves over 25 time constants
* in the half-period. The switch's own noise is the pair's kT/C whatever its size.
xatop_p a_tp_p a_top vcmi vss sg13_lv_nmos w=1u l=0.26u
xatop_n a_tp_n a_top vcmi vss sg13_lv_nmos w=1u l=0.26u

* pair A top plates to the summing nodes, inside the loop: 0.24 kohm keeps the pole near 600 MHz
xasum_p a_tp_p a_sum sp vss sg13_lv_nmos w=8u l=0.26u ng=2
xasum_n a_tp_n a_sum sn vss sg13_lv_nmos w=8u l=0.26u ng=2

* pair A Cf to the output, inside the loop in amplify
xafb_p_n a_cf_p a_fb outp vss sg13_lv_nmos w=16u l=0.26u ng=4
xafb_p_p a_cf_p a_fb_b outp vdd sg13_lv_pmos w=32u l=0.26u ng=8
xafb_n_n a_cf_n a_fb outn vss sg13_lv_nmos w=16u l=0.26u ng=4
xafb_n_p a_cf_n a_fb_b outn vdd sg13_lv_pmos w=32u l=0.26u ng=8

* pair A Cs to the output, residue sampling
xacso_p_n a_cs_p a_cso outp vss sg13_lv_nmos w=16u l=0.26u ng=4
xacso_p_p a_cs_p a_cso_b outp vdd sg13_lv_pmos w=32u l=0.26u ng=8
xacso_n_n a_cs_n a_cso outn vss sg13_lv_nmos w=16u l=0.26u ng=4
xacso_n_p a_cs_n a_cso_b outn vdd sg13_lv_pmos w=32u l=0.26u ng=8

* References: vrefp sits near vdd/2 + 0.25 V, where only a pmos conducts, and vrefn near
* vdd/2 - 0.25 V, where only an nmos does. pmos at minimum length: 4u reads 1.67 kohm
* at 0.79 V, slow_cold, so 12u gives 0.55 kohm. nmos at 0.26 um: 4u reads 0.5 kohm.

* pair A references, D = +1 puts vrefp on the positive side
xaup_p a_cs_p a_up_b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3
xaup_n a_cs_n a_up vrefn vss sg13_lv_nmos w=4u l=0.26u
xadn_p a_cs_p a_dn vrefn vss sg13_lv_nmos w=4u l=0.26u
xadn_n a_cs_n a_dn_b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3

* pair A for D = 0: the Cs bottom plates joined p to n, and each to vcm through a small
* switch that gives them the common mode the references give for D = +/-1. The short
* carries the differential charge (0.9 kohm at most at slow_cold); the vcm switches
* carry only common-mode charge, so they stay small and kick vcm little.
xazero_n a_cs_p a_zero a_cs_n vss sg13_lv_nmos w=16u l=0.26u ng=4
xazero_p a_cs_p a_zero_b a_cs_n vdd sg13_lv_pmos w=32u l=0.26u ng=8
xazcm_p_n a_cs_p a_zero vcm vss sg13_lv_nmos w=2u l=0.26u $ about 7 kohm into 0.6 pF, settled in a tenth of the phase
xazcm_p_p a_cs_p a_zero_b vcm vdd sg13_lv_pmos w=4u l=0.26u $ about 7 kohm into 0.6 pF, settled in a tenth of the phase
xazcm_n_n a_cs_n a_zero vcm vss sg13_lv_nmos w=2u l=0.26u $ about 7 kohm into 0.6 pF, settled in a tenth of the phase
xazcm_n_p a_cs_n a_zero_b vcm vdd sg13_lv_pmos w=4u l=0.26u $ about 7 kohm into 0.6 pF, settled in a tenth of the phase

* pair B top plates, as pair A
xbtop_p b_tp_p b_top vcmi vss sg13_lv_nmos w=1u l=0.26u
xbtop_n b_tp_n b_top vcmi vss sg13_lv_nmos w=1u l=0.26u
xbsum_p b_tp_p b_sum sp vss sg13_lv_nmos w=8u l=0.26u ng=2
xbsum_n b_tp_n b_sum sn vss sg13_lv_nmos w=8u l=0.26u ng=2

* pair B Cs to the output, residue sampling
xbcso_p_n b_cs_p b_cso outp vss sg13_lv_nmos w=16u l=0.26u ng=4
xbcso_p_p b_cs_p b_cso_b outp vdd sg13_lv_pmos w=32u l=0.26u ng=8
xbcso_n_n b_cs_n b_cso outn vss sg13_lv_nmos w=16u l=0.26u ng=4
xbcso_n_p b_cs_n b_cso_b outn vdd sg13_lv_pmos w=32u l=0.26u ng=8

* pair B references, short and vcm switches, as pair A
xbup_p b_cs_p b_up_b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3
xbup_n b_cs_n b_up vrefn vss sg13_lv_nmos w=4u l=0.26u
xbdn_p b_cs_p b_dn vrefn vss sg13_lv_nmos w=4u l=0.26u
xbdn_n b_cs_n b_dn_b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3
xbzero_n b_cs_p b_zero b_cs_n vss sg13_lv_nmos w=16u l=0.26u ng=4
xbzero_p b_cs_p b_zero_b b_cs_n vdd sg13_lv_pmos w=32u l=0.26u ng=8
xbzcm_p_n b_cs_p b_zero vcm vss sg13_lv_nmos w=2u l=0.26u
xbzcm_p_p b_cs_p b_zero_b vcm vdd sg13_lv_pmos w=4u l=0.26u
xbzcm_n_n b_cs_n b_zero vcm vss sg13_lv_nmos w=2u l=0.26u
xbzcm_n_p b_cs_n b_zero_b vcm vdd sg13_lv_pmos w=4u l=0.26u

* summing-node reset to vcmi in every gap: 0.6 kohm to 0.7 kohm at the corners into about
* 0.11 pF, eleven time constants in the 0.8 ns pulse
xsrst_p sp s_rst vcmi vss sg13_lv_nmos w=4u l=0.26u
xsrst_n sn s_rst vcmi vss sg13_lv_nmos w=4u l=0.26u

* comparator mux: 4u/8u, 3.6 kohm into the comparator's 20 fF, 70 ps. Each comparator's
* threshold inputs carry half of this leg to match its kickback, so the two change together.
xmvin_p_n vinp mux_vin cmp_p vss sg13_lv_nmos w=4u l=0.26u
xmvin_p_p vinp mux_vin_b cmp_p vdd sg13_lv_pmos w=8u l=0.26u ng=2
xmvin_n_n vinn mux_vin cmp_n vss sg13_lv_nmos w=4u l=0.26u
xmvin_n_p vinn mux_vin_b cmp_n vdd sg13_lv_pmos w=8u l=0.26u ng=2
xmres_p_n outp mux_res cmp_p vss sg13_lv_nmos w=4u l=0.26u
xmres_p_p outp mux_res_b cmp_p vdd sg13_lv_pmos w=8u l=0.26u ng=2
xmres_n_n outn mux_res cmp_n vss sg13_lv_nmos w=4u l=0.26u
xmres_n_p outn mux_res_b cmp_n vdd sg13_lv_pmos w=8u l=0.26u ng=2

* estimated wire loads, not extracted
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_cmpp cmp_p vss 5f
cw_cmpn cmp_n vss 5f
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
* gate loads on the drives, from w*l at 6.5 fF/um2 (cgg of the gm/ID probe), overlap aside:
* a_in 108f a_in_b 216f, a_fb a_cso b_cso 54f, their _b 108f, a_zero b_zero 54f, _b 108f,
* a_top b_top 20f, a_sum b_sum 28f, up/dn nmos 7f, up_b/dn_b pmos 15f, s_rst 14f, mux 14f, mux _b 28f
.ends mdac_switches
