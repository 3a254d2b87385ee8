# Mismatch of the aux current: one length error per reference device

- Seen: the second review (L5) measured about 9% sigma of I(M3) at code 7 (block run, ss_hot). Here,
  20 fixed-seed samples of the sp bench at ss_hot gave 7.0% sigma of the code-7 aux supply
  current (I(VDD) at code 7 less code 0) and 5.5% of the main branch's.
- Cause: the kit's mismatch model gives each device instance an absolute length error
  (sigma 2 nm) besides the area-scaled threshold error. At l = 0.13 um that is 1.5% of L a device,
  whatever its width or finger count, so a multi-finger reference is no better than one finger.
  Mb1, Mn_ref and M5 were single devices.
- Fix: Mn_ref and its cascode, and M5, are four single-finger devices each, drawn interleaved with
  Mb1 and with dummies; the DAC was scaled four times (reference 16 fingers of 8u/1u, units 5, 10
  and 20 of them, M3/M5 = 12) so that M5 could be four fingers at M3's density. 40 samples at
  ss_hot: 6.3% sigma of the aux current (schematic). Cost: about 0.55 mW at code 7 (power at tt
  8.14 mW). Mb1 stays one 5 um finger: IREF is 50 uA and M1's finger is 5 um, so Mb1's error is the
  largest left, and passes into both branches.
