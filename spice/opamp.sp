* opamp: pmos-input folded cascode, class-a second stage, miller compensation, switched-capacitor cmfb
.subckt opamp inp inn outp outn vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss

* Current sources of one kind share the current density, length and finger width of
* their reference in bias, so every ratio is a finger count. A 5 uA finger is 1.2 um
* (nmos, l = 2 um, nbias), 4.29 um (nmos, l = 2 um, ncas), 2.5 um (pmos, l = 1 um,
* pbias) or 10 um (pmos, l = 0.5 um, pcas). Every nmos source on nbias sits at the
* fold-node vds and every pmos source at the vsd set by pcas, so the fold stays
* balanced with vctrl at the nbias voltage.

* input pair and tail
xm0 tail pbias vdd vdd sg13_lv_pmos w=90u l=1u ng=36 $ 180 uA, 36 pbias fingers: 90 uA a side slews cc and its parasitics at 31 V/us at slow_hot
xm1p fp inp tail tail sg13_lv_pmos w=73u l=0.18u ng=24 $ gm/ID 18 at 90 uA; l = 0.18 um holds cgg near 45 fF on the summing node
xm1n fn inn tail tail sg13_lv_pmos w=73u l=0.18u ng=24 $ gm/ID 18 at 90 uA; l = 0.18 um holds cgg near 45 fF on the summing node

* folding sinks and nmos cascodes
xm3p fp nbias vss vss sg13_lv_nmos w=43.2u l=2u ng=36 $ 180 uA, 36 nbias fingers, the whole tail when slewing; gm/ID 8.5 for noise
xm3n fn nbias vss vss sg13_lv_nmos w=43.2u l=2u ng=36 $ 180 uA, 36 nbias fingers, the whole tail when slewing; gm/ID 8.5 for noise
xm4p xfp ncas fp vss sg13_lv_nmos w=77.22u l=2u ng=18 $ 90 uA, 18 ncas fingers; gm/ID 14, l = 2 um lifts gm/gds at 0.27 V of vds
xm4n xfn ncas fn vss sg13_lv_nmos w=77.22u l=2u ng=18 $ 90 uA, 18 ncas fingers; gm/ID 14, l = 2 um lifts gm/gds at 0.27 V of vds

* pmos sources, a fixed part on pbias and a part steered by the cmfb
xm5p tp pbias vdd vdd sg13_lv_pmos w=35u l=1u ng=14 $ 70 uA, 14 pbias fingers; gm/ID 8.5 for noise, with 0.3 V of vsd from pcas
xm5n tn pbias vdd vdd sg13_lv_pmos w=35u l=1u ng=14 $ 70 uA, 14 pbias fingers; gm/ID 8.5 for noise, with 0.3 V of vsd from pcas
xm5cp tp pg vdd vdd sg13_lv_pmos w=20u l=1u ng=8 $ 20 uA, twice the cmfb diode, at half the pbias density for vds headroom on xmcc
xm5cn tn pg vdd vdd sg13_lv_pmos w=20u l=1u ng=8 $ 20 uA, twice the cmfb diode, at half the pbias density for vds headroom on xmcc
xm6p xfp pcas tp vdd sg13_lv_pmos w=180u l=0.5u ng=18 $ 90 uA, 18 pcas fingers; gm/ID 18 keeps vdsat near 0.15 V in 0.19 V of vsd at slow_hot
xm6n xfn pcas tn vdd sg13_lv_pmos w=180u l=0.5u ng=18 $ 90 uA, 18 pcas fingers; gm/ID 18 keeps vdsat near 0.15 V in 0.19 V of vsd at slow_hot

* series resistors at the first-stage outputs
* Both feedback loops, differential and common-mode, pass through these and nothing
* else does, so benches/loop.sp cuts the loops here. They are fed by cascoded current
* sources and change no transfer function of the amplifier.
xrxp xfp xp vss rppd w=1u l=3.65u $ 1.1 kohm, a known admittance for the loop bench
xrxn xfn xn vss rppd w=1u l=3.65u $ 1.1 kohm, a known admittance for the loop bench

