AURVO converter, duty cycle of fout driven by the ring over its frequency range

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param itail=1.6u

xbias vdda vssa pd iref vbp aurvo_bias
xring vdda vssa pd en vbp iref tail_a tail_b tail_c tail_r outp outn aurvo_ring
xd2c vdda vssa pd en iref outp outn fout aurvo_d2c

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1

* ring tails, stepped between runs
itail_a tail_a 0 {itail}
itail_b tail_b 0 {itail}
itail_c tail_c 0 {itail}
itail_r tail_r 0 {itail}

* enable, power-down low
vpd pd 0 0
ven en 0 pwl(0 0 5n 0 5.2n {vdd})

* counter clock pin
xclock fout 0 0 vddd vddd fbuf sky130_fd_sc_hd__clkbuf_1
cwire fout 0 10f

* ring's differential output, for its edge count
ering ring 0 outp outn 1

.control
set num_threads=1

* runs, each a tail current with its stop time, time step and first measured time
* Each tail gets a transient of its own from its operating point, because the replica loop
* takes microseconds to follow a step. The lowest tail is the least at which the ring holds
* its full swing at ff_hot. The sweep ends at the first run that reaches 110 MHz, and the
* slow corners, which never do, pass their peak frequency before the last tail.
compose tails values 1.6u 4u 8u 12u 16u 20u 24u
compose stops values 1.4u 600n 300n 220n 180n 160n 150n
compose steps values 0.2n 0.1n 50p 40p 40p 40p 40p
compose starts values 500n 200n 100n 60n 50n 40n 40n
let periods = 4

set duty_min = 100
set duty_max = 0
set f_min = 1e6
set f_max = 0
set freq_error = 0

let run = 0
while run < length(tails)
  let value = tails[run]
  let stop = stops[run]
  let step = steps[run]
  let start = starts[run]
  alterparam itail = $&value
  reset
  save v(vdda) v(fout) v(ring)
  tran $&step $&stop
  let half = v(vdda)[0] / 2

  * duty cycle of each period at fout
  * A measure that fails keeps its old value, so each starts from -1 and a missing edge
  * reads as 0% duty and 0 MHz.
  let run_min = 100
  let run_max = 0
  let period = 1
  while period <= periods
    let next = period + 1
    let rise_this = -1
    let rise_next = -1
    let fall = -1
    meas tran rise_this when v(fout)=$&half rise=$&period td=$&start
    meas tran rise_next when v(fout)=$&half rise=$&next td=$&start
    meas tran fall when v(fout)=$&half fall=1 td=$&rise_this
    if (rise_this < 0) | (rise_next < 0) | (fall < rise_this)
      let duty = 0
    else
      let duty = 100 * (fall - rise_this) / (rise_next - rise_this)
    end
    if duty < run_min
      let run_min = duty
    end
    if duty > run_max
      let run_max = duty
    end
    if duty < $duty_min
      set duty_min = "$&duty"
    end
    if duty > $duty_max
      set duty_max = "$&duty"
    end
    let period = period + 1
  end

  * frequency at fout against the ring's own, over the same periods
  let last = periods + 1
  let fout_first = -1
  let fout_last = -1
  let ring_first = -1
  let ring_last = -1
  meas tran fout_first when v(fout)=$&half rise=1 td=$&start
  meas tran fout_last when v(fout)=$&half rise=$&last td=$&start
  meas tran ring_first when v(ring)=0 rise=1 td=$&start
  meas tran ring_last when v(ring)=0 rise=$&last td=$&start
  let ring_frequency = 1e-6 * periods / (ring_last - ring_first)
  if (fout_first < 0) | (fout_last < 0)
    let frequency = 0
  else
    let frequency = 1e-6 * periods / (fout_last - fout_first)
  end
  let error = 100 * abs(frequency / ring_frequency - 1)
  echo "tail $&value A: fout $&frequency MHz, ring $&ring_frequency MHz, duty $&run_min to $&run_max %"
  if frequency < $f_min
    set f_min = "$&frequency"
  end
  if frequency > $f_max
    set f_max = "$&frequency"
  end
  if error > $freq_error
    set freq_error = "$&error"
  end
  if frequency >= 110
    break
  end
  let run = run + 1
end

echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"

* the one of the two farther from 50%
let below = 50 - $duty_min
let above = $duty_max - 50
if below > above
  echo "duty_worst_pct = $duty_min"
else
  echo "duty_worst_pct = $duty_max"
end
echo "f_min_mhz = $f_min"
echo "f_max_mhz = $f_max"
echo "freq_error_pct = $freq_error"
.endc

.end
