* clock_phases: non-overlapping phases, early phases, retimed state, decision capture and switch drives
.subckt clock_phases clk track q_hi qb_hi q_lo qb_lo lclk ph1 ph1b ph2 ph2b
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b dec_up dec_dn vdd vss

* latch states for the operating point; without them ngspice's dc stepping can fail at slow_cold
.nodeset v(trhi_s)=0 v(tgap_s)=0 v(dup_s)=0 v(ddn_s)=0

* clock input
xckinn ck_n clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, light load on the 50 ohm source
xckinp ck_n clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, light load on the 50 ohm source
xckn ck ck_n vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 $ effort 4
xckp ck ck_n vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 $ effort 4
xckbn ckb ck vss vss sg13_lv_nmos w=1.19u l=0.13u ng=1 $ effort 4
xckbp ckb ck vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ effort 4

* phase generator
xreq1n0 req1_s0 p2_n vss vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq1n1 req1_s1 done2 req1_s0 vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq1n2 req1_n ck req1_s1 vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq1p0 req1_n ck vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreq1p1 req1_n done2 vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreq1p2 req1_n p2_n vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreqi1n req1 req1_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ 2x, two resistor ends
xreqi1p req1 req1_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ 2x, two resistor ends
xlead1r req1 lead1_rc vss rppd w=0.5u l=52u $ lead of the main phase fall
xlead1n late1_n lead1_rc vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xlead1p late1_n lead1_rc vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ gate is the delay capacitance
xe10n early1_0 req1_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe10p early1_0 req1_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce10 early1_0 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe11n early1_1 early1_0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe11p early1_1 early1_0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce11 early1_1 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe12n early1_2 early1_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe12p early1_2 early1_1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce12 early1_2 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe13n early1_n early1_2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe13p early1_n early1_2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xphe1n0 phe1_s0 early1_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ effort 4 into the early buffer
xphe1n1 phi1e req1_n phe1_s0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ effort 4 into the early buffer
xphe1p0 phi1e req1_n vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ effort 4 into the early buffer
xphe1p1 phi1e early1_n vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ effort 4 into the early buffer
xph1n0 ph1_s0 late1_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph1n1 phi1 req1_n ph1_s0 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph1p0 phi1 req1_n vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph1p1 phi1 late1_n vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xgap1r req1 gap1_rc vss rppd w=0.5u l=170u $ gap plus lead, started with the lead so that their drifts cancel
xgap1n done1 gap1_rc vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xgap1p done1 gap1_rc vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ gate is the delay capacitance
xreq2n0 req2_s0 p1_n vss vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq2n1 req2_s1 done1 req2_s0 vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq2n2 req2_n ckb req2_s1 vss sg13_lv_nmos w=2.44u l=0.13u ng=1 $ effort 4 into the phase gates
xreq2p0 req2_n ckb vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreq2p1 req2_n done1 vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreq2p2 req2_n p1_n vdd vdd sg13_lv_pmos w=1.23u l=0.13u ng=1 $ effort 4 into the phase gates
xreqi2n req2 req2_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ 2x, two resistor ends
xreqi2p req2 req2_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ 2x, two resistor ends
xlead2r req2 lead2_rc vss rppd w=0.5u l=52u $ lead of the main phase fall
xlead2n late2_n lead2_rc vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xlead2p late2_n lead2_rc vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ gate is the delay capacitance
xe20n early2_0 req2_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe20p early2_0 req2_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce20 early2_0 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe21n early2_1 early2_0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe21p early2_1 early2_0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce21 early2_1 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe22n early2_2 early2_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe22p early2_2 early2_1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xce22 early2_2 vss cap_cmim w=2.08u l=2.08u $ 6.5 fF sets the stage delay
xe23n early2_n early2_2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xe23p early2_n early2_2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit stage, its corner drift cancels the lead cell's
xphe2n0 phe2_s0 early2_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ effort 4 into the early buffer
xphe2n1 phi2e req2_n phe2_s0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ effort 4 into the early buffer
xphe2p0 phi2e req2_n vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ effort 4 into the early buffer
xphe2p1 phi2e early2_n vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ effort 4 into the early buffer
xph2n0 ph2_s0 late2_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph2n1 phi2 req2_n ph2_s0 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph2p0 phi2 req2_n vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xph2p1 phi2 late2_n vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 $ effort 4 into the main buffer and a capture gate
xgap2r req2 gap2_rc vss rppd w=0.5u l=170u $ gap plus lead, started with the lead so that their drifts cancel
xgap2n done2 gap2_rc vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xgap2p done2 gap2_rc vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ gate is the delay capacitance

