# DDS front end

The block is the CMOS front end of a ROM-less direct digital synthesizer, after "Sinusoidal and Gaussian phase/amplitude converter for an ultra-fast low-power direct digital synthesizer" (Borr, Juyon and Tournier, 17th Journées Nationales Microondes, 2011, section 2, translated from the French). A 9-bit phase accumulator is split into a 1-bit segment for the MSB and two 4-bit segments, each of which registers its carry. The frequency control word is skewed in and the phase is deskewed out, so all nine phase bits belong to the same sample. The MSB then controls an inverter that folds the ramp into an 8-bit triangle (`tri = phase[8] ? ~phase[7:0] : phase[7:0]`), as in the complementer of "A 6-GHz Low-Power BiCMOS SiGe:C 0.25 um Direct Digital Synthesizer" (Thuries et al., IEEE Microwave and Wireless Components Letters, 2008, section II.A). The block proves the avrow cells in a placed and routed design. It is not built yet.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released synchronously |
| fcw | input | 9 | frequency control word, every value from 0 to 511 |
| tri | output | 8 | triangle sample to the DAC |
| msb | output | 1 | phase MSB of the same sample as tri, for the shaper's polarity |

msb must be registered in the same stage as tri. Taking it from the accumulator before that register would make it lead tri by one clock, and the shaper would invert every sample around each half cycle.

## Verification

The signoff testbench and the routed-netlist simulation compare tri and msb with the model on every clock, at the latency fixed in the RTL. Both drive FCW 1, 3, 255, 257 and 511 after reset, and change FCW from 1 to 257 and from 257 back to 1 while running, so that fcw[8] is exercised.
