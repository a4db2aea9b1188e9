# DDS front end

The block is the CMOS front end of a ROM-less direct digital synthesizer, after "Sinusoidal and Gaussian phase/amplitude converter for an ultra-fast low-power direct digital synthesizer" (Borr, Juyon and Tournier, 17th Journées Nationales Microondes, 2011, section 2, translated from the French). A 9-bit phase accumulator is split into a 1-bit segment for the MSB and two 4-bit segments, each of which registers its carry. The frequency control word is skewed in and the phase is deskewed out, so all nine phase bits belong to the same sample. The MSB then controls an inverter that folds the ramp into an 8-bit triangle (`triangle = phase[8] ? ~phase[7:0] : phase[7:0]`), as in the complementer of "A 6-GHz Low-Power BiCMOS SiGe:C 0.25 um Direct Digital Synthesizer" (Thuries et al., IEEE Microwave and Wireless Components Letters, 2008, section II.A). The block proves the avrow cells in a placed and routed design. Its RTL, model and testbench are built and synthesised. Placement and routing are not built yet.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released synchronously |
| fcw | input | 9 | frequency control word, every value from 0 to 511 |
| triangle | output | 8 | triangle sample to the DAC |
| msb | output | 1 | phase MSB of the same sample as triangle, for the shaper's polarity |

msb must be registered in the same stage as triangle. Taking it from the accumulator before that register would make it lead triangle by one clock, and the shaper would invert every sample around each half cycle.

The output is named triangle and not tri, because tri is a keyword of Verilog. An escaped `\tri ` passes Verilator and Yosys, but OpenROAD writes the netlist with a bare `tri`, which Yosys then cannot read (review row DR17).

## Timing

A value of fcw sampled at a rising edge of clk is first included in the sample that triangle and msb show after the fourth rising edge that follows, a latency of four clocks. After rst_n rises, the third rising edge of clk is the first to sample fcw. Every value of fcw from 0 to 511 is legal, and a change takes effect at that latency with no other transient.

## Registers

The stage is the number of clocks after fcw is sampled. Every register is cleared by the synchronised reset.

| register | bits | stage | contents |
|---|---|---|---|
| fcw_in | 9 | 0 | fcw |
| acc_low, carry_low | 4 + 1 | 1 | phase[3:0] and its carry |
| fcw_skew | 5 | 1 | fcw[8:4] |
| acc_mid, carry_mid | 4 + 1 | 2 | phase[7:4] and its carry |
| fcw_msb_skew | 1 | 2 | fcw[8] |
| low_deskew_1 | 4 | 2 | phase[3:0] |
| acc_msb | 1 | 3 | phase[8] |
| low_deskew_2, mid_deskew | 4 + 4 | 3 | phase[3:0] and phase[7:4] |
| triangle, msb | 8 + 1 | 4 | the folded sample and phase[8] |
| reset_sync.stage, reset_sync.rst_sync_n | 1 + 1 | | reset synchroniser |

rst_n clears both synchroniser stages at once, and with them every other register. The first stage takes a constant 1, which synthesis maps to av_tiehi.

## Verification

The model (`model/dds_model.py`) works from the rule above and not from the registers: the phase is the sum of every sampled fcw since the last reset, modulo 512, and triangle and msb show the folded phase at the latency above. It writes the testbench's vectors into `tb/vectors/`, one line per rising edge with rst_n and fcw before the edge and triangle and msb after it:

```
python3 block/dds/model/dds_model.py --write block/dds/tb/vectors
python3 block/dds/model/dds_model.py --check block/dds/tb/vectors
```

The testbench (`tb/dds_tb.sv`, Verilator) reads the run named by `+vectors=NAME`, and compares triangle and msb with the vectors after every rising edge. While rst_n is low it also requires both outputs at 0 before the next edge. Each run holds fcw at the complement of its first value during reset.

| run | fcw after reset |
|---|---|
| fcw_1, fcw_3, fcw_255, fcw_257, fcw_511 | the one value for 522 clocks, a full period and the wrap from 511 to 0 |
| workload | 1, then 257, then 1, 300 clocks each, so that fcw[8] changes while running |
| reset | 5, then a reset one clock long, 130, a reset three clocks long, 0 and 200 |

`signoff run signoff/dds.toml` builds the testbench as above and runs it on the RTL (bench), on the synthesised netlist from three random starts and from all ones (gatesim), with coverage, and with mutants of the RTL. Two planted faults, patches under `tests/faults`, must each fail a run: `dds_msb_early` takes msb from the phase before the output register, and `dds_fcw_bit8_cut` drops fcw[8] at the skew register, which the runs at fcw 1, 3 and 255 alone would not notice.

| item | result |
|---|---|
| bench | 7 of 7 runs pass, 137 to 903 clocks |
| coverage | 100% of 34 lines and of 6 branches |
| mutants | 30 of 30 caught, 5 others proved equivalent; 20 of 20 in control logic, 2 others proved equivalent |
| gatesim | 14 of 14 runs pass |
| faults | both caught |

The results are from `signoff run signoff/dds.toml` at commit 8a45422 (2026-12-20). The mutants proved equivalent are lost resets of registers that only take values from registers that are reset (fcw_skew, fcw_msb_skew, carry_low, carry_mid, low_deskew_1, low_deskew_2, mid_deskew). The routed-netlist simulation follows with placement and routing.

## Synthesis

`make block-synth` runs the synthesis step of the OpenROAD flow scripts with `flow/config.mk` and `flow/dds.sdc` into `build/dds/`, and copies the netlist to `build/dds/synth.v` and the database to `build/dds/synth.odb`. avrow's LEF and Liberty are added to the kit's, av_tiehi and av_tielo are the tie cells, and av_spare_x2n2, av_tap and av_decap_12 are kept out of mapping. The platform's `config.mk` is read after the design's and sets the kit's tie cells, so the design's assignment uses `override`. `make tiehigh` (in `make test`) fails unless synth.v holds an av_tiehi.

The SDC gives clk a period of 2.5 ns with 0.1 ns of uncertainty, fcw an input delay of 0.125 to 0.625 ns behind an sg13g2_buf_4, and triangle and msb an output delay of 0 to 0.625 ns into 10 fF. rst_n is a false path.

| cell | count |
|---|---|
| sg13g2_dfrbpq_1 | 49 |
| sg13g2_xnor2_1 | 14 |
| sg13g2_xor2_1 | 11 |
| sg13g2_nand2_1 | 8 |
| sg13g2_o21ai_1 | 5 |
| sg13g2_a21oi_1 | 3 |
| sg13g2_nor2_1 | 3 |
| sg13g2_a21o_1, sg13g2_a21oi_2, sg13g2_a22oi_1, sg13g2_or2_1 | 1 each |
| av_tiehi | 1 |
| sg13g2_buf_1 | 1 |
| total | 99, or 97 with ties and buffers aside |

The counts are from `checks/cell_count.py build/dds/synth.v` after `make block-synth` at commit 6f42789 (2026-12-20). The specification plans 200 cells and allows 300.

Until the block is placed and routed, `signoff/dds.toml` gives synthesis's database as the final layout. The logic checks then read the synthesised netlist as the final one, and every layout check stands on the pending list.