* phase buffers, each sized for its fan-out at effort 4
xpb1an p1_n phi1 vss vss sg13_lv_nmos w=10.6u l=0.13u ng=4 $ effort 4
xpb1ap p1_n phi1 vdd vdd sg13_lv_pmos w=16.04u l=0.13u ng=7 $ effort 4
xpb1bn p1 p1_n vss vss sg13_lv_nmos w=40.32u l=0.13u ng=16 $ effort 4 into the drive-gate inputs
xpb1bp p1 p1_n vdd vdd sg13_lv_pmos w=61.03u l=0.13u ng=24 $ effort 4 into the drive-gate inputs
xpb2an p2_n phi2 vss vss sg13_lv_nmos w=12.93u l=0.13u ng=5 $ effort 4
xpb2ap p2_n phi2 vdd vdd sg13_lv_pmos w=19.58u l=0.13u ng=8 $ effort 4
xpb2bn p2 p2_n vss vss sg13_lv_nmos w=50.27u l=0.13u ng=20 $ effort 4 into the drive-gate inputs
xpb2bp p2 p2_n vdd vdd sg13_lv_pmos w=76.09u l=0.13u ng=30 $ effort 4 into the drive-gate inputs
xpb1ean p1e_n phi1e vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 $ effort 4
xpb1eap p1e_n phi1e vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ effort 4
xpb1ebn p1e p1e_n vss vss sg13_lv_nmos w=1.31u l=0.13u ng=1 $ effort 4 into the drive-gate inputs
xpb1ebp p1e p1e_n vdd vdd sg13_lv_pmos w=1.99u l=0.13u ng=1 $ effort 4 into the drive-gate inputs
xpb2ean p2e_n phi2e vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ effort 4
xpb2eap p2e_n phi2e vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ effort 4
xpb2ebn p2e p2e_n vss vss sg13_lv_nmos w=1.59u l=0.13u ng=1 $ effort 4 into the drive-gate inputs
xpb2ebp p2e p2e_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ effort 4 into the drive-gate inputs
xpd1e p1e vss cap_cmim w=5u l=5u $ dummy, keeps the early buffers above minimum size
xpd2e p2e vss cap_cmim w=5u l=5u $ dummy, keeps the early buffers above minimum size

* retiming of track on both clock edges
xtrhitn trhi_s ck track vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtrhitp trhi_s ckb track vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtrhiqn track_hi_n trhi_s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, drives the output stage
xtrhiqp track_hi_n trhi_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, drives the output stage
xtrhifp1 trhi_f1 track_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtrhifp2 trhi_s ck trhi_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtrhifn2 trhi_s ckb trhi_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtrhifn1 trhi_f2 track_hi_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtrlotn trlo_s ckb track vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtrlotp trlo_s ck track vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtrloqn track_lo_n trlo_s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, drives the output stage
xtrloqp track_lo_n trlo_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, drives the output stage
xtrlofp1 trlo_f1 track_lo_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtrlofp2 trlo_s ckb trlo_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtrlofn2 trlo_s ck trlo_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtrlofn1 trlo_f2 track_lo_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtrmn1 t_next_n ck track_lo_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small mux gate, one inverter load
xtrmp1 t_next_n ckb track_lo_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small mux gate, one inverter load
xtrmn2 t_next_n ckb track_hi_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small mux gate, one inverter load
xtrmp2 t_next_n ck track_hi_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small mux gate, one inverter load
xtroutn t_next t_next_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two gate loads
xtroutp t_next t_next_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, two gate loads

* tracking state t, changed only in the gap; t_ph keeps the previous half's state through the gap
xgapn0 gap p1 vss vss sg13_lv_nmos w=0.81u l=0.13u ng=1 $ effort 4
xgapn1 gap p2 vss vss sg13_lv_nmos w=0.81u l=0.13u ng=1 $ effort 4
xgapp0 gap_s0 p1 vdd vdd sg13_lv_pmos w=2.44u l=0.13u ng=1 $ effort 4
xgapp1 gap p2 gap_s0 vdd sg13_lv_pmos w=2.44u l=0.13u ng=1 $ effort 4
xgapnn gap_n gap vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1 $ effort 4
xgapnp gap_n gap vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 $ effort 4
xtgaptn tgap_s gap t_next vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtgaptp tgap_s gap_n t_next vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtgapqn t_q tgap_s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, drives the output stage
xtgapqp t_q tgap_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, drives the output stage
xtgapfp1 tgap_f1 t_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtgapfp2 tgap_s gap tgap_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtgapfn2 tgap_s gap_n tgap_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtgapfn1 tgap_f2 t_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtbufan t_a t_q vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1 $ 2x, effort 4 into the next stage
xtbufap t_a t_q vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 $ 2x, effort 4 into the next stage
xtbufnn t_n t_a vss vss sg13_lv_nmos w=29.8u l=0.13u ng=12 $ effort 4 into the drive-gate inputs
xtbufnp t_n t_a vdd vdd sg13_lv_pmos w=45.1u l=0.13u ng=18 $ effort 4 into the drive-gate inputs
xtbufpn t t_n vss vss sg13_lv_nmos w=23.75u l=0.13u ng=10 $ effort 4 into the drive-gate inputs
xtbufpp t t_n vdd vdd sg13_lv_pmos w=35.95u l=0.13u ng=14 $ effort 4 into the drive-gate inputs
xtphtn tph_s gap_n t vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtphtp tph_s gap t vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper
xtphqn t_ph_n tph_s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, drives the output stage
xtphqp t_ph_n tph_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, drives the output stage
xtphfp1 tph_f1 t_ph_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtphfp2 tph_s gap_n tph_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtphfn2 tph_s gap tph_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xtphfn1 tph_f2 t_ph_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xtphin t_ph t_ph_n vss vss sg13_lv_nmos w=1.91u l=0.13u ng=1 $ 2x, fast edge into the mux gates
xtphip t_ph t_ph_n vdd vdd sg13_lv_pmos w=2.89u l=0.13u ng=1 $ 2x, fast edge into the mux gates

