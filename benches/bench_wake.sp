* Bench fixture of gayal-front's wake-up decks (wake, wake_pulse, wake_code1): the whole circuit
* gayal_front_ms, every analog block in transistors and the sequencer rtl/wake_seq.sv in Icarus through
* d_cosim, with a -40 dBm 2.4 GHz tone on RFIN from 50 ohm through the off-chip Lg and RFOUT into
* 50 ohm. CLK (32 MHz) and RST_N are CMOS at {vdd} levels with 100 ps edges through 50 ohm (CLK) and
* 200 ohm. The deck gives PD and the code pins (pds, g2s, g1s, g0s), the start of the tone t_tone and
* the stop time t_stop. Writes wake.txt (time, pd, src, out, code) from t_tone on for benches/measure.py.
* The tone starts 5 ns (12 periods) before the release: the tone sets the time step (about 22 ps
* against the 40 ps limit), and nothing is measured before the release. The step is that short because
* ngspice sets trtol to 1 in any deck with XSPICE 'A' devices ("Reducing trtol to 1" in the log), so
* a trtol in .options does nothing here (with the 'A' devices taken out the step was the 40 ps limit).
* Set back to 7 by 'set xtrtol=7', the run took about half the time, but the gain moved by up to
* 0.23 dB and the settling at tt from 0.249 to 0.151 us (tt, ss_cold, ff_hot, extracted); at xtrtol 2
* the gain moved by 0.07 dB at ss_cold. So trtol stays at 1.
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8*50*1e-7) = 6.325 mV.
VS vs 0 dc 0 sin(0 6.325m 2.4e9 {t_tone})
.csparam t_save={t_tone}
RS vs p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 clk rst_n gayal_front_ms
RL rfout 0 50
* CLK: rising edges at 5 ns + k*31.25 ns
VCLK clks 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rsts rst_n 200
RPD pds pd 200
RG2 g2s g2 200
RG1 g1s g1 200
RG0 g0s g0 200
.save v(pd) v(vs) v(rfout) v(g2) v(g1) v(g0) v(vdds)
* Trapezoidal integration at reltol 1e-3 (the configuration sets gear, 1e-4): gear's numerical damping
* read the tone 0.4 dB low at 1e-3, and gear at 1e-4 took four times as long. On an early timeline
* at tt, read before FC opened, the tone gain read 15.88 dB (gear, 1e-4), 15.50 dB (gear, 1e-3) and
* 15.87 dB (trap, 1e-3) (scratch copies, schematic). KLU: the extracted core with 159 RF fingers on
* the RF card spent a third of each step factoring with the default solver, and KLU cut the run
* time by about 40% (tt, 20 ns of the deck).
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
tran 40p $&t_stop $&t_save 40p
let src = v(vs)
let out = v(rfout)
let half = v(vdds)/2
let code = 4*(v(g2) gt half) + 2*(v(g1) gt half) + (v(g0) gt half)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt pd src out code
.endc
