* baciq_cmp bench: decision time at 1 mV, trip point (offset), supply current, kickback
* The comparator's inputs hang on OTA2's outputs: here each input comes from a bench source at the 0.25 V common mode
* through 2 kOhm (about OTA2's output impedance). CLK is a 16 MHz bench pulse with 150 ps edges through 200 Ohm,
* low first (reset), rising at 31.25 ns + k 62.5 ns. Q and QB each carry 10 fF: a 6 fF gate load, the clock
* generator's retiming latch and the sequencer's flip-flop (estimated).
* 1. The trip point: a successive-approximation search over the differential input (14 short runs of one decision,
*    +-32 mV), printed as offset_mv (the input V(INP) - V(INN) at which the decision flips).
* 2. The decision time: the input is set 1 mV beyond the trip point, alternating in sign every sample
*    (samples 1-3: -1, +1, -1 mV), so that Q and QB change every time; CLK rising (50%) to Q rising (50%) at +1 mV,
*    and to QB rising at -1 mV, each printed as delay_ns (the cmp_delay row holds both to 2 ns).
* 3. The average supply current over samples 1-3 (a decision every sample, Q and QB toggling), and the kickback:
*    the largest change of the input difference and common mode at the pins within 5 ns of CLK rising, against the
*    level 1 ns before (2 kOhm source and no OTA load capacitance here, so an upper bound).
* Prints: offset_mv, delay_ns (+1 mV), delay_ns (-1 mV), cmp_current_ua, kick_dm_mv, kick_cm_mv.
* Cell baciq_cmp comes from signoff; a hand run includes build/xschem/baciq_cmp.spice, with the models, ahead of
* this deck.

.param vcm=0.25 tper=62.5n
vdd vdd 0 {vdd}

vck ckr 0 pulse(0 {vdd} {tper/2} 150p 150p {tper/2-150p} {tper})
rck ckr clk 200

* differential input, half on each side; steps during the reset half of each sample
vip ipr 0 pwl(0 {vcm} 62.5n {vcm} 62.6n {vcm-0.0005} 125n {vcm-0.0005} 125.1n {vcm+0.0005}
+ 187.5n {vcm+0.0005} 187.6n {vcm-0.0005})
vin inr 0 pwl(0 {vcm} 62.5n {vcm} 62.6n {vcm+0.0005} 125n {vcm+0.0005} 125.1n {vcm-0.0005}
+ 187.5n {vcm-0.0005} 187.6n {vcm+0.0005})
* trip-point source in series with INP (stepped by the search, then set to the trip point for the decision-time run)
vos ipo ipr dc 0
rip ipo inp 2k
rin inr inn 2k

xdut vdd 0 inp inn clk q qb baciq_cmp
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save clk inp inn q qb i(vdd) vdd

* 1. trip point: the first decision (CLK rising at 31.25 ns) sees V(INP) - V(INN) = vos alone. The search keeps its
*    variables in the const plot (each tran opens a new plot); the decision passes through a shell variable.
setplot const
let lo = -0.032
let hi = 0.032
let it = 0
while it lt 14
  let mid = (lo + hi)/2
  alter vos dc = $&mid
  tran 10p 45n
  meas tran qv find v(q) at=44n > /dev/null
  meas tran vdv find v(vdd) at=44n > /dev/null
  let up = qv gt vdv/2
  set qhigh = $&up
  setplot const
  if $qhigh > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let trip = (lo + hi)/2
let offset_mv = trip*1e3
print offset_mv

* 2. decision time, 1 mV beyond the trip point in each direction (vos moves the trip point to zero input)
alter vos dc = $&trip
tran 10p 250n
let vh = v(vdd)[0]/2
meas tran t3 when v(clk)=$&vh rise=3 > /dev/null
meas tran t4 when v(clk)=$&vh rise=4 > /dev/null
meas tran dpos trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=$&t3 > /dev/null
meas tran dneg trig v(clk) val=$&vh rise=4 targ v(qb) val=$&vh rise=1 td=$&t4 > /dev/null
meas tran iavg avg i(vdd) from=62.5n to=250n > /dev/null

* kickback at the inputs during the +1 mV decision (sample 2), against the level just before CLK rises
let vdif = v(inp) - v(inn)
let vcmi = (v(inp) + v(inn))/2
let tb = t3 - 1n
let te = t3 + 5n
meas tran dif0 find vdif at=$&tb > /dev/null
meas tran cm0 find vcmi at=$&tb > /dev/null
meas tran difmax max vdif from=$&tb to=$&te > /dev/null
meas tran difmin min vdif from=$&tb to=$&te > /dev/null
meas tran cmmax max vcmi from=$&tb to=$&te > /dev/null
meas tran cmmin min vcmi from=$&tb to=$&te > /dev/null
let ka = abs(difmax - dif0)
let kb = abs(difmin - dif0)
let kick_dm_mv = 1e3*(ka + kb + abs(ka - kb))/2
let ka = abs(cmmax - cm0)
let kb = abs(cmmin - cm0)
let kick_cm_mv = 1e3*(ka + kb + abs(ka - kb))/2

let delay_ns = dpos*1e9
print delay_ns
let delay_ns = dneg*1e9
print delay_ns
let cmp_current_ua = -iavg*1e6
print cmp_current_ua
print kick_dm_mv
print kick_cm_mv
.endc
.end