* decision capture, in the gaps before h15 to h23 and h0
* The capture closes as the next phase's gate output rises, four gates ahead of the
* drives, so the decision has settled through the decode before the reference drives
* turn on. The request would close it 0.6 ns ahead at slow_cold, too much of the
* comparators' time.
xholdn0 hold t_ph_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one gate load
xholdn1 hold t_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one gate load
xholdp0 hold_s0 t_ph_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, one gate load
xholdp1 hold t_n hold_s0 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, one gate load
xcapn0 capture gap_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two latch gates
xcapn1 capture hold vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two latch gates
xcapn2 capture phi1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two latch gates
xcapn3 capture phi2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two latch gates
xcapp2 cap_s2 phi1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ half the stack rule, light load on the phase gates; the opening edge is not critical
xcapp3 cap_s1 phi2 cap_s2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ half the stack rule, light load on the phase gates; the opening edge is not critical
xcapp1 cap_s0 hold cap_s1 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ half the stack rule, light load on the phase gates; the opening edge is not critical
xcapp0 capture gap_n cap_s0 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ half the stack rule, opening input next to the output
xcapnn capture_n capture vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two latch gates
xcapnp capture_n capture vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, two latch gates
xduptn dup_s capture q_hi vss sg13_lv_nmos w=1u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper and charges the 4x inverter fast
xduptp dup_s capture_n q_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper and charges the 4x inverter fast
xdupqn up_bit_n dup_s vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 $ 4x, effort 5 into the decode
xdupqp up_bit_n dup_s vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 $ 4x, effort 5 into the decode
xdupfp1 dup_f1 up_bit_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xdupfp2 dup_s capture dup_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xdupfn2 dup_s capture_n dup_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xdupfn1 dup_f2 up_bit_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xddntn ddn_s capture qb_lo vss sg13_lv_nmos w=1u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper and charges the 4x inverter fast
xddntp ddn_s capture_n qb_lo vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input gate, overrides the 0.3u keeper and charges the 4x inverter fast
xddnqn dn_bit_n ddn_s vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 $ 4x, effort 5 into the decode
xddnqp dn_bit_n ddn_s vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 $ 4x, effort 5 into the decode
xddnfp1 ddn_f1 dn_bit_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xddnfp2 ddn_s capture ddn_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xddnfn2 ddn_s capture_n ddn_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off while transparent
xddnfn1 ddn_f2 dn_bit_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, weaker than the input gate
xoutupn dec_up up_bit_n vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 $ 4x, logic input and two decode gates
xoutupp dec_up up_bit_n vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 $ 4x, logic input and two decode gates
xoutdnn dec_dn dn_bit_n vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 $ 4x, logic input and two decode gates
xoutdnp dec_dn dn_bit_n vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 $ 4x, logic input and two decode gates

* decode of the captured bits, one gate deep, settled while the reference drives wait
xrupn0 up_raw_n dec_up rup_s0 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 $ effort 4 into the up nor
xrupn1 rup_s0 dn_bit_n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 $ effort 4 into the up nor
xrupp0 up_raw_n dec_up vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ effort 4 into the up nor
xrupp1 up_raw_n dn_bit_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ effort 4 into the up nor
xrdnn0 dn_raw_n dec_dn rdn_s0 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 $ effort 4 into the down nor
xrdnn1 rdn_s0 up_bit_n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 $ effort 4 into the down nor
xrdnp0 dn_raw_n dec_dn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ effort 4 into the down nor
xrdnp1 dn_raw_n up_bit_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ effort 4 into the down nor
xrzrn0 zero_raw_n up_bit_n rzr_s0 vss sg13_lv_nmos w=10.5u l=0.13u ng=4 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrn1 zero_raw_n dec_dn rzr_s0 vss sg13_lv_nmos w=10.5u l=0.13u ng=4 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrn2 rzr_s0 dn_bit_n vss vss sg13_lv_nmos w=10.5u l=0.13u ng=4 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrn3 rzr_s0 dec_up vss vss sg13_lv_nmos w=10.5u l=0.13u ng=4 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrp0 rzr_s1 up_bit_n vdd vdd sg13_lv_pmos w=15.9u l=0.13u ng=6 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrp1 zero_raw_n dec_dn rzr_s1 vdd sg13_lv_pmos w=15.9u l=0.13u ng=6 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrp2 rzr_s2 dn_bit_n vdd vdd sg13_lv_pmos w=15.9u l=0.13u ng=6 $ oai22, low when the bits agree; effort 4 into the zero nor
xrzrp3 zero_raw_n dec_up rzr_s2 vdd sg13_lv_pmos w=15.9u l=0.13u ng=6 $ oai22, low when the bits agree; effort 4 into the zero nor

