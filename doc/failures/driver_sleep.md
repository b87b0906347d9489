# The driver's sleep power is the sequencer's leakage

**Seen in** the drv_sleep bench at typ (v2i, hbridge and stim_ctrl as transistors, EN
low, CLK running at 100 kHz): 32.2 nW against the driver's budget of 10 nW. The whole
circuit's sleep power, with the driver in the top, went from 19.7 to 51.8 nW, still
under the specification's 100 nW.

**Cause.** Leakage of the logic. With CLK stopped the mapped stim_ctrl (140 cells, 24 of
them sg13g2_dfrbpq_1 flip-flops: seven state bits, a 9-bit down-counter, WIDTH, POL and
the STIM synchroniser) draws 22.0 nA from VDDD. The running clock adds 4.6 nA, v2i and
hbridge 0.08 nA on VDDA and 0.64 nA on VDDD. The kit's Liberty sums the cells' leakage
to 23.2 nA at typ, so the simulation and the library agree.

**Attempts.**

| Version | Cells, flip-flops | Leakage alone | drv_sleep |
|---|---|---|---|
| as committed: a state bit per output, one 9-bit counter | 140, 24 | 22.0 nA | 32.2 nW |
| WIDTH copied into two 5-bit counters that also count the hold, the next state decoded bit by bit, the clock held low in sleep past the synchroniser's first stage | 125, 20 | 17.7 nA | 24.3 nW |

The second version passed the logic bench (1,375,317 checks, no failure, no unknown) but
its flow hung in the final report step ('Timing pin clkload2/Y has a null net') and ran
past the flow bench's 25 minutes, so it was not kept. Holding the clock high instead in
sleep made the sleep bench's operating point fail.

**Where it stands.** A flip-flop leaks about 0.37 nA in reset at typ, so the 20 that the
sequence needs take 7.4 nA of the 7.5 nA that 10 nW leaves after the blocks. No
rearrangement of the logic meets the budget. It needs the sequencer's VDDD switched off
in sleep (the sequencer would then wake through its reset), or the budget revisited.
drv_sleep stands in `signoff/pending` with its figure.
