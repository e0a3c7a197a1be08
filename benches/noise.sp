noise sampled by pair B, mdac in the amplify connection of pair A


.include $ROOT/spice/mdac_core.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/mdac_switches.sp
.include $ROOT/spice/comparator.sp

* supplies, references and inputs
vdd vdd 0 {vdd}
iref vdd iref 10u
vrefp vrefp_src 0 dc {vdd/2 + vref/2}
vrefn vrefn_src 0 dc {vdd/2 - vref/2}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
vinp vinp_src 0 dc {vdd/2} ac 0
vinn vinn_src 0 dc {vdd/2}
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* switch drives: pair A amplifies with D = +1, pair B samples the output
vd_a_in d_a_in 0 0
vd_a_in_b d_a_in_b 0 {vdd}
vd_a_top d_a_top 0 0
vd_a_sum d_a_sum 0 {vdd}
vd_a_fb d_a_fb 0 {vdd}
vd_a_fb_b d_a_fb_b 0 0
vd_a_cso d_a_cso 0 0
vd_a_cso_b d_a_cso_b 0 {vdd}
vd_a_up d_a_up 0 {vdd}
vd_a_up_b d_a_up_b 0 0
vd_a_dn d_a_dn 0 0
vd_a_dn_b d_a_dn_b 0 {vdd}
vd_a_zero d_a_zero 0 0
vd_a_zero_b d_a_zero_b 0 {vdd}
vd_b_top d_b_top 0 {vdd}
vd_b_sum d_b_sum 0 0
vd_b_cso d_b_cso 0 {vdd}
vd_b_cso_b d_b_cso_b 0 0
vd_b_up d_b_up 0 0
vd_b_up_b d_b_up_b 0 {vdd}
vd_b_dn d_b_dn 0 0
vd_b_dn_b d_b_dn_b 0 {vdd}
vd_b_zero d_b_zero 0 0
vd_b_zero_b d_b_zero_b 0 {vdd}
vd_s_rst d_s_rst 0 0
vd_mux_vin d_mux_vin 0 0
vd_mux_vin_b d_mux_vin_b 0 {vdd}
vd_mux_res d_mux_res 0 {vdd}
vd_mux_res_b d_mux_res_b 0 0
vd_ph1 d_ph1 0 0
vd_ph1b d_ph1b 0 {vdd}
vd_ph2 d_ph2 0 {vdd}
vd_ph2b d_ph2b 0 0
vd_lclk d_lclk 0 0
rd_a_in d_a_in a_in 50
rd_a_in_b d_a_in_b a_in_b 50
rd_a_top d_a_top a_top 50
rd_a_sum d_a_sum a_sum 50
rd_a_fb d_a_fb a_fb 50
rd_a_fb_b d_a_fb_b a_fb_b 50
rd_a_cso d_a_cso a_cso 50
rd_a_cso_b d_a_cso_b a_cso_b 50
rd_a_up d_a_up a_up 50
rd_a_up_b d_a_up_b a_up_b 50
rd_a_dn d_a_dn a_dn 50
rd_a_dn_b d_a_dn_b a_dn_b 50
rd_a_zero d_a_zero a_zero 50
rd_a_zero_b d_a_zero_b a_zero_b 50
rd_b_top d_b_top b_top 50
rd_b_sum d_b_sum b_sum 50
rd_b_cso d_b_cso b_cso 50
rd_b_cso_b d_b_cso_b b_cso_b 50
rd_b_up d_b_up b_up 50
rd_b_up_b d_b_up_b b_up_b 50
rd_b_dn d_b_dn b_dn 50
rd_b_dn_b d_b_dn_b b_dn_b 50
rd_b_zero d_b_zero b_zero 50
rd_b_zero_b d_b_zero_b b_zero_b 50
rd_s_rst d_s_rst s_rst 50
rd_mux_vin d_mux_vin mux_vin 50
rd_mux_vin_b d_mux_vin_b mux_vin_b 50
rd_mux_res d_mux_res mux_res 50
rd_mux_res_b d_mux_res_b mux_res_b 50
rd_ph1 d_ph1 ph1 50
rd_ph1b d_ph1b ph1b 50
rd_ph2 d_ph2 ph2 50
rd_ph2b d_ph2b ph2b 50
rd_lclk d_lclk lclk 50