* The reference drives turn on only once ref_wait falls, 0.2 ns (fast_cold) to 0.5 ns
* (slow_cold) after the phase rises, so that a decision settling in the capture latch
* in its normal delay never closes two reference switches of one plate at once. A gate
* chain tracks the latch and decode over the corners. The drives still open with the
* phase fall.
xrw0n ref_wait0 gap vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one more load on gap
xrw0p ref_wait0 gap vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, one more load on gap
xrw1n ref_wait1 ref_wait0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit
xrw1p ref_wait1 ref_wait0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit
xrw2n ref_wait2 ref_wait1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ effort 4
xrw2p ref_wait2 ref_wait1 vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 $ effort 4
xrw3n ref_wait ref_wait2 vss vss sg13_lv_nmos w=10.0u l=0.13u ng=4 $ effort 4 into the three decode nors
xrw3p ref_wait ref_wait2 vdd vdd sg13_lv_pmos w=15.1u l=0.13u ng=6 $ effort 4 into the three decode nors
xupn0 up up_raw_n vss vss sg13_lv_nmos w=5.95u l=0.13u ng=2 $ effort 4 into the drive gates
xupn1 up ref_wait vss vss sg13_lv_nmos w=5.95u l=0.13u ng=2 $ effort 4 into the drive gates
xupp0 up_s0 up_raw_n vdd vdd sg13_lv_pmos w=18.02u l=0.13u ng=7 $ effort 4 into the drive gates
xupp1 up ref_wait up_s0 vdd sg13_lv_pmos w=18.02u l=0.13u ng=7 $ effort 4 into the drive gates
xdnn0 dn dn_raw_n vss vss sg13_lv_nmos w=5.95u l=0.13u ng=2 $ effort 4 into the drive gates
xdnn1 dn ref_wait vss vss sg13_lv_nmos w=5.95u l=0.13u ng=2 $ effort 4 into the drive gates
xdnp0 dn_s0 dn_raw_n vdd vdd sg13_lv_pmos w=18.02u l=0.13u ng=7 $ effort 4 into the drive gates
xdnp1 dn ref_wait dn_s0 vdd sg13_lv_pmos w=18.02u l=0.13u ng=7 $ effort 4 into the drive gates
xzeron0 dzero zero_raw_n vss vss sg13_lv_nmos w=13.07u l=0.13u ng=5 $ effort 4 into the zero drive gates, 131 um
xzeron1 dzero ref_wait vss vss sg13_lv_nmos w=13.07u l=0.13u ng=5 $ effort 4 into the zero drive gates, 131 um
xzerop0 zero_s0 zero_raw_n vdd vdd sg13_lv_pmos w=39.56u l=0.13u ng=15 $ effort 4 into the zero drive gates, 131 um
xzerop1 dzero ref_wait zero_s0 vdd sg13_lv_pmos w=39.56u l=0.13u ng=15 $ effort 4 into the zero drive gates, 131 um
cqbhi qb_hi vss 2f $ unused output, estimated routing
cqlo q_lo vss 2f $ unused output, estimated routing

