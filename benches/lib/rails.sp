*------------------------------------------------------------------------------
* rails.sp             Bench rails powered up in the datasheet's order
*------------------------------------------------------------------------------
* Every run starts through the pixel's own power-up reset, never from a DC point of the
* bistable quench loop: VB 0-2 ns, then VDD 2-4 ns.
VB vb 0 PWL(0 0 2n {vb})
VDD vdd 0 PWL(0 0 2n 0 4n {vdd})
* cathode at breakdown plus VDD from the start
VK k 0 {10 + vdd}
