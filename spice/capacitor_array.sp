* capacitor_array: flip-around pairs A and B, cap_cmim, two 0.3 pF units a capacitor
.subckt capacitor_array a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ outp outn vdd vss

* unit: 14.12 um square gives 299 fF of area and 3 fF of fringe, 302 fF in all; the
* kit's via array of the cmim pcell lands on the 5 nm grid at this size
* plus (top plate, lower parasitic) always faces the summing-node side

* pair A, positive side
xcsa_p1 a_tp_p a_cs_p cap_cmim w=14.12u l=14.12u
xcsa_p2 a_tp_p a_cs_p cap_cmim w=14.12u l=14.12u
xcfa_p1 a_tp_p a_cf_p cap_cmim w=14.12u l=14.12u
xcfa_p2 a_tp_p a_cf_p cap_cmim w=14.12u l=14.12u

* pair A, negative side
xcsa_n1 a_tp_n a_cs_n cap_cmim w=14.12u l=14.12u
xcsa_n2 a_tp_n a_cs_n cap_cmim w=14.12u l=14.12u
xcfa_n1 a_tp_n a_cf_n cap_cmim w=14.12u l=14.12u
xcfa_n2 a_tp_n a_cf_n cap_cmim w=14.12u l=14.12u

* pair B, Cf bottom plates sit on the outputs in both connections
xcsb_p1 b_tp_p b_cs_p cap_cmim w=14.12u l=14.12u
xcsb_p2 b_tp_p b_cs_p cap_cmim w=14.12u l=14.12u
xcfb_p1 b_tp_p outp cap_cmim w=14.12u l=14.12u
xcfb_p2 b_tp_p outp cap_cmim w=14.12u l=14.12u
xcsb_n1 b_tp_n b_cs_n cap_cmim w=14.12u l=14.12u
xcsb_n2 b_tp_n b_cs_n cap_cmim w=14.12u l=14.12u
xcfb_n1 b_tp_n outn cap_cmim w=14.12u l=14.12u
xcfb_n2 b_tp_n outn cap_cmim w=14.12u l=14.12u

* no wire loads here: the layout is drawn, and its extracted netlist carries them
.ends capacitor_array