* drives: an active-low gate drives the pmos gates, an inverter after it the nmos gates
xg_a_inn1 g_a_in_m p1 vss vss sg13_lv_nmos w=54.27u l=0.13u ng=22 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_inn2 g_a_in_m p2 vss vss sg13_lv_nmos w=54.27u l=0.13u ng=22 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_inn3 a_in_b t g_a_in_m vss sg13_lv_nmos w=54.27u l=0.13u ng=22 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_inp1 g_a_in_m2 p1 vdd vdd sg13_lv_pmos w=82.13u l=0.13u ng=33 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_inp2 a_in_b p2 g_a_in_m2 vdd sg13_lv_pmos w=82.13u l=0.13u ng=33 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_inp3 a_in_b t vdd vdd sg13_lv_pmos w=41.07u l=0.13u ng=16 $ 330 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_a_inn a_in a_in_b vss vss sg13_lv_nmos w=25.32u l=0.13u ng=10 $ 140 fF at effort 2
xi_a_inp a_in a_in_b vdd vdd sg13_lv_pmos w=38.32u l=0.13u ng=15 $ 140 fF at effort 2
xg_a_fbn1 g_a_fb_m p1 vss vss sg13_lv_nmos w=29.19u l=0.13u ng=12 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_fbn2 g_a_fb_m p2 vss vss sg13_lv_nmos w=29.19u l=0.13u ng=12 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_fbn3 a_fb_b t_n g_a_fb_m vss sg13_lv_nmos w=29.19u l=0.13u ng=12 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_fbp1 g_a_fb_m2 p1 vdd vdd sg13_lv_pmos w=44.18u l=0.13u ng=18 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_fbp2 a_fb_b p2 g_a_fb_m2 vdd sg13_lv_pmos w=44.18u l=0.13u ng=18 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_fbp3 a_fb_b t_n vdd vdd sg13_lv_pmos w=22.09u l=0.13u ng=9 $ 177 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_a_fbn a_fb a_fb_b vss vss sg13_lv_nmos w=13.56u l=0.13u ng=5 $ 75 fF at effort 2
xi_a_fbp a_fb a_fb_b vdd vdd sg13_lv_pmos w=20.53u l=0.13u ng=8 $ 75 fF at effort 2
xg_a_cson0 g_a_cso_s0 t_n vss vss sg13_lv_nmos w=21.89u l=0.13u ng=9 $ 177 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_cson1 a_cso_b p1 g_a_cso_s0 vss sg13_lv_nmos w=21.89u l=0.13u ng=9 $ 177 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_csop0 a_cso_b p1 vdd vdd sg13_lv_pmos w=16.57u l=0.13u ng=7 $ 177 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_csop1 a_cso_b t_n vdd vdd sg13_lv_pmos w=16.57u l=0.13u ng=7 $ 177 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_a_cson a_cso a_cso_b vss vss sg13_lv_nmos w=13.56u l=0.13u ng=5 $ 75 fF at effort 2
xi_a_csop a_cso a_cso_b vdd vdd sg13_lv_pmos w=20.53u l=0.13u ng=8 $ 75 fF at effort 2
xg_b_cson0 g_b_cso_s0 t_n vss vss sg13_lv_nmos w=24.6u l=0.13u ng=10 $ 199 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_cson1 b_cso_b p2 g_b_cso_s0 vss sg13_lv_nmos w=24.6u l=0.13u ng=10 $ 199 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_csop0 b_cso_b p2 vdd vdd sg13_lv_pmos w=18.62u l=0.13u ng=7 $ 199 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_csop1 b_cso_b t_n vdd vdd sg13_lv_pmos w=18.62u l=0.13u ng=7 $ 199 fF at 12 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_b_cson b_cso b_cso_b vss vss sg13_lv_nmos w=13.56u l=0.13u ng=5 $ 75 fF at effort 2
xi_b_csop b_cso b_cso_b vdd vdd sg13_lv_pmos w=20.53u l=0.13u ng=8 $ 75 fF at effort 2
xi_a_sumn a_sum b_cso_b vss vss sg13_lv_nmos w=7.96u l=0.13u ng=3 $ 44 fF at effort 2
xi_a_sump a_sum b_cso_b vdd vdd sg13_lv_pmos w=12.04u l=0.13u ng=5 $ 44 fF at effort 2
* b_sum stays closed through the gaps inside the track (t_ph and t_next high, both
* settled before the gap), so the reset there returns pair B's top plates to vcmi
* with the summing nodes; it opens in every other gap
xg_b_sumn1 g_b_sum_m t vss vss sg13_lv_nmos w=2.71u l=0.13u ng=1 $ nmos-drive inverter input
xg_b_sumn2 b_sum_x p2 g_b_sum_m vss sg13_lv_nmos w=2.71u l=0.13u ng=1 $ nmos-drive inverter input
xg_b_sumn3 b_sum_x p1 vss vss sg13_lv_nmos w=1.36u l=0.13u ng=1 $ nmos-drive inverter input
xg_b_sumn4 g_b_sum_k t_ph vss vss sg13_lv_nmos w=2.71u l=0.13u ng=1 $ track-gap branch, as the p2 branch
xg_b_sumn5 b_sum_x t_next g_b_sum_k vss sg13_lv_nmos w=2.71u l=0.13u ng=1 $ track-gap branch, as the p2 branch
xg_b_sump1 g_b_sum_m2 p2 vdd vdd sg13_lv_pmos w=6.17u l=0.13u ng=2 $ three high, 1.5 times the former two-high stack
xg_b_sump2 g_b_sum_m2 t vdd vdd sg13_lv_pmos w=6.17u l=0.13u ng=2 $ three high, 1.5 times the former two-high stack
xg_b_sump3 g_b_sum_m3 p1 g_b_sum_m2 vdd sg13_lv_pmos w=6.17u l=0.13u ng=2 $ three high, 1.5 times the former two-high stack
xg_b_sump4 b_sum_x t_ph g_b_sum_m3 vdd sg13_lv_pmos w=6.17u l=0.13u ng=2 $ three high, 1.5 times the former two-high stack
xg_b_sump5 b_sum_x t_next g_b_sum_m3 vdd sg13_lv_pmos w=6.17u l=0.13u ng=2 $ three high, 1.5 times the former two-high stack
xi_b_sumn b_sum b_sum_x vss vss sg13_lv_nmos w=7.96u l=0.13u ng=3 $ 44 fF at effort 2
xi_b_sump b_sum b_sum_x vdd vdd sg13_lv_pmos w=12.04u l=0.13u ng=5 $ 44 fF at effort 2
xg_a_upn0 g_a_up_s0 up vss vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_upn1 g_a_up_s1 t_n g_a_up_s0 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_upn2 a_up_b p2 g_a_up_s1 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_upp0 a_up_b p2 vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_upp1 a_up_b t_n vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_upp2 a_up_b up vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_a_upn a_up a_up_b vss vss sg13_lv_nmos w=3.26u l=0.13u ng=1 $ 18 fF at effort 2
xi_a_upp a_up a_up_b vdd vdd sg13_lv_pmos w=4.93u l=0.13u ng=2 $ 18 fF at effort 2
xg_b_upn1 g_b_up_m up vss vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upn2 b_up_b p1 g_b_up_m vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upn3 g_b_up_m3 t g_b_up_m vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upn4 b_up_b p2 g_b_up_m3 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upp1 b_up_b up vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upp2 g_b_up_m2 p1 vdd vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upp3 b_up_b p2 g_b_up_m2 vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_upp4 b_up_b t g_b_up_m2 vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_b_upn b_up b_up_b vss vss sg13_lv_nmos w=3.26u l=0.13u ng=1 $ 18 fF at effort 2
xi_b_upp b_up b_up_b vdd vdd sg13_lv_pmos w=4.93u l=0.13u ng=2 $ 18 fF at effort 2
xg_a_dnn0 g_a_dn_s0 dn vss vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_dnn1 g_a_dn_s1 t_n g_a_dn_s0 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_dnn2 a_dn_b p2 g_a_dn_s1 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_dnp0 a_dn_b p2 vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_dnp1 a_dn_b t_n vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_a_dnp2 a_dn_b dn vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_a_dnn a_dn a_dn_b vss vss sg13_lv_nmos w=3.26u l=0.13u ng=1 $ 18 fF at effort 2
xi_a_dnp a_dn a_dn_b vdd vdd sg13_lv_pmos w=4.93u l=0.13u ng=2 $ 18 fF at effort 2
xg_b_dnn1 g_b_dn_m dn vss vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnn2 b_dn_b p1 g_b_dn_m vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnn3 g_b_dn_m3 t g_b_dn_m vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnn4 b_dn_b p2 g_b_dn_m3 vss sg13_lv_nmos w=9.13u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnp1 b_dn_b dn vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=2 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnp2 g_b_dn_m2 p1 vdd vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnp3 b_dn_b p2 g_b_dn_m2 vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_b_dnp4 b_dn_b t g_b_dn_m2 vdd sg13_lv_pmos w=9.21u l=0.13u ng=4 $ 37 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_b_dnn b_dn b_dn_b vss vss sg13_lv_nmos w=3.26u l=0.13u ng=1 $ 18 fF at effort 2
xi_b_dnp b_dn b_dn_b vdd vdd sg13_lv_pmos w=4.93u l=0.13u ng=2 $ 18 fF at effort 2
xg_a_zeron0 g_a_zero_s0 dzero vss vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_a_zeron1 g_a_zero_s1 t_n g_a_zero_s0 vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_a_zeron2 a_zero_b p2 g_a_zero_s1 vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_a_zerop0 a_zero_b p2 vdd vdd sg13_lv_pmos w=22.03u l=0.13u ng=9 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_a_zerop1 a_zero_b t_n vdd vdd sg13_lv_pmos w=22.03u l=0.13u ng=9 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_a_zerop2 a_zero_b dzero vdd vdd sg13_lv_pmos w=22.03u l=0.13u ng=9 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xi_a_zeron a_zero a_zero_b vss vss sg13_lv_nmos w=13.56u l=0.13u ng=5 $ 75 fF at effort 2: 54 fF of vcm-switch nmos gates and wiring
xi_a_zerop a_zero a_zero_b vdd vdd sg13_lv_pmos w=20.53u l=0.13u ng=8 $ 75 fF at effort 2: 54 fF of vcm-switch nmos gates and wiring
xg_b_zeron1 g_b_zero_m dzero vss vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zeron2 b_zero_b p1 g_b_zero_m vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zeron3 g_b_zero_m3 t g_b_zero_m vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zeron4 b_zero_b p2 g_b_zero_m3 vss sg13_lv_nmos w=43.66u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zerop1 b_zero_b dzero vdd vdd sg13_lv_pmos w=22.03u l=0.13u ng=9 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zerop2 g_b_zero_m2 p1 vdd vdd sg13_lv_pmos w=44.06u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zerop3 b_zero_b p2 g_b_zero_m2 vdd sg13_lv_pmos w=44.06u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xg_b_zerop4 b_zero_b t g_b_zero_m2 vdd sg13_lv_pmos w=44.06u l=0.13u ng=17 $ 177 fF at 9 fF a unit: 108 fF of vcm-switch pmos gates, the inverter and wiring
xi_b_zeron b_zero b_zero_b vss vss sg13_lv_nmos w=13.56u l=0.13u ng=5 $ 75 fF at effort 2: 54 fF of vcm-switch nmos gates and wiring
xi_b_zerop b_zero b_zero_b vdd vdd sg13_lv_pmos w=20.53u l=0.13u ng=8 $ 75 fF at effort 2: 54 fF of vcm-switch nmos gates and wiring
xg_ph1n ph1b p1 vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 45 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_ph1p ph1b p1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ 45 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_ph1n ph1 ph1b vss vss sg13_lv_nmos w=5.43u l=0.13u ng=2 $ 30 fF at effort 2
xi_ph1p ph1 ph1b vdd vdd sg13_lv_pmos w=8.21u l=0.13u ng=3 $ 30 fF at effort 2
xg_ph2n ph2b p2 vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 45 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xg_ph2p ph2b p2 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ 45 fF at 9 fF a unit (inv_8 into 100 fF: 81 ps at slow_cold)
xi_ph2n ph2 ph2b vss vss sg13_lv_nmos w=5.43u l=0.13u ng=2 $ 30 fF at effort 2
xi_ph2p ph2 ph2b vdd vdd sg13_lv_pmos w=8.21u l=0.13u ng=3 $ 30 fF at effort 2
xg_a_topn1 g_a_top_m t vss vss sg13_lv_nmos w=1.47u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xg_a_topn2 a_top_x p2e g_a_top_m vss sg13_lv_nmos w=1.47u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xg_a_topn3 a_top_x p1e vss vss sg13_lv_nmos w=0.73u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xg_a_topp1 g_a_top_m2 p2e vdd vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xg_a_topp2 g_a_top_m2 t vdd vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xg_a_topp3 a_top_x p1e g_a_top_m2 vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 $ 0.7 of the effort rule, delays the early edge to centre the lead
xi_a_topn a_top a_top_x vss vss sg13_lv_nmos w=6.15u l=0.13u ng=2 $ 34 fF at effort 2
xi_a_topp a_top a_top_x vdd vdd sg13_lv_pmos w=9.31u l=0.13u ng=4 $ 34 fF at effort 2
xg_b_topn0 g_b_top_s0 t_n vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 $ 0.55 of the effort rule, delays the early edge to centre the lead
xg_b_topn1 b_top_x p2e g_b_top_s0 vss sg13_lv_nmos w=1.15u l=0.13u ng=1 $ 0.55 of the effort rule, delays the early edge to centre the lead
xg_b_topp0 b_top_x p2e vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1 $ 0.55 of the effort rule, delays the early edge to centre the lead
xg_b_topp1 b_top_x t_n vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1 $ 0.55 of the effort rule, delays the early edge to centre the lead
xi_b_topn b_top b_top_x vss vss sg13_lv_nmos w=6.15u l=0.13u ng=2 $ 34 fF at effort 2
xi_b_topp b_top b_top_x vdd vdd sg13_lv_pmos w=9.31u l=0.13u ng=4 $ 34 fF at effort 2

