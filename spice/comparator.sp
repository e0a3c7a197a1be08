* comparator: StrongARM with a signal pair and a threshold pair
.subckt comparator inp inn refp refn clk q qb vdd vss

* tail switch
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u $ about 105 uA at slow_cold puts the on side of each pair near gm/ID 12

* input pairs, inp and refn pull dp, inn and refp pull dn
xinp sp inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2 $ gm/ID 12 at slow_cold, 47 uA: tables/gmid_slow_cold.csv; w*l 3 um2 for 2.3 mV sigma-vt
xrefn sp refn_g tail vss sg13_lv_nmos w=6u l=0.5u ng=2 $ equal to the signal devices so the threshold is refp - refn
xinn sn inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2 $ gm/ID 12 at slow_cold, 47 uA: tables/gmid_slow_cold.csv; w*l 3 um2 for 2.3 mV sigma-vt
xrefp sn refp_g tail vss sg13_lv_nmos w=6u l=0.5u ng=2 $ equal to the signal devices so the threshold is refp - refn

* threshold inputs through half a comparator mux
* Both comparators draw their signal pairs' channel charge through one leg of the
* comparator mux as their tails turn on, while the ladder taps are stiff. Each threshold
* input goes through an on switch of twice the mux's resistance, beside an off switch
* like the mux's other leg, so both pairs meet the same impedance and the kickback
* moves neither threshold.
xthp_n refp vdd refp_g vss sg13_lv_nmos w=2.2u l=0.26u $ half the 4u/8u leg, 10 % wider for the narrower finger: -0.2 mV through the mux at every corner
xthp_p refp vss refp_g vdd sg13_lv_pmos w=4.4u l=0.26u $ half the 4u/8u leg
xthpo_n refp vss refp_g vss sg13_lv_nmos w=2.2u l=0.26u $ off, the junctions of the mux's other leg
xthpo_p refp vdd refp_g vdd sg13_lv_pmos w=4.4u l=0.26u $ off, the junctions of the mux's other leg
xthn_n refn vdd refn_g vss sg13_lv_nmos w=2.2u l=0.26u $ half the 4u/8u leg, 10 % wider for the narrower finger
xthn_p refn vss refn_g vdd sg13_lv_pmos w=4.4u l=0.26u $ half the 4u/8u leg
xthno_n refn vss refn_g vss sg13_lv_nmos w=2.2u l=0.26u $ off, the junctions of the mux's other leg
xthno_p refn vdd refn_g vdd sg13_lv_pmos w=4.4u l=0.26u $ off, the junctions of the mux's other leg

* cascodes
* The pairs would otherwise see dp and dn fall by a volt through their gate
* overlap and enter triode one side before the other, and that charge,
* drawn through a few hundred ohms of source, moves the threshold.
xcascp dp vdd sp vss sg13_lv_nmos w=4u l=0.13u ng=2 $ holds sp about 0.7 V below vdd while dp falls; 12 um slowed the 5 mV decision to 1.44 ns at slow_cold
xcascn dn vdd sn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ holds sn about 0.7 V below vdd while dn falls; 12 um slowed the 5 mV decision to 1.44 ns at slow_cold

* regenerative latch
xlatnp lp ln dp vss sg13_lv_nmos w=3u l=0.18u $ l=0.18: vth 0.43 V against 0.48 V at l=0.13, slow_cold table
xlatnn ln lp dn vss sg13_lv_nmos w=3u l=0.18u $ l=0.18: vth 0.43 V against 0.48 V at l=0.13, slow_cold table
xlatpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the winning side only, so kept small to load lp and ln little
xlatpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the winning side only, so kept small to load lp and ln little

