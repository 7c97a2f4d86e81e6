# Divider failures

Each entry below failed in a schematic run and was fixed before the bench was kept. Hand runs used the corner models from bench/spice.py, and the corner runs used `signoff sim`.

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

## Count error at -40 C on tt models

With the first-cut sizes, `python3 -m bench.divider --temp -40` (tt models, VDD 1.2 V, through vcobuf) measured 31 clock periods for the cycle of ratio 29 at 2.52 GHz. The other nine cycles and all of 2.40 GHz were right.

- Cause: the tails of the first cell mirror IB_DIV, which came from a beta multiplier whose current falls when cold, so the cell's swing fell to 0.21 to 0.23 V at tt and -40 C. A steal device's gate-drain kick then weakened the held swallow state, and a runt on CK1 added two oscillator periods to the cycle.
- Fix: the bias cell now gives IB_DIV and IB_RET as a voltage over an rppd resistor, flat over temperature, so the tails' I R on the rppd loads holds at both ends and at every resistor corner. The divider cells build on that and keep their simple diode mirrors. A hand run of the new bench at tt and -40 C with the new bias cell and the first-cut divider cells counted every cycle right at both frequencies with no runt, and IB_RET was 50.8 uA (schematic).
- Each steal device (L1, L3, L4) now has a dummy of half its width on the other output, with drain and source both on that node. The steal gate's overlap and junction load then land on both sides alike, and its kick is common mode.
- The bench now fails on any runt on the clock chain (vcobuf output, first-cell state, CK1 to CK4) and on the output path (modulus output, retimed output, DIV).

## Retiming margin under the push-out definition

The retiming margin was first taken as the distance from a data crossing to the nearest clock edge. Measured instead as the extra data delay at which the flip-flop's clock-to-Q pushes out by 10 %, the first-cut retime_cml had no setup margin left: at tt its clock-to-Q with the data as it arrives was already 10 % over the flip-flop's own (54 ps), and the new bench gave setup margins of -1 ps at 25 C and +4 ps at -40 C against hold margins of 240 to 255 ps (hand runs on tt models, schematic).

- Cause: the modulus output leaves L3 one latch delay (about 80 ps at tt) after the clock's falling edge and rises slowly (about 180 ps from 10 to 90 %), and the flip-flop samples it at the next rising edge, half a period later. The flip-flop's master then has too little time to settle, while the hold side has almost a whole period.
- Fix: the flip-flop's clock passes through four CML buffers of 0.2 mA each, which delay the sampling edge by about 130 ps at tt, and its latches are half the first cell's (0.2 mA, 2 kohm), which lightens the modulus output and the last buffer. Because the buffers are CML stages like L3, their delay follows L3's over the corners.
- Tried first: one buffer of 0.3 mA with a 4 um pair, driving the full-size latches through the 14 um coupling capacitors, attenuated the clock to 0.2 V differential, and the setup margin fell to -23 ps at tt. Two buffers with half-size latches gave 94 ps of setup margin at tt, and three gave 59 ps at ss_hot (hand runs, schematic).

With four buffers, `signoff sim signoff/sikor.toml divider` (schematic, every count right and no runt) gave:

| Corner | Setup margin (ps) | Hold margin (ps) | margin_ps | div_delay_ps |
|---|---|---|---|---|
| tt | 142.6 | 129.0 | 129.0 | 321.1 |
| ss_hot | 130.6 | 109.1 | 109.1 | 359.9 |
| ff_cold | 151.6 | 138.9 | 138.9 | 285.7 |
| tt, -40 C | 147.1 | 131.8 | 131.8 | 326.0 |
| tt, 125 C | 102.2 | 99.2 | 99.2 | 317.5 |

The margins are those at 2.52 GHz, the lower of the two frequencies' in every row. A hold margin is the last clean point of the sweep when the next point takes the data at the wrong edge, so it can read up to one fine step (about 16 ps) low.

## First cell at ss_hot with the flat bias currents

With the bias cell's flat currents, IB_DIV is 44.6 uA at ss_hot, where the beta multiplier gave 58 uA, so each tail carried 0.36 mA against 0.46 mA, and the clock from vcobuf fell to 0.22 V differential. The first bench run at ss_hot gave cycles of 4 to 7 clock periods and runts on the first cell's output (hand run of the new bench, schematic).

