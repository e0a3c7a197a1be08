* bias: op-amp bias from the bench reference current, vcmi, and the reference ladder
.subckt bias iref vrefp vrefn vcm vcmi vth_hi vth_lo nbias ncas pbias pcas vdd vss

* The op-amp's nmos sources all run at the fold-node vds set by ncas, and its pmos
* sources at the vsd set by pcas (the tail at the same vsd through vcmi). The mirror
* that feeds the pmos reference sits at the same vds, so any error of the nmos
* reference scales every op-amp current alike and the cmfb stays at its nominal point.

* nmos reference
xmnr iref iref vss vss sg13_lv_nmos w=2.4u l=2u ng=2 $ 10 uA into two nbias fingers, gm/ID 8.5 like the op-amp's sinks
xrnb iref nbias vss rppd w=1u l=38u $ 10 kohm with 2 pF filters the nbias line at 8 MHz; it carries no dc current
xcnb nbias vss cap_cmim w=36.5u l=36.5u $ 2 pF, which also takes the cmfb refresh charge

* helper pmos diode for the generators
xmn0 pb0 iref vss vss sg13_lv_nmos w=1.2u l=2u $ 5 uA, one nbias finger
xmp0 pb0 pb0 vdd vdd sg13_lv_pmos w=2.5u l=1u $ 5 uA, one pbias finger

* ncas: a cascode replica on 0.3 V of rppd, which becomes the fold-node vds
xmpn ncas pb0 vdd vdd sg13_lv_pmos w=2.5u l=1u $ 5 uA, one pbias finger
xmng ncas ncas qn vss sg13_lv_nmos w=4.29u l=2u $ one ncas finger: the cascodes' vgs and body bias
xrng qn vss vss rppd w=0.5u l=116u $ 60 kohm at 5 uA: 0.32 V at slow_hot against 0.26 V of sink vdsat
xcnc ncas vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

* pcas: a cascode replica 0.3 V below vdd, which becomes the sources' vsd
xrpg vdd qp vss rppd w=0.5u l=94u $ 48 kohm at 5 uA: 0.25 V at slow_hot against 0.19 V of source vdsat
xmpg pcas pcas qp vdd sg13_lv_pmos w=10u l=0.5u $ one pcas finger: the cascodes' vsg and body bias
xmnp pcas iref vss vss sg13_lv_nmos w=1.2u l=2u $ 5 uA, one nbias finger
xcpc pcas vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

* pmos reference, fed at the fold-node vds
xmnm mq nbias vss vss sg13_lv_nmos w=1.2u l=2u $ 5 uA, one nbias finger
xmncm pbias ncas mq vss sg13_lv_nmos w=4.29u l=2u $ one ncas finger, so this mirror sees the sinks' vds; 10 mV short of saturation at slow_hot, which still holds mq
xmpr pt pbias vdd vdd sg13_lv_pmos w=5u l=1u $ 5 uA, one pbias finger, gm/ID 10 like the op-amp's sources
xmpcr pbias pcas pt vdd sg13_lv_pmos w=10u l=0.5u $ one pcas finger gives the reference the sources' vsd
xcpb pbias vdd cap_cmim w=25.8u l=25.8u $ 1 pF to vdd, so a supply step moves the gate with the sources

* vcmi: one input-pair vsg and the pcas drop below vdd, so the tail gets the sources' vsd
xrvc vdd qv vss rppd w=0.5u l=112u $ 57 kohm at 5 uA, as in the pcas replica
xmpv vcmi vcmi qv qv sg13_lv_pmos w=4.06u l=0.18u $ 5 uA at the input pair's density, bulk at source like the pair
xmnv vcmi iref vss vss sg13_lv_nmos w=1.2u l=2u $ 5 uA, one nbias finger
xcvc vcmi vss cap_cmim w=51.6u l=51.6u $ 4 pF against the top-plate and reset switches

* reference decoupling: 2 pF at each reference pin takes the charge of a pair's Cs
* bottom plates locally, so the bond and the 10 ohm source see a smooth current
xcrp vrefp vss cap_cmim w=36.5u l=36.5u $ 2 pF, three times the Cs of one side
xcrn vrefn vss cap_cmim w=36.5u l=36.5u $ 2 pF, three times the Cs of one side

* reference ladder
xrl1 vrefp tap1 vss rppd w=1u l=28.7u $ 7.5 kohm: 9.4 uA from 0.5 V at fast_cold, under 10 uA
xrl2 tap1 tap2 vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl3 tap2 vth_hi vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl4 vth_hi vcm vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl5 vcm vth_lo vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl6 vth_lo tap6 vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl7 tap6 tap7 vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xrl8 tap7 vrefn vss rppd w=1u l=28.7u $ 7.5 kohm, as xrl1
xcth vth_hi vss cap_cmim w=57.7u l=57.7u $ 5 pF against comparator kickback; with 14 kohm of tap resistance it recovers in 70 ns
xccm vcm vss cap_cmim w=36.5u l=36.5u $ 2 pF, which also takes the cmfb refresh charge
xctl vth_lo vss cap_cmim w=57.7u l=57.7u $ 5 pF against comparator kickback; with 14 kohm of tap resistance it recovers in 70 ns

* estimated wire loads, not extracted
cw_nbias nbias vss 20f
cw_pbias pbias vss 20f
cw_ncas ncas vss 20f
cw_pcas pcas vss 20f
cw_vcmi vcmi vss 20f
.ends bias
