# Divider failures

Each entry below failed in a schematic run and was fixed before the bench was kept. Hand runs used the tt models from bench/spice.py, and the corner runs used `signoff sim`.

## Latches did not switch fully

In the first cut the CML latches had 3 um data and hold pairs at 0.4 mA. A DC run of retime_cml at tt with a full 0.4 V input left only 0.21 V at the output, because both data devices still conducted.

- Cause: sg13_lv_nmos at 0.13 um needs about 0.7 V of gate drive for 50 uA per um, and its source sits near 0.45 V with the body at VSS. A 3 um pair is far from switching on a 0.35 V input.
- Fix: data pairs 10 um, hold pairs 8 um, loads raised to about 1 kohm (0.4 V swing). The same DC run then gave 0.36 V.

## First cell stuck near balance at tt

With 4 um clock devices the divide-by-2 loop of div23_cml sat with both outputs near 1.02 V and did not toggle at 1 GHz or 2.52 GHz (hand run, tt).

- Cause: the sample node is held near 0.47 V by the data pair, so the tail node fell to 0.3 V and the clock device that should be off still saw 0.5 V of gate drive. Sample and hold pairs both carried current and the loop gain fell below one.
- Fix: clock devices widened to 12 um. An AC-coupled clock biased from the IB_DIV diode (0.71 V) was tried first with the 4 um devices. It toggled, but the tail node fell to 0.08 V and the outputs swung only 0.13 V.

## First cell stuck near balance at ss_hot

With the 12 um clock devices still DC-coupled to the 1.0 V clock, the tt bench passed but the ss_hot lead run gave no divider edge. The operating point put L1 and L2 at balance, and the loop stayed in a small-signal limit cycle with 30 mV of swing.

- Cause: with the clock high at VDD the conducting clock device works in triode, because its drain (the sample node) is only 0.45 V. The tail node is pinned low and the clock device that should be off keeps a third of the current. The bias cell also gives 58 uA rather than 50 uA at ss_hot.
- Fix: the clock is AC-coupled through cap_cmim (14 um square in div23_cml, 10 um in retime_cml) and biased at 2/3 of VDD from an rppd divider. The clock pair then stays saturated and the loop starts from balance at every corner.

## Converter too slow at ss_hot

At ss_hot and 2.52 GHz with ratio 24, DIV gave pairs of edges two clock periods apart (cycle lengths 1.96 and 22.04, hand run).

- Cause: the first cml2cmos (pair, two mirrors, three inverters) took 360 ps at ss_hot. MODIN then fell 550 ps after the first cell's state, after L3 had opened again with the state high, and L3 gave a second modulus pulse.
- Fix: one PMOS mirror and one output inverter. The converter delay fell to 150 ps at ss_hot and 110 ps at tt.

## Retiming margin at ss_hot

After the converter fix the counts were right at ss_hot, but margin_ps was 36 ps at 2.52 GHz. Two falling edges of the modulus output came 86 ps late.

- Cause: the MODIN inverter in div23_cml (1 um over 0.5 um) drives the 20 um steal device of L3 and took about 200 ps. L3 opened with the state high while the steal gate was still rising, and the output started to rise before it was pulled back.
- Fix: the inverter is now 4 um over 2 um, and the P latch that drives the steal device of L4 was doubled. margin_ps at ss_hot rose to 113.6 ps.

## Clock from vcobuf too small at ss_hot and 125 C

Once vcobuf existed, the bench drove the divider through its divider branch from a 0.3 V tank amplitude. At ss_hot, and at tt with the temperature set to 125 C, the lead run gave no divider edge.

