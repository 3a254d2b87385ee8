* wake_seq_cosim: the sequencer in d_cosim, through gayal_front_ms, on a stub
* gayal_front (FC into an RC load). Plain ngspice transient, no kit models.
*
* Shows, at vdd = 1.2 V with CLK 32 MHz, RST_N and PD driven at {vdd} levels
* through 50 ohm with 100 ps edges:
*  1. FC closed (at vdd) in reset and in sleep;
*  2. after PD falls, FC opens on the (N_FC + 2)-th rising CLK edge after
*     the release (2 synchroniser cycles + N_FC), plus the bridge and logic
*     delays (60 + 300 ps, then 25 ps to the 50 ps edge's midpoint);
*  3. a 20 ns PD pulse between two CLK edges closes FC and runs a full count;
*  4. a 10 ns RST_N pulse in the middle of a count restarts it (FC does not
*     open at the first count's time, and opens a full count after the reset).
* Prints the FC windows in clock cycles and "wake_seq_cosim: PASS" or FAIL;
* exits 1 on failure.
*
* Run from the project root (substitute $ROOT in both files, then run):
*   iverilog -g2012 -o build/wake_seq.vvp rtl/wake_seq.sv
*   mkdir -p /tmp/wsc && sed "s#\$ROOT#$PWD#g" ip/gayal_front_ms.sp > /tmp/wsc/gayal_front_ms.sp
*   sed "s#\$ROOT/ip/#/tmp/wsc/#; s#\$ROOT#$PWD#g" tests/cases/wake_seq_cosim.sp > /tmp/wsc/wake_seq_cosim.sp
*   (cd /tmp/wsc && ngspice -b wake_seq_cosim.sp)
* tests/test_wake_seq_cosim.py runs it so under pytest (make test).
* n_fc in the control section must equal the N_FC that the .vvp was built with.

.param vdd=1.2
.include $ROOT/ip/gayal_front_ms.sp

* Stub of the analog macro: FC into 1 kohm and 20 fF (a buffer input and its
* wire); every other pin tied to VSS through a resistor so no node floats.
.subckt gayal_front RFIN RFOUT VDD VSS IREF PD G2 G1 G0 TUNE2 TUNE1 TUNE0 FC
rfc FC fcl 1k
cfc fcl VSS 20f
rin RFIN VSS 50
rout RFOUT VSS 50
rref IREF VSS 24k
rpd PD VSS 1meg
rg2 G2 VSS 1meg
rg1 G1 VSS 1meg
rg0 G0 VSS 1meg
rt2 TUNE2 VSS 1meg
rt1 TUNE1 VSS 1meg
rt0 TUNE0 VSS 1meg
rvdd VDD VSS 100k
.ends gayal_front

* Stand-in for the kit's output buffer of FC: an ideal buffer, since no kit
* models are loaded here; the deck checks the sequencer's timing, not the cell's.
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = V(VDD,VSS) / (1 + exp(-40 * (V(A,VSS) - V(VDD,VSS)/2)))
.ends sg13g2_buf_1

vdd vdd 0 {vdd}
vg g 0 {vdd}
* CLK: 32 MHz, 100 ps edges; rising 50 % points at 10.05 ns + k * 31.25 ns.
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
rclk clks clk 50
* RST_N: low until 100 ns; reset pulse 1300-1310 ns, mid-count.
vrst rsts 0 pwl(0 0 100n 0 100.1n {vdd} 1300n {vdd} 1300.1n 0 1310n 0 1310.1n {vdd})
rrst rsts rst_n 50
* PD: sleep until 300 ns; 20 ns pulse 795-815 ns, between the edges at
* 791.3 and 822.55 ns; sleep 1100-1200 ns.
vpd pds 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 795n 0 795.1n {vdd} 815n {vdd} 815.1n 0 1100n 0 1100.1n {vdd} 1200n {vdd} 1200.1n 0)
rpd pds pd 50

xdut rfin rfout vdd 0 iref pd g g g 0 0 0 clk rst_n gayal_front_ms

.control
set num_threads=1
let n_fc = 6
let tclk = 31.25n
let tc0 = 10.05n
let tlog = 0.4n
let vdd = 1.2
save v(clk) v(pd) v(rst_n) v(xdut.fc)
tran 20p 1700n 0 50p
meas tran fc_min_sleep min v(xdut.fc) from=1n to=299n
meas tran rel1 when v(pd)=0.6 fall=1
meas tran open1 when v(xdut.fc)=0.6 fall=1
meas tran close2 when v(xdut.fc)=0.6 rise=2
meas tran rel2 when v(pd)=0.6 fall=2
meas tran open2 when v(xdut.fc)=0.6 fall=2
meas tran rel3 when v(rst_n)=0.6 rise=2
meas tran open3 when v(xdut.fc)=0.6 fall=3
meas tran fc_min_count3 min v(xdut.fc) from=1201n to=1540n
* expected opening: the (n_fc + 2)-th rising CLK edge after the release
let exp1 = tc0 + (ceil((rel1 - tc0)/tclk) + n_fc + 1)*tclk + tlog
let exp2 = tc0 + (ceil((rel2 - tc0)/tclk) + n_fc + 1)*tclk + tlog
let exp3 = tc0 + (ceil((rel3 - tc0)/tclk) + n_fc + 1)*tclk + tlog
let cyc1 = (open1 - rel1)/tclk
let cyc2 = (open2 - rel2)/tclk
let cyc3 = (open3 - rel3)/tclk
print fc_min_sleep cyc1 cyc2 cyc3 close2
print open1 exp1 open2 exp2 open3 exp3
* (gt and lt: a bare < or > would redirect the command's output)
let ok = (fc_min_sleep gt 0.9*vdd) and (abs(open1 - exp1) lt 0.2n) and (abs(open2 - exp2) lt 0.2n)
let ok = ok and (close2 gt 795n) and (close2 lt 796n) and (abs(open3 - exp3) lt 0.2n)
let ok = ok and (fc_min_count3 gt 0.9*vdd)
if ok
  echo "wake_seq_cosim: PASS"
  quit 0
else
  echo "wake_seq_cosim: FAIL"
  quit 1
end
.endc
.end
