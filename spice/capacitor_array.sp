* capacitor_array: flip-around pairs A and B, cap_cmim, two 0.3 pF units a capacitor
.subckt capacitor_array a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ outp outn vdd vss

* unit: 14.08 um square gives 297 fF of area and 3 fF of fringe, 300 fF in all
* plus (top plate, lower parasitic) always faces the summing-node side

* pair A, positive side
xcsa_p1 a_tp_p a_cs_p cap_cmim w=14.08u l=14.08u
xcsa_p2 a_tp_p a_cs_p cap_cmim w=14.08u l=14.08u
xcfa_p1 a_tp_p a_cf_p cap_cmim w=14.08u l=14.08u
xcfa_p2 a_tp_p a_cf_p cap_cmim w=14.08u l=14.08u

* pair A, negative side
xcsa_n1 a_tp_n a_cs_n cap_cmim w=14.08u l=14.08u
xcsa_n2 a_tp_n a_cs_n cap_cmim w=14.08u l=14.08u
xcfa_n1 a_tp_n a_cf_n cap_cmim w=14.08u l=14.08u
xcfa_n2 a_tp_n a_cf_n cap_cmim w=14.08u l=14.08u

* pair B, Cf bottom plates sit on the outputs in both connections
xcsb_p1 b_tp_p b_cs_p cap_cmim w=14.08u l=14.08u
xcsb_p2 b_tp_p b_cs_p cap_cmim w=14.08u l=14.08u
xcfb_p1 b_tp_p outp cap_cmim w=14.08u l=14.08u
xcfb_p2 b_tp_p outp cap_cmim w=14.08u l=14.08u
xcsb_n1 b_tp_n b_cs_n cap_cmim w=14.08u l=14.08u
xcsb_n2 b_tp_n b_cs_n cap_cmim w=14.08u l=14.08u
xcfb_n1 b_tp_n outn cap_cmim w=14.08u l=14.08u
xcfb_n2 b_tp_n outn cap_cmim w=14.08u l=14.08u

* estimated wire loads, not extracted
* top plates: 3 fF of routing to the switches each
cw_atp_p a_tp_p vss 3f
cw_atp_n a_tp_n vss 3f
cw_btp_p b_tp_p vss 3f
cw_btp_n b_tp_n vss 3f
* bottom plates: metal5 plate over substrate (1.2 fF) and routing
cw_acs_p a_cs_p vss 5f
cw_acs_n a_cs_n vss 5f
cw_acf_p a_cf_p vss 5f
cw_acf_n a_cf_n vss 5f
cw_bcs_p b_cs_p vss 5f
cw_bcs_n b_cs_n vss 5f
cw_bcf_p outp vss 5f
cw_bcf_n outn vss 5f
* summing-node side to output coupling, held under 0.1 fF by the shielded layout
cw_ao_p a_tp_p outp 0.05f
cw_ao_n a_tp_n outn 0.05f
cw_bo_p b_tp_p outp 0.05f
cw_bo_n b_tp_n outn 0.05f
.ends capacitor_array
