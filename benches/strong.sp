* gayal-front strong-input bench at code 7: a -10 dBm burst at 2.45 GHz beside the -40 dBm wanted tone
* (bench_strong.sp). benches/measure.py prints the peak Vds, Vgs, Vgd and Vdb of each RF device type
* and the wanted tone's recovery after the burst.
.include bench_strong.sp
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