* circuit, with both comparators as the load in reset
xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo nbias ncas pbias pcas vdd 0 bias
xswitches vinp vinn vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n
+ b_tp_p b_tp_n b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n
+ a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b
+ b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst
+ mux_vin mux_vin_b mux_res mux_res_b vdd 0 mdac_switches
xcore a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n
+ sp sn outp outn outp outn vctrl vcm ph1 ph1b ph2 ph2b nbias ncas pbias pcas vdd 0 mdac_core
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk q_hi qb_hi vdd 0 comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk q_lo qb_lo vdd 0 comparator

* estimated wire loads, not extracted
cw_vthhi vth_hi 0 20f
cw_vthlo vth_lo 0 20f
cw_vcmi vcmi 0 30f
cw_qhi q_hi 0 10f
cw_qbhi qb_hi 0 10f
cw_qlo q_lo 0 10f
cw_qblo qb_lo 0 10f

* bench-only dc paths for the clocked steady state
* The input pair's gate leakage (60 pA) and the leakage at the cmfb sense node
* (0.4 nS) would move these nodes by volts through 1 Tohm, so 1 GH inductors hold
* their dc instead; above 1 kHz each is 10^4 times the node's own reactance.
* vsense is solved in the control section so that the sense capacitors hold
* vcm - nbias, as the refresh leaves them; vcoarse carries it at full precision.
lsp sp vcmi 1g
isum 0 sp dc 0 ac 0
isumn 0 sn dc 0 ac 0
lsn sn vcmi 1g
vcoarse sense_coarse 0 dc 0
vsense sense sense_coarse dc 0
lsense sense vctrl 1g

* noise as pair B holds it
* Pair B keeps the charge on its top plates when its top-plate switch opens, so the
* noise is read on that charge over its 1 pF, (v(out) + v(cs))/2 - v(top) on each
* side, and differentially. Its own switches and capacitors then filter the op-amp
* noise above their bandwidth, while their kT/C stays in the reading although the
* estimate counts it again for the next sample. The probe draws no current.
esample sample 0 vol='(v(outp) + v(b_cs_p))/2 - v(b_tp_p) - (v(outn) + v(b_cs_n))/2 + v(b_tp_n)'

* klu gives wrong .noise results on this machine
* without rshunt the operating point of the capacitance run, sum switches open,
* failed at slow_hot on the extracted core; the noise moved by 0.00003 % with it
.option method=gear reltol=1e-4 sparse rshunt=1e12

.control
set numdgt=15

* dc state: four nested sweeps of the sense node
let base = 0.2
let step = 0.005
let span = 0.6
repeat 4
  alter vcoarse dc = base
  let stop = span
  dc vsense 0 $&stop $&step
  let gap = (v(outp) + v(outn))/2 - v(vctrl) - (v(vcm) - v(nbias))
  let count = length(gap)
  let k = 0
  let found = -1
  while k < count - 1
    if gap[k] > 0
      if gap[k+1] <= 0
        let found = k
        let share = gap[k]/(gap[k] - gap[k+1])
      end
    end
    let k = k + 1
  end
  set sweep = $curplot
  setplot const
  let found = {$sweep}.found
  let share = {$sweep}.share
  if found < 0
    echo "noise: the sense node has no settled state in the sweep"
    quit 1
  end
  let base = base + found*step
  let last = step
  let span = step
  let step = step/100
  destroy all
end
let base = base + share*last
alter vcoarse dc = base
op

* operating point, and vds, vdsat and current of every device for the saturation check
let cmerr = (v(outp) + v(outn))/2 - v(vcm)
let sperr = v(sp) - v(vcmi)
let snerr = v(sn) - v(vcmi)
echo "cm_err $&cmerr" > op.txt
echo "sp_err $&sperr" >> op.txt
echo "sn_err $&snerr" >> op.txt
set width=300
show all : vds vdss ids > devices.txt
destroy all

* noise, with every device's integrated share kept for the rppd check
noise v(sample) vinp dec 20 1k 10g 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > contributions.txt
destroy all

* summing-node capacitance that the reset samples: both sum switches open, opposite
* currents injected at sp and sn, which counts the coupling between them twice and so
* errs high, read at 5 to 20 MHz where the inductors are open
alter vd_a_sum dc = 0
alter isum acmag = 1
alter isumn acmag = -1
op
ac lin 3 5meg 20meg
let csum = 1/(2*pi*frequency*mag(v(sp)))
wrdata csum.txt csum
.endc

.end
