* fingers as Magic writes them: three of one device (one mirrored) and an edge finger
* with its own diffusion, two of another (one on a continuation line), a dummy tied
* whole to one net, a dummy MIM unit, a MIM unit, a resistor and a wire capacitance
.subckt pair inp inn outp outn tail vss
X0 outp inp tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u l=0.18u pre_layout=0
X1 tail inp outp tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u l=0.18u pre_layout=0
X2 outp inp tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u l=0.18u pre_layout=0
X3 outp inp tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=1.04p ps=6.8u w=3u l=0.18u pre_layout=0
X4 outn inn tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u l=0.18u pre_layout=0
X5 tail tail tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u l=0.18u pre_layout=0
X6 vss vss cap_cmim l=14u w=14u
X7 outp outn cap_cmim l=14u w=14u
X8 outp outn vss rppd l=3.6u w=1u
C0 outp vss 1.5f
X9 outn inn tail tail sg13_lv_pmos ad=0.58p pd=3.4u as=0.58p ps=3.4u w=3u
+ l=0.18u pre_layout=0
.ends
