* mdac_core: op-amp and capacitor pairs, the part that is drawn
.subckt mdac_core a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ sp sn amp_outp amp_outn outp outn vctrl vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss

* The op-amp's outputs and the network's output nodes are separate ports, joined one
* level up, so the loop bench can cut both loops there; the cmfb senses the network side.
* sp feeds back from outp, so it drives the inverting input.
xopamp sn sp amp_outp amp_outn outp outn vctrl vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss opamp
xcaps a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n outp outn vdd vss
+ capacitor_array
.ends mdac_core
