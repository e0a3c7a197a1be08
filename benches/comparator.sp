comparator thresholds through the comparator mux, both comparators on the reference ladder

* supplies and references
vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vrefp vrefp_src 0 {vdd/2 + vref/2}
vrefn vrefn_src 0 {vdd/2 - vref/2}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10

* reference ladder and bias block, fed from the bench reference current
iref vdd iref 10u
xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo nbias ncas pbias pcas vdd 0 bias

* residue from the op-amp outputs, 50 ohm a side, and the input through 200 ohm a side
vresp resp_src 0 {vdd/2}
vresn resn_src 0 {vdd/2}
rresp resp_src outp 50
rresn resn_src outn 50
vinp vinp_src 0 {vdd/2}
vinn vinn_src 0 {vdd/2}
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* mux drives, residue selected; every other switch is off with its plates tied near the
* common mode through 10 kohm
vmux_res mux_res 0 {vdd}
vmux_res_b mux_res_b 0 0
vmux_vin mux_vin 0 0
vmux_vin_b mux_vin_b 0 {vdd}
xswitches vinp vinn vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n
+ b_tp_p b_tp_n b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n
+ 0 vdd 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0
+ mux_vin mux_vin_b mux_res mux_res_b vdd 0 mdac_switches
rtie_sp sp vcmi 10k
rtie_sn sn vcmi 10k
rtie_a_tp_p a_tp_p vcmi 10k
rtie_a_tp_n a_tp_n vcmi 10k
rtie_b_tp_p b_tp_p vcmi 10k
rtie_b_tp_n b_tp_n vcmi 10k
rtie_a_cs_p a_cs_p vcm 10k
rtie_a_cs_n a_cs_n vcm 10k
rtie_a_cf_p a_cf_p vcm 10k
rtie_a_cf_n a_cf_n vcm 10k
rtie_b_cs_p b_cs_p vcm 10k
rtie_b_cs_n b_cs_n vcm 10k

* latch clock from a kit buffer of the latch-clock driver's strength; the control block sets
* its high time to that of lclk in adc at the corner
vclk clk_src 0 pulse(0 {vdd} 1n 0.2n 0.2n 2.25n 83.3n)
xclk lclk clk_src vddclk 0 sg13g2_buf_8
cw_lclk lclk 0 10f

* both comparators as in adc; q of the low comparator is high above -vref/4
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk q_hi qb_hi vdd 0 comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk q_lo qb_lo vdd 0 comparator

* capture latch inputs on q_hi and qb_lo, wire alone on the others
cq_hi q_hi 0 20f
cqb_lo qb_lo 0 20f
cqb_hi qb_hi 0 2f
cq_lo q_lo 0 2f

* estimated wire loads between blocks
cw_vthhi vth_hi 0 20f
cw_vthlo vth_lo 0 20f
cw_vcmi vcmi 0 30f

.option method=gear reltol=1e-4
.csparam supply = {vdd}
.csparam reference = {vref}

.control
save v(q_hi) v(qb_hi) v(q_lo) v(qb_lo) v(vth_hi) v(vth_lo)

* lclk's high time at 50 % in the phases bench at the corner nearest in supply and temperature
let high = 2.48e-9
if supply > 1.26
  let high = 2.24e-9
end
if supply < 1.14
  let high = 2.93e-9
  if $temp > 30
    let high = 2.79e-9
  end
end
let middle = supply/2
let width = high - 0.2e-9
let stop = 84.3e-9 + width + 0.15e-9
alter @vclk[pulse] = [ 0 $&supply 1n 0.2n 0.2n $&width 83.3n ]

* one search a comparator and path: eight decisions bisect a 128 mV window to 0.5 mV.
* Each trial makes one decision and 80 ns of reset before the one that is read, so
* the tail node, the mux and the ladder start from their clocked state. The offset is
* taken against the ladder's own span at the read, so ladder error is not counted.
foreach path 0 1
  if $path = 0
    alter vmux_res dc = $&supply
    alter vmux_res_b dc = 0
    alter vmux_vin dc = 0
    alter vmux_vin_b dc = $&supply
  else
    alter vmux_res dc = 0
    alter vmux_res_b dc = $&supply
    alter vmux_vin dc = $&supply
    alter vmux_vin_b dc = 0
  end
  foreach unit 0 1
    if $unit = 0
      let sign = 1
      set figure = offset_mv
      if $path = 1
        set figure = offset_input_mv
      end
    else
      let sign = -1
      set figure = offset_lo_mv
      if $path = 1
        set figure = offset_input_lo_mv
      end
    end
    let bound = sign*reference/4 - 0.064
    set low = $&bound
    let bound = sign*reference/4 + 0.064
    set upper = $&bound
    repeat 8
      let trial = ($low + $upper)/2
      let vp = middle + trial/2
      let vn = middle - trial/2
      set trial = $&trial
      if $path = 0
        alter vresp dc = $&vp
        alter vresn dc = $&vn
        alter vinp dc = $&middle
        alter vinn dc = $&middle
      else
        alter vresp dc = $&middle
        alter vresn dc = $&middle
        alter vinp dc = $&vp
        alter vinn dc = $&vn
      end
      tran 1n $&stop 0 2n
      let read = length(time) - 1
      while time[read] > 84.3e-9
        let read = read - 1
      end
      let span = sign*(v(vth_hi)[read] - v(vth_lo)[read])
      set span = $&span
      let last = length(time) - 1
      let above = v(q_hi)[last] - v(qb_hi)[last]
      if $unit = 1
        let above = v(q_lo)[last] - v(qb_lo)[last]
      end
      if above > 0
        set upper = $trial
      else
        set low = $trial
      end
      destroy all
    end
    let offset = (($low + $upper)/2 - $span)*1000
    echo "$figure = $&offset"
  end
end
rusage all
.endc

.end
