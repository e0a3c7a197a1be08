* mdac_core: op-amp and capacitor pairs, the part that is drawn
.subckt mdac_core a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ sp sn outp outn vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss

* sp feeds back from outp, so it drives the inverting input; the cmfb senses the outputs
xopamp sn sp outp outn outp outn vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss opamp
xcaps a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n outp outn vdd vss
+ capacitor_array
.ends mdac_core
