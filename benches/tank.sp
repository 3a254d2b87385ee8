* lna_tank alone: D held at {vdd} by an ideal source with ac 1, as the drain coil holds it, the TUNE
* pins at {vdd} levels through 200 ohm and PD low. At 2.44 GHz, for every TUNE code: the capacitance
* seen at D (c_tK_ff) and its Q (q_tK), the step from each code to the next (cap_step_ff), the Q with
* every switch on (q_unit_on: seven equal units in parallel, each with its own 52 um of switch) and
* each bit's Coff/Con (coff_con_bK, with Con the kit's unit capacitance times the bit's count). Then
* PD high at TUNE 0 and 7: the current into VDD (pd_ua, averaged over the second us of 2 us).
.include ../ip/lna_tank.sp
.param vdd=1.2
.param tune=0 pdv=0
.param tb2={floor(tune/4)} tb1={floor(tune/2)-2*floor(tune/4)} tb0={tune-2*floor(tune/2)}
VD d 0 dc {vdd} ac 1
VSUP vdd 0 {vdd}
VPD pds 0 {vdd*pdv}
RPD pds pd 200
VT2 tune2s 0 {vdd*tb2}
RT2 tune2s tune2 200
VT1 tune1s 0 {vdd*tb1}
RT1 tune1s tune1 200
VT0 tune0s 0 {vdd*tb0}
RT0 tune0s tune0 200
XDUT d tune2 tune1 tune0 vdd 0 pd lna_tank
* one unit alone, for Con
VU u 0 dc 0 ac 1
XCU u 0 cap_cmim w=8.6u l=8.6u
.control
set num_threads=1
let w0 = 2*pi*2.44e9
let c_code = vector(8)
let cu = 0
foreach t 0 1 2 3 4 5 6 7
  alterparam tune=$t
  reset
  ac lin 1 2.44e9 2.44e9
  let y = -i(vd)/v(d)
  let c_ff = imag(y)/const.w0*1e15
  let q = imag(y)/real(y)
  let const.c_code[$t] = c_ff
  echo c_t{$t}_ff = $&c_ff
  echo q_t{$t} = $&q
  if $t = 7
    echo q_unit_on = $&q
  end
end
let yu = -i(vu)/v(u)
let cu_ff = imag(yu)/const.w0*1e15
let const.cu = cu_ff
echo c_unit_ff = $&cu_ff
setplot const
foreach k 0 1 2 3 4 5 6
  let step = c_code[$k+1] - c_code[$k]
  echo cap_step_ff = $&step
end
let coff_con = 1 - (c_code[1] - c_code[0])/cu
echo coff_con_b0 = $&coff_con
let coff_con = 1 - (c_code[2] - c_code[0])/(2*cu)
echo coff_con_b1 = $&coff_con
let coff_con = 1 - (c_code[4] - c_code[0])/(4*cu)
echo coff_con_b2 = $&coff_con
alterparam pdv=1
foreach t 0 7
  alterparam tune=$t
  reset
  tran 1n 2u
  meas tran i_sup avg i(vsup) from=1u to=2u
  let pd_ua = -i_sup*1e6
  echo pd_ua = $&pd_ua
  echo pd_t{$t}_ua = $&pd_ua
end
.endc
.end