- Cause: the swing on the 1 kohm loads fell with the tail current, by about a fifth, and the hold pairs no longer regenerated the state within one period of the weak clock. The swing rather than the speed decided it: more tail current with the load cut to keep the swing still failed (below).
- Fix: the first cell's loads are 1.25 kohm (rppd 1 um by 4.5 um), a 0.5 V swing at 0.4 mA. In 30 ns runs at ss_hot, removing the dummies did not help, 8 um clock devices made it worse, and a 10 x tail with the load cut to keep 0.4 V gave no DIV edge at all, while both a 10 x tail at 1 kohm and the 1.25 kohm load counted right.

## Operating point did not converge

The first divider decks stopped at the operating point with a singular matrix at the rppd body node, and later (ratio 27 at tt) with "timestep too small" at time zero.

- Cause: the rppd body terminal (sub!) was a floating local node in every cell. The dynamic nodes of the TSPC flip-flops and of the P latches have no DC path either.
- Fix: the bench ties sub! to ground as a global node and sets rshunt to 1e10 ohm. It also starts the clock sine at a peak rather than at a crossing. The shunt was later lowered to 1e8 ohm, with a transient fallback for the operating point (Divider bench failures, Operating point at 125 C).

## Modulus sequence started on a start-up edge

The first full bench placed the first P change after the third divider edge. At tt the first two cycles then measured 12 and 29 clock periods against 24 and 21.

- Cause: the divider gives four short cycles while its state settles after power-up, so the third edge belonged to the start-up.
- Fix: the lead run now takes its anchor from the first edge that follows two whole cycles of ratio 24.
- The bench has since dropped the lead run. Its modulus logic is held in reset for 4 ns and then steps P on every DIV edge, and every cycle from the first DIV edge after the reset is judged.

## Smaller divider cells tried and not adopted

To speed up the loop simulation we tried cells with fewer devices. None of them is in the design, because the loop was not rerun with them.

- div23_tspc at 28 devices, with the two first stages sharing one clocked PMOS, divided by 16 at ratio 24 (tt lead run): while CK was high the falling modulus output connected a charged inner stack node to the first-stage output, which discharged the precharged second stage. With a clocked PMOS for each first stage (29 devices) the divider bench passed at tt, ss_hot and ff_cold (116.4, 111.9 and 122 ps, schematic).
- div23_cml at 30 and 36 devices, with the P gating moved into L1 as a series steal device, passed tt but not ss_hot: a 50 mV limit cycle in the L1 and L2 loop at 30 devices, and lost cycles after a swallow at 36. The series stack probably steals too little current for the weak ss_hot clock (not confirmed by a probe).

## P window shorter than the divider netlist states

The divider netlist stated that P may change from DIV rising until 1 ns before the next DIV edge. A hand run at tt and 2.40 GHz with every P change placed 1 ns before the next DIV edge miscounted most cycles by 2 to 8 periods, with the TSPC cells of the design as well as with the 29-device variant.

- Cause: every TSPC cell latches its P bit when its own modulus output rises. At tt that is 0.7 ns (MOD1), 2.1 ns (MOD2) and 5.2 ns (MOD3) before the next DIV edge, so P3 must settle about 5.5 ns before that edge. With ratio 21 at 2.52 GHz this leaves about 3 ns after DIV rises.
- Fix: the divider netlist now states the window from the bench, 0.1 ns to 2.0 ns after DIV rises. The bench writes P at 0.1 ns in its 2.40 GHz run and at 2.0 ns in its 2.52 GHz run, and fails when the first P latch of a cycle closes earlier than 2.0 ns after DIV rises.

## Retiming at fast MOS, 125 C and low supply

At ff MOS, 125 C and 1.14 V the retiming flip-flop's clock-to-Q rose steadily with the data delay, and the setup margin was 65.3 ps against 80 (hand run, schematic).

- Cause: at that supply the latch clock from the last buffer (0.4 V swing) left the conducting clock device near triode, and we take it that neither latch phase then got the whole tail current. The master followed the slow tail of the modulus output and regenerated slowly after the edge.
- Fix: the last clock buffer's loads RB4N and RB4P are 3 kohm, a 0.6 V swing, and the master hold pair is 6 um. The margin there rose to 105.9 ps, and every other case that was run keeps at least 103.8 ps. The runs and the variants that were not kept are in Crossing-corner failures.
