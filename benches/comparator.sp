comparator threshold against the reference ladder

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

* signal pair through 200 ohm at vdd/2
vsigp sigp 0 {vdd/2 + vref/8}
vsign sign 0 {vdd/2 - vref/8}
rsigp sigp inp 200
rsign sign inn 200

* latch clock from kit inverters
* Every trial makes one decision and 80 ns of reset before the one that is
* read, so the tail node and the ladder start from their clocked state.
vclk clk_src 0 pulse(0 {vdd} 1n 0.2n 0.2n 5n 83.3n)
xclk1 clk_mid clk_src vddclk 0 sg13g2_inv_1
xclk2 clk clk_mid vddclk 0 sg13g2_inv_1

* comparator_hi loaded by the capture latch inputs
xdut inp inn vth_hi vth_lo clk q qb vdd 0 comparator
xcapture1 capture1 q vddclk 0 sg13g2_inv_1
xcapture2 capture2 q vddclk 0 sg13g2_inv_1
xcapture3 capture3 qb vddclk 0 sg13g2_inv_1
xcapture4 capture4 qb vddclk 0 sg13g2_inv_1

* estimated wire loads
cwire_clk clk 0 10f
cwire_q q 0 10f
cwire_qb qb 0 10f
cwire_inp inp 0 5f
cwire_inn inn 0 5f

.option method=gear reltol=1e-4
.csparam supply = {vdd}
.csparam reference = {vref}

* bounded binary search, nine decisions over a 128 mV window resolve 0.25 mV
* the 5 ns kept would cap the time step at 0.1 ns, so 0.5 ns is set as the largest
.control
save v(q) v(qb)
let ideal = reference/4
let bound = ideal - 0.064
set low = $&bound
let bound = ideal + 0.064
set high = $&bound
repeat 9
  let trial = ($low + $high)/2
  let vp = supply/2 + trial/2
  let vn = supply/2 - trial/2
  set trial = $&trial
  alter vsigp dc = $&vp
  alter vsign dc = $&vn
  tran 1n 89n 84n 0.5n
  let last = length(v(q)) - 1
  let qv = v(q)[last]
  let qbv = v(qb)[last]
  if qv > qbv
    set high = $trial
  else
    set low = $trial
  end
  destroy all
end
let threshold = ($low + $high)/2
let offset_mv = (threshold - ideal)*1000
echo $&threshold > threshold.txt
print offset_mv
rusage all
.endc

.end
