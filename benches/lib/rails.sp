* Rails for a bench that includes frame.sp: the n-well bias rail VB and VDD power up at the
* start of the run in the datasheet's order (VB first, 0-2 ns; VDD 2-4 ns), so that every run
* starts from a defined state through the pixel's own power-up reset, never from a DC point of
* the bistable quench loop. The SPAD cathode sits at Vbd + VDD = 10 V + VDD from the start (the
* excess bias follows the supply; with no photon before the pixel is armed it carries nothing).
VB vb 0 PWL(0 0 2n {vb})
VDD vdd 0 PWL(0 0 2n 0 4n {vdd})
VK k 0 {10 + vdd}