* delayed reset release
* The tail turns on eight gate delays before dp and dn are released, so the
* channel charge of the pairs is drawn through the input source impedance
* before integration starts, not during it. The nand lets reset follow the
* falling clock after two gate delays.
xdln1 rst1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp1 rst1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xdln2 rst2 rst1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp2 rst2 rst1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xdln3 rst3 rst2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp3 rst3 rst2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xdln4 rst4 rst3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp4 rst4 rst3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xdln5 rst5 rst4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp5 rst5 rst4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xdln6 rst6 rst5 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one of six stages that set the release delay
xdlp6 rst6 rst5 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of six stages that set the release delay
xndn1 holdb clk ndm vss sg13_lv_nmos w=1u l=0.13u $ series pair twice the stage width keeps the stage delay
xndn2 ndm rst6 vss vss sg13_lv_nmos w=1u l=0.13u $ series pair twice the stage width keeps the stage delay
xndp1 holdb clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ same pull-up as a delay stage
xndp2 holdb rst6 vdd vdd sg13_lv_pmos w=1u l=0.13u $ same pull-up as a delay stage
xrln release holdb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the four reset gates, 5 um in all
xrlp release holdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the four reset gates, 5 um in all

* reset
xrstdp dp release vdd vdd sg13_lv_pmos w=2u l=0.13u $ holds dp within 75 mV of vdd at slow_cold while the tail runs before release
xrstdn dn release vdd vdd sg13_lv_pmos w=2u l=0.13u $ holds dn within 75 mV of vdd at slow_cold while the tail runs before release
xrstlp lp release vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ 80 ns of reset needs little drive
xrstln ln release vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ 80 ns of reset needs little drive

* latch node inverters
xinvpn lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one nor input
xinvpp lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one nor input
xinvnn lnb ln vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one nor input
xinvnp lnb ln vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one nor input

* outputs, q = nor(lp, lnb) and qb = nor(ln, lpb)
* Each output needs its own node low and the other high, so an unresolved
* latch (both nodes near mid-rail) keeps both outputs low.
xqn1 q lp vss vss sg13_lv_nmos w=0.5u l=0.13u $ small so lp carries little output load
xqn2 q lnb vss vss sg13_lv_nmos w=0.5u l=0.13u $ pull-down holds q low while unresolved
xqn3 q holdb vss vss sg13_lv_nmos w=1.5u l=0.13u $ clears q soon after clk falls and overpowers the nor pull-up until lp is recharged
xqp1 qm lnb vdd vdd sg13_lv_pmos w=2u l=0.13u $ series pair, 0.33 ns 10-90 % rise into the 20 fF capture load at slow_cold
xqp2 q lp qm vdd sg13_lv_pmos w=2u l=0.13u $ series pair, 0.33 ns 10-90 % rise into the 20 fF capture load at slow_cold
xqbn1 qb ln vss vss sg13_lv_nmos w=0.5u l=0.13u $ small so ln carries little output load
xqbn2 qb lpb vss vss sg13_lv_nmos w=0.5u l=0.13u $ pull-down holds qb low while unresolved
xqbn3 qb holdb vss vss sg13_lv_nmos w=1.5u l=0.13u $ clears qb soon after clk falls and overpowers the nor pull-up until ln is recharged
xqbp1 qbm lpb vdd vdd sg13_lv_pmos w=2u l=0.13u $ series pair, 0.33 ns 10-90 % rise into the 20 fF capture load at slow_cold
xqbp2 qb ln qbm vdd sg13_lv_pmos w=2u l=0.13u $ series pair, 0.33 ns 10-90 % rise into the 20 fF capture load at slow_cold

* estimated wire loads
ctail tail vss 1f
csp sp vss 1f
csn sn vss 1f
cdp dp vss 1f
cdn dn vss 1f
clp lp vss 1.5f
cln ln vss 1.5f
clpb lpb vss 0.5f
clnb lnb vss 0.5f
crelease release vss 1f
chold holdb vss 0.5f
cclk clk vss 2f
* half the mux's 5 fF on each threshold node, as for the switches
crefp_g refp_g vss 2.5f
crefn_g refn_g vss 2.5f
.ends comparator