* class-a output stage
xm7p outp xp vdd vdd sg13_lv_pmos w=89.18u l=0.26u ng=26 $ gm/ID 14 at 165 uA; its vsg leaves 0.49 V to the pmos source and cascode at slow_hot
xm7n outn xn vdd vdd sg13_lv_pmos w=89.18u l=0.26u ng=26 $ gm/ID 14 at 165 uA; its vsg leaves 0.49 V to the pmos source and cascode at slow_hot
xm8p outp nbias vss vss sg13_lv_nmos w=38.4u l=2u ng=32 $ 160 uA, 32 nbias fingers: the falling edge slews cc and 1.9 pF of load at 31 V/us at slow_hot
xm8n outn nbias vss vss sg13_lv_nmos w=38.4u l=2u ng=32 $ 160 uA, 32 nbias fingers: the falling edge slews cc and 1.9 pF of load at 31 V/us at slow_hot

* miller compensation with nulling resistors
xrzp xp zp vss rppd w=1u l=3.6u $ 1 kohm, above 1/gm7 for a left-half-plane zero; 74 deg at slow_hot
xrzn xn zn vss rppd w=1u l=3.6u $ 1 kohm, above 1/gm7 for a left-half-plane zero; 74 deg at slow_hot
xccp zp outp cap_cmim w=36.5u l=36.5u $ 2.0 pF; more would need more tail and output current for 30 V/us; bottom plate on the output
xccn zn outn cap_cmim w=36.5u l=36.5u $ 2.0 pF; more would need more tail and output current for 30 V/us; bottom plate on the output

* cmfb control
xmc mc vctrl vss vss sg13_lv_nmos w=2.4u l=2u ng=2 $ 10 uA, two nbias fingers, so vctrl balances at the nbias voltage
xmcc pg ncas mc vss sg13_lv_nmos w=8.58u l=2u ng=2 $ two ncas fingers give the control device the sinks' vds
xmd dm pg vdd vdd sg13_lv_pmos w=10u l=1u ng=4 $ 10 uA diode of the steered sources at half the pbias density, which lifts pg
xmdc pg pcas dm vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ two pcas fingers give the diode the sources' vsd

* sense capacitors
xcsp outp vctrl cap_cmim w=8.1u l=8.1u $ 100 fF, 5% of the load
xcsn outn vctrl cap_cmim w=8.1u l=8.1u $ 100 fF, 5% of the load

* refresh set a: across the sense capacitors in ph1, charged to vcm - nbias in ph2
xcrap ratp rabp cap_cmim w=5.7u l=5.7u $ 50 fF, half the sense capacitor: a charge error falls to 2/3 each half-period
xcran ratn rabn cap_cmim w=5.7u l=5.7u $ 50 fF, half the sense capacitor: a charge error falls to 2/3 each half-period
xsa1n outp ph1 ratp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa1p outp ph1b ratp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa2n outn ph1 ratn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa2p outn ph1b ratn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa3n vctrl ph1 rabp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa3p vctrl ph1b rabp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa4n vctrl ph1 rabn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa4p vctrl ph1b rabn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa5n vcm ph2 ratp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa5p vcm ph2b ratp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa6n vcm ph2 ratn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa6p vcm ph2b ratn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa7n nbias ph2 rabp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa7p nbias ph2b rabp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa8n nbias ph2 rabn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa8p nbias ph2b rabn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF

* refresh set b, the same with the phases exchanged
xcrbp rbtp rbbp cap_cmim w=5.7u l=5.7u $ 50 fF, as set a
xcrbn rbtn rbbn cap_cmim w=5.7u l=5.7u $ 50 fF, as set a
xsb1n outp ph2 rbtp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb1p outp ph2b rbtp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb2n outn ph2 rbtn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb2p outn ph2b rbtn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb3n vctrl ph2 rbbp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb3p vctrl ph2b rbbp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb4n vctrl ph2 rbbn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb4p vctrl ph2b rbbn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb5n vcm ph1 rbtp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb5p vcm ph1b rbtp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb6n vcm ph1 rbtn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb6p vcm ph1b rbtn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb7n nbias ph1 rbbp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb7p nbias ph1b rbbp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb8n nbias ph1 rbbn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb8p nbias ph1b rbbn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a

* estimated wire loads, not extracted
cw_tail tail vss 5f
cw_fp fp vss 5f
cw_fn fn vss 5f
cw_tp tp vss 5f
cw_tn tn vss 5f
cw_xfp xfp vss 5f
cw_xfn xfn vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_zp zp vss 3f
cw_zn zn vss 3f
* outputs: 10 fF of cc bottom plate over substrate and 10 fF of routing
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vctrl vctrl vss 3f
cw_pg pg vss 3f
.ends opamp
