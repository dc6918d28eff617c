Baciq cmpos: comparator input-referred offset under the kit's mismatch models
*
* The comparator (xschem/baciq_cmp as built: StrongARM with PMOS inputs, output inverters, NAND SR latch; every
* device its own instance with m=1 and ng=1, so each draws its own mismatch) in the fixture of the cmp bench: each
* input from a bench source at the OTA output common mode (0.25 V) through 2 kOhm (about OTA2's output impedance);
* CLK a 16 MHz bench pulse with 150 ps edges through 200 Ohm, low (reset) first, rising at 31.25 ns; Q and QB each
* carry 10 fF (a 6 fF gate load, the clock generator's retiming latch and the sequencer's flip-flop, estimated).
* Supply through 0.5 Ohm.
* The trip point: a bisection over the differential input V(INP) - V(INN), split half on each side about 0.25 V,
* from +-32 mV in 10 steps (a bracket of 0.0625 mV at the end); each step is one transient from the reset state
* to the first decision (CLK rising at 31.25 ns, Q read at 40 ns), with a largest time step of 0.2 ns: against a
* 10 ps step the trip points agreed exactly at ff_hot and within 0.13 mV at tt (samples 1-3 each; 0.1 ns and 0.5 ns
* gave the same as 0.2 ns at tt; schematic, 2026-12-20). The StrongARM resets every node before each decision, and
* its latch sees the same load whatever it holds (docs/notes/cmp-sr-latch-memory.md), so the first decision from
* reset stands for every decision. The mismatch draw is the run's and stays the same over the steps
* (alter of a bench source).
* Prints (schematic; corner, supply, temperature and mismatch seed from signoff):
*   offset_mv      the input (V(INP) - V(INN), mV) at which the decision flips: the comparator's input-referred
*                  offset with its sign, for the model (Q = 1 above it)
*   offset_abs_mv  its magnitude (the cmp_offset row: at most 10 mV, the loop's tolerance)
* A trip point at the end of the search range (|offset| > 31.9 mV) prints as it is and fails the row.

.param vcm=0.25 tper=62.5n
.include ../build/xschem/baciq_cmp.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

vck ckr 0 pulse(0 {vdd} {tper/2} 150p 150p {tper/2-150p} {tper})
rck ckr clk 200

* differential input: half on each side of the common mode, set by the search
vip ipr 0 dc {vcm}
vin inr 0 dc {vcm}
rip ipr inp 2k
rin inr inn 2k

xdut vdd 0 inp inn clk q qb baciq_cmp
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save q vdd
setplot const
* the common mode, as .param vcm above
let vc = 0.25
let lo = -0.032
let hi = 0.032
let it = 0
while it lt 10
  let mid = (lo + hi)/2
  let vp = vc + mid/2
  let vn = vc - mid/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 0.2n 40n
  meas tran qv find v(q) at=40n > /dev/null
  meas tran vdv find v(vdd) at=40n > /dev/null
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
let offset_mv = 1e3*(lo + hi)/2
let offset_abs_mv = abs(offset_mv)
print offset_mv
print offset_abs_mv
.endc
.end
