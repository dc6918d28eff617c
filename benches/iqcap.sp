Baciq iqcap: I/Q input capacitor pairs with their trim arrays, transfer capacitance through the Phi2 switches
*
* The four input capacitors of spice/baciq_fe.spice as built there (branch iqc below: 0.97 C_in cap_cmim 17.95 um
* square, its baciq_trim array of 2.14 fF units across the same plates, the five baciq_tg switches of its plates
* and the 10 fF estimated wire loads), each its own instance, so that each cap_cmim draws its own mismatch (the
* kit's cap_cmim mismatch is drawn per instance: agauss in the subcircuit, 1%/sqrt(area in um2), so 0.056% for
* 17.95 um and 0.88% for a 1.14 um trim unit). The I pair carries its trim tied at code 8 (T3 = 1) as in the
* first stage; the Q pair takes the trim word from four bench sources, swept over codes 0-15 inside this one run
* (alter of the sources: the run keeps its mismatch draw). Instance order follows the first stage (I P, I N, Q P,
* Q N).
*
* Switches in their Phi2 state (static levels; SEL = 0, so I2A closes): the input plate on VCMI through the ICM
* switch (m=4), the summing plate on a summing node through the I2A switch (m=8); the sampling (SMP, m=4), P1E
* (m=8) and I2B (m=8) switches open with their junctions on the plates. VCMI (0.2 V) is a bench source through
* 10 Ohm carrying the 1 V AC drive; the summing nodes are bench sources at VCMX (0.8 V), the OTA's virtual ground.
* The charge the summing node takes per volt of input step is the transfer capacitance between the two plates
* (plate-to-ground parasitics carry none of it), read at 1 MHz, where the switches' RC (under 1 ns) is negligible:
*   C = Im(I(summing-node source)) / (2 pi f).
* The inputs INIP..INQN sit at VCMI (0.2 V), as while a Phi2 holds the sampled value.
*
* Prints (schematic; corner, supply, temperature and mismatch seed from signoff):
*   cin_i_ff           mean of the I pair's transfer capacitances (P, N), fF
*   gain_err_p_pct     C_inQ,P(code 8) / C_inI,P - 1, %   (pre-trim I/Q gain error of the P side)
*   gain_err_n_pct     the same for the N side
*   gain_err_pct       mean of the two, as the differential path sees it: C_inQ(8) / C_inI - 1 with C the mean of
*                      P and N
*   gain_err_c0_pct, gain_err_c15_pct   the same at codes 0 and 15 (the ends of the trim range)
*   trim_code          the code 0-15 that minimises |C_inQ(code) / C_inI - 1| (mean of P and N)
*   trim_margin_steps  min(trim_code, 15 - trim_code): steps to spare at the nearer end of the range
*   trim_step_pct      the trim step at code 8: (C_inQ(9) - C_inQ(7)) / 2 / C_inI, %
*   trim_carry_pct     the step from code 7 to 8 (all four bits change), %

.param vdd=1.2
.include ../build/xschem/baciq_tg.spice
.include ../build/xschem/baciq_trim.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* references: VCMI with the AC drive, the pins at VCMI, the summing nodes at VCMX
VCMI vcmis 0 dc 0.2 ac 1
RCMI vcmis vcmi 10
VPIN vpins 0 0.2
RPIN vpins vpin 10
VSIP sip 0 0.8
VSIN sin 0 0.8
VSQP sqp 0 0.8
VSQN sqn 0 0.8
VSBX sbx 0 0.8

* Phi2 levels of the switch controls: SMP 0, ICM 1, P1E 0, I2A 1, I2B 0 (and their complements)
VCLO lo 0 0
* the Q trim word, set by the sweep below (starts at code 8)
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 {vdd}

* One input capacitor of the first stage with its trim and switches (spice/baciq_fe.spice, XC/XK/XS/XM/XV/XA/XB
* and the Cw wire loads of one capacitor). Ports: pin, summing node A, summing node B, trim word.
.subckt iqc PIN SA SB T0 T1 T2 T3 VDD VSS VCMI VCMX
XC p2 p1 cap_cmim w=17.95u l=17.95u
XK p1 p2 T0 T1 T2 T3 VDD VSS baciq_trim
XS p1 PIN VSS VDD VDD VSS baciq_tg m=4
XM p1 VCMI VDD VSS VDD VSS baciq_tg m=4
XV p2 VCMX VSS VDD VDD VSS baciq_tg m=8
XA p2 SA VDD VSS VDD VSS baciq_tg m=8
XB p2 SB VSS VDD VDD VSS baciq_tg m=8
Cw1 p1 VSS 10f
Cw2 p2 VSS 10f
.ends

* I pair at code 8 (T3 tied high), Q pair on the trim word
XIP vpin sip sbx 0 0 0 vdd vdd 0 vcmi sbx iqc
XIN vpin sin sbx 0 0 0 vdd vdd 0 vcmi sbx iqc
XQP vpin sqp sbx t0 t1 t2 t3 vdd 0 vcmi sbx iqc
XQN vpin sqn sbx t0 t1 t2 t3 vdd 0 vcmi sbx iqc

.control
set num_threads=1
* the supply level for the trim word's logic 1, from the operating point
op
let vs = v(vsup)
set vsl = "$&vs"
* the sweep keeps its variables in the const plot (each ac opens a new plot); figures pass through shell variables
setplot const
let vdl = $vsl
let ep = vector(16)
let en = vector(16)
let err = vector(16)
let cin_i_ff = 0
let code = 0
while code lt 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let l0 = b0*vdl
  let l1 = b1*vdl
  let l2 = b2*vdl
  let l3 = b3*vdl
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  ac lin 1 1meg 1meg
  let wf = 2*pi*real(frequency)
  let xqp = imag(i(vsqp))/wf
  let xqn = imag(i(vsqn))/wf
  let xip = imag(i(vsip))/wf
  let xin = imag(i(vsin))/wf
* ratios in ppm (a shell variable keeps six digits)
  let rp = 1e6*(xqp/xip - 1)
  let rn = 1e6*(xqn/xin - 1)
  let rm = 1e6*((xqp + xqn)/(xip + xin) - 1)
  let ci = 1e15*(xip + xin)/2
  set srp = "$&rp"
  set srn = "$&rn"
  set srm = "$&rm"
  set sci = "$&ci"
  setplot const
  let ep[code] = $srp/1e4
  let en[code] = $srn/1e4
  let err[code] = $srm/1e4
  let cin_i_ff = $sci
  let code = code + 1
end
let gain_err_p_pct = ep[8]
let gain_err_n_pct = en[8]
let gain_err_pct = err[8]
let gain_err_c0_pct = err[0]
let gain_err_c15_pct = err[15]
* the code with the least |error| (the first of equals)
let trim_code = 0
let best = abs(err[0])
let code = 1
while code lt 16
  if abs(err[code]) lt best
    let best = abs(err[code])
    let trim_code = code
  end
  let code = code + 1
end
let trim_margin_steps = trim_code
if 15 - trim_code lt trim_margin_steps
  let trim_margin_steps = 15 - trim_code
end
let trim_step_pct = (err[9] - err[7])/2
let trim_carry_pct = err[8] - err[7]
* the whole code line, for the log (not a figure)
echo "iqcap: error (%) at codes 0-15:"
print err
print cin_i_ff
print gain_err_p_pct
print gain_err_n_pct
print gain_err_pct
print gain_err_c0_pct
print gain_err_c15_pct
print trim_code
print trim_margin_steps
print trim_step_pct
print trim_carry_pct
.endc
.end
