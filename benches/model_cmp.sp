Baciq model block run: the input offset of the comparators of half A and half B
*
* One of the model's block runs (python3 -m baciq.model_blocks writes this deck into its run folder with the
* corner's header and the listed cells in front, and reads what it writes). Two comparators (xschem/baciq_cmp as
* built: StrongARM with PMOS inputs, output inverters, NAND SR latch; every device its own instance with m=1, so each
* draws its own mismatch) in the fixture of benches/cmpos.sp: each input from a bench source at the OTA output common
* mode (0.25 V) through 2 kOhm (about OTA2's output impedance); Q and QB each carry 10 fF; supply through 0.5 Ohm.
* CLK a bench pulse with 150 ps edges through 200 Ohm, low (reset) from the start and rising at 1 ns; Q is read
* 8.75 ns after the rising edge, as cmpos reads it (31.25 ns and 40 ns there: the StrongARM resets every node before
* each decision, so the reset that precedes the edge need not be long; docs/notes/cmp-sr-latch-memory.md).
* The trip point of both comparators at once: a bisection over each one's differential input, split half on each
* side of 0.25 V, from +-24 mV in 9 steps (a bracket of 0.094 mV at the end), one transient of 10 ns a step with a largest
* time step of 0.2 ns (cmpos: against 10 ps the trip points agreed within 0.13 mV). Written to cmp_os.txt:
* the trip point of each (V, Q = 1 above it) and whether the search ever saw each comparator decide both ways.

.param vcm=0.25

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
vck ckr 0 pulse(0 {vdd} 1n 150p 150p 30n 62.5n)
rck ckr clk 200

* comparator A and comparator B, each with its own differential input, set by the search
vipa ipa 0 dc {vcm}
vina ina 0 dc {vcm}
ripa ipa inpa 2k
rina ina inna 2k
xcmpa vdd 0 inpa inna clk qa qab baciq_cmp
cqa qa 0 10f
cqab qab 0 10f
vipb ipb 0 dc {vcm}
vinb inb 0 dc {vcm}
ripb ipb inpb 2k
rinb inb innb 2k
xcmpb vdd 0 inpb innb clk qb qbb baciq_cmp
cqb qb 0 10f
cqbb qbb 0 10f

.control
set num_threads=1
option numdgt=12
save qa qb vdd
setplot const
let vc = 0.25
let loa = -0.024
let hia = 0.024
let lob = -0.024
let hib = 0.024
let sawa = 0
let sawb = 0
let it = 0
while it lt 9
  let mida = (loa + hia)/2
  let midb = (lob + hib)/2
  let vpa = vc + mida/2
  let vna = vc - mida/2
  let vpb = vc + midb/2
  let vnb = vc - midb/2
  alter vipa dc = $&vpa
  alter vina dc = $&vna
  alter vipb dc = $&vpb
  alter vinb dc = $&vnb
  tran 0.2n 10n
  meas tran qav find v(qa) at=9.75n > /dev/null
  meas tran qbv find v(qb) at=9.75n > /dev/null
  meas tran vdv find v(vdd) at=9.75n > /dev/null
  let upa = qav gt vdv/2
  let upb = qbv gt vdv/2
  set qah = $&upa
  set qbh = $&upb
  setplot const
  if $qah > 0.5
    let hia = mida
    let sawa = sawa + 1
  else
    let loa = mida
  end
  if $qbh > 0.5
    let hib = midb
    let sawb = sawb + 1
  else
    let lob = midb
  end
  let it = it + 1
end
let os_cmpa = (loa + hia)/2
let os_cmpb = (lob + hib)/2
let highs_a = sawa
let highs_b = sawb
print os_cmpa os_cmpb highs_a highs_b > cmp_os.txt
rusage totalcputime
.endc
.end