* summing-node reset pulse in every gap
* The op-amp runs open-loop in the gap and its inputs drift by about 10 mV
* differentially, which the next pair would take as charge, so the summing
* nodes are returned to vcmi in every gap, not only before step 1.
xrstdn rst_drive gap vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, drives only the delay resistor
xrstdp rst_drive gap vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, drives only the delay resistor
xrstr rst_drive rst_rc vss rppd w=0.5u l=120u $ about 0.8 ns after the phase falls, so the pulse ends well before the next phase
xrstn rst_late_n rst_rc vss vss sg13_lv_nmos w=2.22u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xrstp rst_late_n rst_rc vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=1 $ gate is the delay capacitance
xrstn0 s_rst_x gap_n vss vss sg13_lv_nmos w=1.11u l=0.13u ng=1 $ 1.5x, two-high pmos stack
xrstn3 s_rst_x rst_late_n vss vss sg13_lv_nmos w=1.11u l=0.13u ng=1 $ 1.5x, two-high pmos stack
xrstp0 rst_s0 gap_n vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2 $ 1.5x, two-high pmos stack
xrstp3 s_rst_x rst_late_n rst_s0 vdd sg13_lv_pmos w=3.36u l=0.13u ng=2 $ 1.5x, two-high pmos stack

* The pulse waits for both sum drives to be low, sensed on the drive nets, so the
* reset never meets a sum switch that is still on whatever the corner skews.
* in the gaps inside the track b_sum stays on, and the reset waits for a_sum alone
xtgkn0 tgap_k_s0 t_ph vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit nand, track-gap marker
xtgkn1 tgap_kn t_next tgap_k_s0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit nand, track-gap marker
xtgkp0 tgap_kn t_ph vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ unit nand, track-gap marker
xtgkp1 tgap_kn t_next vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ unit nand, track-gap marker
xsoffn0 sum_off a_sum vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, adds 2 fF to each sum drive
xsoffn1 sum_off b_sum sum_off_s1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ two high with the marker
xsoffn2 sum_off_s1 tgap_kn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ two high with b_sum
xsoffp0 sum_off_s0 a_sum vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ half the stack rule: low threshold, waits for the drives to be well down
xsoffp1 sum_off b_sum sum_off_s0 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ half the stack rule: low threshold, waits for the drives to be well down
xsoffp2 sum_off tgap_kn sum_off_s0 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ parallel to b_sum's pmos
xrstan0 s_rst_n sum_off rst_s1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ unit nand, late input next to the output
xrstan1 rst_s1 s_rst_x vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ unit nand, late input next to the output
xrstap0 s_rst_n s_rst_x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit nand
xrstap1 s_rst_n sum_off vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit nand
xrstbn s_rst s_rst_n vss vss sg13_lv_nmos w=3.26u l=0.13u ng=1 $ 18 fF
xrstbp s_rst s_rst_n vdd vdd sg13_lv_pmos w=4.93u l=0.13u ng=2 $ 18 fF

