* opamp: pmos-input folded cascode, class-a second stage, miller compensation, switched-capacitor cmfb
.subckt opamp inp inn outp outn senp senn vctrl vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd vss

* Current sources of one kind share the current density, length and finger width of
* their reference in bias, so every ratio is a finger count. A 5 uA finger is 1.2 um
* (nmos, l = 2 um, nbias), 4.29 um (nmos, l = 2 um, ncas), 5 um (pmos, l = 1 um,
* pbias) or 10 um (pmos, l = 0.5 um, pcas).

* input pair and tail
xm0 tail pbias vdd vdd sg13_lv_pmos w=270u l=1u ng=54 $ 270 uA, 54 pbias fingers; gm1 with cc sets gbw near 60 MHz at slow_hot
xm1p fp inp tail tail sg13_lv_pmos w=109.98u l=0.18u ng=36 $ gm/ID 16 at 135 uA; l = 0.18 um holds cgg near 70 fF on the summing node; 3.055 um fingers, on the grid
xm1n fn inn tail tail sg13_lv_pmos w=109.98u l=0.18u ng=36 $ gm/ID 16 at 135 uA; l = 0.18 um holds cgg near 70 fF on the summing node; 3.055 um fingers, on the grid

* folding sinks and nmos cascodes
xm3p fp nbias vss vss sg13_lv_nmos w=51.6u l=2u ng=43 $ 215 uA, 43 nbias fingers: half the tail and the branch
xm3n fn nbias vss vss sg13_lv_nmos w=51.6u l=2u ng=43 $ 215 uA, 43 nbias fingers: half the tail and the branch
xm4p xp ncas fp vss sg13_lv_nmos w=68.64u l=2u ng=16 $ 80 uA, 16 ncas fingers; l = 2 um lifts gm/gds at 0.27 V of vds
xm4n xn ncas fn vss sg13_lv_nmos w=68.64u l=2u ng=16 $ 80 uA, 16 ncas fingers; l = 2 um lifts gm/gds at 0.27 V of vds

* pmos sources, steered whole by the cmfb
* The branch current of 80 uA slews cc at 20 V/us. All of it comes from the cmfb
* mirror, so when the summing nodes rise and starve the tail, a low pg can still buy
* more than the whole sink current and pull the outputs back.
xm5p tp pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 $ 80 uA, 16 pbias fingers, four times the cmfb diode; gm/ID 10 leaves 50 mV of vsd margin at slow_hot
xm5n tn pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 $ 80 uA, 16 pbias fingers, four times the cmfb diode; gm/ID 10 leaves 50 mV of vsd margin at slow_hot
xm6p xp pcas tp vdd sg13_lv_pmos w=160u l=0.5u ng=16 $ 80 uA, 16 pcas fingers; gm/ID 18 keeps vdsat near 0.15 V
xm6n xn pcas tn vdd sg13_lv_pmos w=160u l=0.5u ng=16 $ 80 uA, 16 pcas fingers; gm/ID 18 keeps vdsat near 0.15 V

* class-a output stage
xm7p outp xp vdd vdd sg13_lv_pmos w=66.7u l=0.26u ng=20 $ gm/ID 12 at 160 uA: its vsg is the headroom of the pmos source and cascode; 3.335 um fingers, on the grid
xm7n outn xn vdd vdd sg13_lv_pmos w=66.7u l=0.26u ng=20 $ gm/ID 12 at 160 uA: its vsg is the headroom of the pmos source and cascode; 3.335 um fingers, on the grid
xm8p outp nbias vss vss sg13_lv_nmos w=38.4u l=2u ng=32 $ 160 uA, 32 nbias fingers: slews cc and the load at 25 V/us, which ends the slew without a ringing tail
xm8n outn nbias vss vss sg13_lv_nmos w=38.4u l=2u ng=32 $ 160 uA, 32 nbias fingers: slews cc and the load at 25 V/us, which ends the slew without a ringing tail

* miller compensation with nulling resistors
xrzp xp zp vss rppd w=1u l=3.6u $ 1 kohm, above 1/gm7 for a left-half-plane zero
xrzn xn zn vss rppd w=1u l=3.6u $ 1 kohm, above 1/gm7 for a left-half-plane zero
xccp zp outp cap_cmim w=51.6u l=51.6u $ 4.0 pF, set by noise: the amplify connection's output noise goes as 1/cc
xccn zn outn cap_cmim w=51.6u l=51.6u $ 4.0 pF, set by noise: the amplify connection's output noise goes as 1/cc

* cmfb control
xmc mc vctrl vss vss sg13_lv_nmos w=4.8u l=2u ng=4 $ 20 uA, four nbias fingers, so vctrl balances near the nbias voltage
xmcc pg ncas mc vss sg13_lv_nmos w=17.16u l=2u ng=4 $ four ncas fingers give the control device the sinks' vds and pass ten times its 20 uA at full drive
xmd pg pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 20 uA diode of the steered sources; its gm sets the mirror pole near 60 MHz

* sense capacitors and cm loop gain
xcsp senp vctrl cap_cmim w=8.1u l=8.1u $ 100 fF, 5% of the load
xcsn senn vctrl cap_cmim w=8.1u l=8.1u $ 100 fF, 5% of the load
xcvc vctrl vss cap_cmim w=11.4u l=11.4u $ 200 fF divides the sensed cm, holding the cm loop's unity near 8 MHz for 55 deg at fast_cold

* refresh set a: across the sense capacitors in ph1, charged to vcm - nbias in ph2
xcrap ratp rabp cap_cmim w=5.7u l=5.7u $ 50 fF, half the sense capacitor: a charge error falls to 2/3 each half-period
xcran ratn rabn cap_cmim w=5.7u l=5.7u $ 50 fF, half the sense capacitor: a charge error falls to 2/3 each half-period
xsa1n senp ph1 ratp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa1p senp ph1b ratp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa2n senn ph1 ratn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
xsa2p senn ph1b ratn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, 8 kohm at vdd/2 at slow_cold against 50 fF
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
xsb1n senp ph2 rbtp vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb1p senp ph2b rbtp vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
xsb2n senn ph2 rbtn vss sg13_lv_nmos w=2u l=0.26u $ transmission gate, as set a
xsb2p senn ph2b rbtn vdd sg13_lv_pmos w=4u l=0.26u $ transmission gate, as set a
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

* no wire loads here: the layout is drawn, and its extracted netlist carries them
.ends opamp