- Cause: vcobuf gives 0.34 V peak to peak per side unloaded at ss_hot and 0.25 V with the divider connected. The 0.3 pF coupling caps passed only 0.8 of that, so the clock gates of the first cell saw 0.19 V per side and the cell did not toggle.
- First fix: coupling caps of 20 um square in div23_cml and 14 um in retime_cml, so about 0.9 of the swing reaches the gates. At ss_hot the bench then counted right at 2.52 GHz, but at 2.40 GHz five of ten cycles were off by 1 or 2, and at 125 C (tt) the divider stopped in the first cycle that swallows in the first cell. After a swallow the state was high for one clock period at reduced swing, and the TSPC clock converter missed that pulse.
- Cause of the second failure: with 2 x steal devices the swallow left only a third of the swing on L1, which the weak clock could not regenerate in one period.
- Second fix: the steal device of L1 is 3 x the data device (30 um), so a forced low carries half the full swing. With all three steal devices at 30 um, ss_hot passed (108.1 ps) and 125 C at tt passed (117.8 ps), but ff_cold fell to 26.5 ps and -40 C at tt miscounted by up to 3, so L3 and L4 went back to 20 um. ss_hot then gave 112.2 ps and ff_cold 122 ps, both with every count right.
- The swing from vcobuf stays below the 0.4 V of the CML interface at ss_hot, so the first cell runs with little spare clock amplitude.

## Count error at -40 C on tt models (open)

With the final sizes, `python3 -m bench.divider --temp -40` (tt models, VDD 1.2 V, through vcobuf) measured 31 clock periods for the cycle of ratio 29 at 2.52 GHz. The other nine cycles and all of 2.40 GHz were right, and margin_ps was 109.8.

- Cause: not yet found. The error is the weight of P1, as in the 2.40 GHz failure at ss_hot above, which points again at the one-period pulse of the first cell's state after a swallow reaching the first TSPC cell through the converter. ff_cold (-40 C, 1.26 V) passes.
- Next step: probe OUT0P/OUT0N and CK1 in that cycle, then either speed up cml2cmos for a one-period pulse or raise the first cell's swing.
- A 29-device variant of div23_tspc, tried and not adopted (see below), gives the same error in the same cycle (margin 109.7 ps), which agrees with a cause in the first cell or its converter rather than in the TSPC cells.

## Operating point did not converge

The first divider decks stopped at the operating point with a singular matrix at the rppd body node, and later (ratio 27 at tt) with "timestep too small" at time zero.

- Cause: the rppd body terminal (sub!) was a floating local node in every cell. The dynamic nodes of the TSPC flip-flops and of the P latches have no DC path either.
- Fix: the bench ties sub! to ground as a global node and sets rshunt to 1e10 ohm. It also starts the clock sine at a peak rather than at a crossing.

## Modulus sequence started on a start-up edge

The first full bench placed the first P change after the third divider edge. At tt the first two cycles then measured 12 and 29 clock periods against 24 and 21.

- Cause: the divider gives four short cycles while its state settles after power-up, so the third edge belonged to the start-up.
- Fix: the lead run now takes its anchor from the first edge that follows two whole cycles of ratio 24.

## Smaller divider cells tried and not adopted

To speed up the loop simulation we tried cells with fewer devices. None of them is in the design, because the loop was not rerun with them.

- div23_tspc at 28 devices, with the two first stages sharing one clocked PMOS, divided by 16 at ratio 24 (tt lead run): while CK was high the falling modulus output connected a charged inner stack node to the first-stage output, which discharged the precharged second stage. With a clocked PMOS for each first stage (29 devices) the divider bench passed at tt, ss_hot and ff_cold (116.4, 111.9 and 122 ps, schematic).
- div23_cml at 30 and 36 devices, with the P gating moved into L1 as a series steal device, passed tt but not ss_hot: a 50 mV limit cycle in the L1 and L2 loop at 30 devices, and lost cycles after a swallow at 36. The series stack probably steals too little current for the weak ss_hot clock (not confirmed by a probe).

## P window shorter than the divider netlist states (open)

The divider netlist states that P may change from DIV rising until 1 ns before the next DIV edge. A hand run at tt and 2.40 GHz with every P change placed 1 ns before the next DIV edge miscounted most cycles by 2 to 8 periods, with the TSPC cells of the design as well as with the 29-device variant. The same run with every change at DIV rising (2.52 GHz) counted right.

- Cause: every TSPC cell latches its P bit when its own modulus output rises. At tt that is 0.7 ns (MOD1), 2.1 ns (MOD2) and 5.2 ns (MOD3) before the next DIV edge, so P3 must settle about 5.5 ns before that edge. With ratio 21 at 2.52 GHz this leaves about 3 ns after DIV rises.
- Fix: not made. The bench writes P 0.3 ns after DIV rises and passes. The statement in the divider netlist should give the measured limit, or the P latches of the later cells should close later.