* comparator latch clock
xlwinn0 lwin p1e vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two gate loads
xlwinn1 lwin p2e vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, two gate loads
xlwinp0 lwin_s0 p1e vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, two gate loads
xlwinp1 lwin p2e lwin_s0 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, two gate loads
xlckr lwin lck_rc vss rppd w=0.5u l=110u $ about 0.5 ns, holds the latch clock past the capture
xlckn lwin_late_n lck_rc vss vss sg13_lv_nmos w=2.22u l=0.13u ng=1 $ 5x gate is the delay capacitance, its corner drift offsets the resistor's
xlckp lwin_late_n lck_rc vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=1 $ gate is the delay capacitance
xlwinln lwin_late lwin_late_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one gate load
xlwinlp lwin_late lwin_late_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ unit, one gate load
xlclkn0 lclk_n lwin vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one inverter load
xlclkn1 lclk_n lwin_late vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ unit, one inverter load
xlclkp0 lclk_s0 lwin vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, one inverter load
xlclkp1 lclk_n lwin_late lclk_s0 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ unit, one inverter load
xlclkn lclk lclk_n vss vss sg13_lv_nmos w=5.43u l=0.13u ng=2 $ 30 fF of comparator clock inputs at effort 2
xlclkp lclk lclk_n vdd vdd sg13_lv_pmos w=8.21u l=0.13u ng=3 $ 30 fF of comparator clock inputs at effort 2

