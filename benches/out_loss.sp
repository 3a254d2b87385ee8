* lna_out loss bench: the output match alone, driven at D from the tank's Rp and loaded by 50 ohm at RFOUT.
* Prints at 2.4 GHz: loss_db, the power into D over the power into the load (what the network itself
* dissipates, whatever the source), and zd_re_ohm and zd_im_ohm, the impedance at D.
.include ../ip/lna_out.sp
* tank's Rp: Q*w0*Ld with Ld 2.28 nH, Q 10
.param rp=350
VS src 0 dc 0 ac 1
RS src dp {rp}
VD dp d dc 0
XOUT d rfout 0 lna_out
RL rfout 0 50
.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let vd = v(d)
let id = i(vd)
let p_in = real(vd*conj(id))/2
let p_out = mag(v(rfout))^2/(2*50)
let loss = 10*log10(p_in/p_out)
let zd = vd/id
let zd_re = real(zd)
let zd_im = imag(zd)
echo loss_db = $&loss
echo zd_re_ohm = $&zd_re
echo zd_im_ohm = $&zd_im
.endc
.end