* comparator input mux, break before make
xg_mux_vinn0 g_mux_vin_s0 res_off vss vss sg13_lv_nmos w=9.37u l=0.13u ng=4 $ mux pmos gates and the nmos inverter
xg_mux_vinn1 mux_vin_b t_ph g_mux_vin_s0 vss sg13_lv_nmos w=9.37u l=0.13u ng=4 $ mux pmos gates and the nmos inverter
xg_mux_vinp0 mux_vin_b t_ph vdd vdd sg13_lv_pmos w=7.09u l=0.13u ng=3 $ mux pmos gates and the nmos inverter
xg_mux_vinp1 mux_vin_b res_off vdd vdd sg13_lv_pmos w=7.09u l=0.13u ng=3 $ mux pmos gates and the nmos inverter
xi_mux_vinn mux_vin mux_vin_b vss vss sg13_lv_nmos w=4.7u l=0.13u ng=2 $ 26 fF
xi_mux_vinp mux_vin mux_vin_b vdd vdd sg13_lv_pmos w=7.12u l=0.13u ng=3 $ 26 fF
xo_mux_vinn vin_off mux_vin vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 $ minimum, one gate load
xo_mux_vinp vin_off mux_vin vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ minimum, one gate load
xg_mux_resn0 g_mux_res_s0 vin_off vss vss sg13_lv_nmos w=9.37u l=0.13u ng=4 $ mux pmos gates and the nmos inverter
xg_mux_resn1 mux_res_b t_ph_n g_mux_res_s0 vss sg13_lv_nmos w=9.37u l=0.13u ng=4 $ mux pmos gates and the nmos inverter
xg_mux_resp0 mux_res_b t_ph_n vdd vdd sg13_lv_pmos w=7.09u l=0.13u ng=3 $ mux pmos gates and the nmos inverter
xg_mux_resp1 mux_res_b vin_off vdd vdd sg13_lv_pmos w=7.09u l=0.13u ng=3 $ mux pmos gates and the nmos inverter
xi_mux_resn mux_res mux_res_b vss vss sg13_lv_nmos w=4.7u l=0.13u ng=2 $ 26 fF
xi_mux_resp mux_res mux_res_b vdd vdd sg13_lv_pmos w=7.12u l=0.13u ng=3 $ 26 fF
xo_mux_resn res_off mux_res vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 $ minimum, one gate load
xo_mux_resp res_off mux_res vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 $ minimum, one gate load

* estimated wire loads, not extracted
cw_ck ck vss 5f
cw_ckb ckb vss 5f
cw_p1 p1 vss 15f
cw_p2 p2 vss 15f
cw_p1e p1e vss 8f
cw_p2e p2e vss 8f
cw_t t vss 8f
cw_t_n t_n vss 8f
cw_gap gap vss 3f
cw_gap_n gap_n vss 3f
cw_t_ph t_ph vss 3f
cw_t_ph_n t_ph_n vss 3f
cw_capture capture vss 3f
cw_capture_n capture_n vss 3f
cw_sum_off sum_off vss 3f
cw_up up vss 3f
cw_dn dn vss 3f
cw_dzero dzero vss 3f
cw_up_raw_n up_raw_n vss 3f
cw_dn_raw_n dn_raw_n vss 3f
cw_zero_raw_n zero_raw_n vss 3f
cw_ref_wait ref_wait vss 8f
cw_a_in a_in vss 10f
cw_a_in_b a_in_b vss 10f
cw_a_fb a_fb vss 10f
cw_a_fb_b a_fb_b vss 10f
cw_a_cso a_cso vss 10f
cw_a_cso_b a_cso_b vss 10f
cw_b_cso b_cso vss 10f
cw_b_cso_b b_cso_b vss 10f
cw_a_zero a_zero vss 10f
cw_a_zero_b a_zero_b vss 10f
cw_b_zero b_zero vss 10f
cw_b_zero_b b_zero_b vss 10f
cw_a_up a_up vss 10f
cw_a_up_b a_up_b vss 10f
cw_a_dn a_dn vss 10f
cw_a_dn_b a_dn_b vss 10f
cw_b_up b_up vss 10f
cw_b_up_b b_up_b vss 10f
cw_b_dn b_dn vss 10f
cw_b_dn_b b_dn_b vss 10f
cw_a_top a_top vss 10f
cw_b_top b_top vss 10f
cw_a_sum a_sum vss 10f
cw_b_sum b_sum vss 10f
cw_s_rst s_rst vss 10f
cw_mux_vin mux_vin vss 10f
cw_mux_vin_b mux_vin_b vss 10f
cw_mux_res mux_res vss 10f
cw_mux_res_b mux_res_b vss 10f
cw_ph1 ph1 vss 10f
cw_ph1b ph1b vss 10f
cw_ph2 ph2 vss 10f
cw_ph2b ph2b vss 10f
cw_lclk lclk vss 10f
.ends clock_phases
