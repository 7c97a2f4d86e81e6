Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``. It sets the divider modulus, finds the band,
calibrates the pump current, watches lock, runs standby and relock, and reports all of it in a
16-bit status word. Everything runs on three clocks:

- ph0, the 100 MHz comparison clock, carries the sequencer, the register block, the counter
  windows and the lock detector's history.
- The retimed divider clock carries the modulator, the divider-edge counter and the reference
  watchdog. It runs whenever the oscillator does.
- stb, and up's rising edge, clock the lock detector's sampling flops. Both follow a ph0 edge by a
  fixed delay, so their samples are read on the next ph0 edge.

en low resets every register at once. The ph0 domain leaves reset through a two-flop synchronizer.
The divider domain is released directly, because the oscillator only starts on en and gives no
divider edge for several nanoseconds.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - ``sikor_logic.sv``
     - top: reset synchronizer, falling-edge outputs, output gating, status
   * - ``sikor_seq.sv``
     - sequencer and register block
   * - ``sikor_trim.sv``
     - pump-current code from the three calibration counts
   * - ``sikor_count.sv``
     - divider edges over whole ph0 periods, through a Gray-code synchronizer
   * - ``sikor_lockdet.sv``
     - lock detector
   * - ``sikor_watchdog.sv``
     - reference watchdog on the divider clock
   * - ``sikor_ratio.sv``, ``sikor_mash.sv``
     - channel clamp, modulator freeze, MASH 1-1-1 and modulus
   * - ``sikor_cosim.sv``
     - the top with one input and one output vector for ngspice d_cosim

Ports
-----

The d_cosim vectors list the most significant bit first, in the order below. The output vector
is declared as two Verilog ports, bits 37:32 and 31:0, because the Icarus shim of ngspice keeps
32 bits a port and hangs on a wider one. d_cosim lays the two end to end, so a netlist sees one
38-bit list.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Input
     - Function
   * - 28
     - div
     - retimed divider clock
   * - 27
     - ph0
     - comparison clock
   * - 26
     - stb
     - lock detector strobe, about 3.2 to 3.7 ns after the compared reference edge
   * - 25, 24
     - up, dn
     - PFD outputs
   * - 23
     - en
     - low resets everything
   * - 22
     - stby
     - standby request
   * - 21:10, 9
     - frac[11:0], int25
     - channel word, sampled at enable and at standby exit
   * - 8
     - man
     - manual mode, sampled at enable
   * - 7:4, 3:0
     - man_band, man_trim
     - manual codes

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Output
     - Function
   * - 37:34
     - p[3:0]
     - divider modulus, ratio 16 + p
   * - 33:30, 29:26
     - band, icp_trim
     - oscillator band and pump-current code
   * - 25
     - off_en
     - offset sink enable, never while the PFD is held or a preset is closed
   * - 24:22
     - preset_lo, preset_mid, preset_hi
     - filter preset to vlo, vmid or vhi, at most one closed
   * - 21
     - hold_pfd
     - PFD held in reset
   * - 20:19
     - phsel[1:0]
     - gating phase {PS1, PS0}, 11 for ph270
   * - 18
     - osc_en
     - oscillator enable, high from en except in standby
   * - 17
     - out_en
     - glitch-free enable of the output buffer
   * - 16
     - lock
     - lock flag
   * - 15:0
     - status
     - see Status

Start-up and lock
-----------------

.. list-table::
   :header-rows: 1
   :widths: 10 18 52 20

   * - State
     - Step
     - What happens
     - Leaves after
   * - 0
     - enable
     - oscillator on, vctrl preset to vmid, band 1000, PFD held, word and mode captured, bias
       cell settling
     - 50 ph0 periods (500 ns) from the first active ph0 edge
   * - 1
     - band search
     - 100 ns of settling before each count. Four binary steps of 512-period counts keep a band
       bit when its count is at most W. A fifth count on the other band next to the crossing keeps
       the band whose count lies nearer W.
     - 5 counts, about 26 us
   * - 2
     - calibration
     - 8192-period counts with the preset at vlo, vhi and vmid, 2 us of settling before each, then
       the trim table
     - 3 counts, about 252 us
   * - 3
     - acquire
     - presets open, PFD released on a falling ph0 edge, offset off
     - lock found
   * - 4
     - offset
     - off_en on, detector frozen for the offset settling time, then lock found again with the
       offset rules
     - lock found
   * - 5
     - locked
     - lock and clk_out on
     - loss of lock
   * - 6
     - relock
     - lock must return within 20 us and then hold for 100 us, lock output low throughout
     - 100 us of held lock
   * - 7
     - standby
     - see Standby
     - stby low and the exit freeze

A count is the number of divider edges in W ph0 periods, with the divider at the channel's
ratio and the modulator running, so it is W exactly when the oscillator is on frequency. One count
is 4.8 MHz at W = 512 and 0.3 MHz at W = 8192. Every window opens and closes on a ph0 edge.

The bias cell is switched by en alone and settles within 1 % in 272 to 472 ns (hand transients of
its schematic, bias failure notes), and the pump's own bias brings its UP current to half its
final value 109 to 213 ns after en (187 ns at ss, -40 C and 1.14 V, rows pump_startup and
pump_startup_cold in the sign-off run of e8954b9, extracted pump), so the first search count
waits 500 ns for both, then the 100 ns of state 1. In the logic bench the first window opened 626
ns after en. Standby keeps the bias on, and neither a standby exit nor a restart waits again. A
stby request during the wait is taken when the wait ends, and a reference that is lost during it
sets search_fail but does not shorten it.

search_fail is set, and the sequencer stays in state 1 with the PFD held, when the top band counts
below W or the lowest band counts above W. A successful search clears it.

In acquire, offset and relock, a lock that does not appear within 20 us counts as a failed
attempt and the detector starts over, and so does a loss within the 100 us that a relock must
hold. Two failed attempts in a row start a full search from
band 1000, with clk_out stopped and the offset off.

Calibration
-----------

A parabola C(u) = Cmid + A u + B u^2 runs through the counts at u = -1, 0 and +1 (vlo, vmid, vhi).
At the crossing C = W its slope G obeys G^2 = A^2 + 4 B (W - Cmid), so the gain where the loop will
run is found without solving for u, and without a divider. G is in counts per 0.15 V, and with
W = 8192 a gain of 100 MHz/V at N = 24.3 gives G = 50.57. Because a count already divides by N,
the code aims Icp x gain / N at 400 uA x 100 MHz/V / 24.3. The table compares 4 G^2 with 15
thresholds that lie where two neighbouring codes are equally far from that product.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Code
     - Icp (uA)
     - Gain at the crossing, N = 24.3 (MHz/V)
   * - 0
     - 240
     - above 160.0
   * - 1 to 3
     - 260 to 300
     - 148.1 to 160.0, 137.9 to 148.1, 129.0 to 137.9
   * - 4 to 7
     - 320 to 380
     - 121.2 to 129.0, 114.3 to 121.2, 108.1 to 114.3, 102.6 to 108.1
   * - 8
     - 400
     - 97.6 to 102.6
   * - 9 to 11
     - 420 to 460
     - 93.0 to 97.6, 88.9 to 93.0, 85.1 to 88.9
   * - 12 to 14
     - 480 to 520
     - 81.6 to 85.1, 78.4 to 81.6, 75.5 to 78.4
   * - 15
     - 540
     - below 75.5

A gain more than about 26 % below nominal needs more than 540 uA and ends at code 15.

The parabola is exact for a tuning curve with a linear change of gain, which is the curvature
the first cut showed toward 0.9 V. A symmetric S-shaped curve has a cubic term that three points
cannot see, and there the parabola gives the secant. With the gain 30 % down at both ends of the
window, it reads 5 % high at a crossing 0.15 V from vmid and 12 % high at 0.2 V. At ss_hot the
crossing can lie 0.17 to 0.2 V from vmid, so the vco bench should report the gain at more than
three points before the calibration is trusted there.

Lock detector
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value
   * - sampling
     - up and dn on stb's rising edge, and dn on up's rising edge
   * - error, offset off
     - up or dn high at stb
   * - error, offset on
     - also dn high when up rises, which a legal divider edge (0.42 ns or more after the
       reference edge) never gives
   * - lock
     - 64 clean comparisons in a row and the last 512-period count within 1 of W
   * - loss
     - 4 errors in the last 16 comparisons, or a 512-period count outside W +- 1
   * - frozen
     - whenever the PFD is held, in the offset settling time and in standby, with the history
       cleared

The strobe must come at least 0.3 ns after the largest legal up pulse ends. A standing divider
edge 3 ns late ends its up pulse 3 ns plus the PFD's delay after the reference edge, and neither
the offset rules nor the count can see it, so the strobe must come before that to keep such a
loop from locking. With the strobe at 4 ns, a hand run of the logic bench locked on a standing
3 ns error. Both ends of the window move with the PFD. From the spur bench's balance and pulse
ends the window is 3.22 to 3.61 ns at tt, 3.50 to 3.85 ns at ss_hot and 3.00 to 3.45 ns at
ff_cold, and refdiv2's strobe comes at 3.42, 3.67 and 3.22 ns (refdiv2 notes, Lock strobe from
ph90). The logic bench takes the strobe at 3.42 ns with the typical PFD, at 3.67 ns with the slow
one and at 3.22 ns with the fast one.

Standby
-------

Entry, on stby seen through a two-flop synchronizer:

1. lock and clk_out drop,
2. four ph0 periods later the modulator and the lock detector freeze, the detector's history is
   cleared, the PFD is held, the offset and every preset open,
3. four ph0 periods later the oscillator stops. vctrl stays on C1 with the pump off.

Exit, on stby low:

1. the oscillator restarts and the word is sampled again,
2. the modulator stays frozen for 32 ph0 periods, so runt divider cycles cannot reach it,
3. the PFD is released on a falling ph0 edge with the offset on, and lock is found with the
   offset rules,
4. clk_out and lock open on that lock. A normal exit never sets lol, and a lock that does not
   appear within 20 us sets lol and continues as a relock.

A word that changed during standby, or a standby entered before calibration ended, starts a full
search at exit instead.

Reference watchdog
------------------

A flop in the ph0 domain toggles on every second ph0 edge and reaches the divider domain through a
two-flop synchronizer. Sampling ph0 itself would not work, because in lock every divider edge
follows ph0 by a fixed delay and sees one constant level. With no toggle for 8 divider cycles while
the PFD is released, or 64 while it is held, ref_lost is set, and at once lock drops, lol is set,
the PFD is held and the offset is switched off. Before the first lock this is also search_fail.
ref_lost clears only after the ph0 domain has acknowledged it, so the sequencer never misses a short
loss. Once ph0 is back the sequencer relocks from the kept codes, or starts over when no calibration
had ended.

Until the watchdog acts, every divider edge sets dn and nothing resets it. With the former limit of
64 cycles the logic bench's filter fell from about 0.6 V to the pump's lower rail (0.058 V 1 us
after the loss). With 8 cycles, ref_lost rose 10 divider cycles after the last reference edge and C1
fell from 0.698 to 0.572 V, the level at which vctrl stood 1 us after the loss. The full dn current
(about 0.4 mA into the 5 pF of C2) still takes the pump output to the rail within a few nanoseconds,
so vctrl touches 0.075 V for a few tens of nanoseconds before the pump stops. The relock after the
reference returns completes without a new search.

The limits were chosen so that no normal operation can trip them:

- Each toggle level lasts 20 ns, longer than the slowest divider cycle (29 periods at 2.2 GHz,
  13.2 ns). Every level is then sampled at least once, and the divider sees a change at least
  every third cycle at any rate from 2.2/29 to 2.8/21 GHz and with any modulator sequence, in
  search, calibration, lock and relock.
- A toggle on every ph0 edge was not enough. Its 10 ns levels can fall between two divider
  edges, and near 100 MHz with the phase drifting slowly across ph0 the modulator's alternate
  early and late edges miss it for long runs. A hand sweep with the modulator of ``model/mash.py``
  found runs of 1630 cycles with frac 2048 and 10 to 26 with frac 1365. A hand run of the
  reference-lost case with a limit of 8 and that toggle did not finish its search and calibration.
- At enable the divider can run before the toggle starts. At a standby exit the runt cycles of the
  stop and of the start (two each) and the stale synchronizer can add about nine idle cycles, an
  estimate from the stop and start sequences that no bench simulates. The short limit therefore
  applies only from the first toggle seen after the synchronized PFD hold falls. The hold falls
  32 ph0 periods after a standby exit and eight after enable in manual mode, and a held PFD cannot
  move the filter.

Registers and status
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Register
     - Kept through standby, reset by en
   * - band, icp_trim
     - search and calibration results, or the manual pins in manual mode
   * - frac, int25
     - channel word from enable or the last standby exit
   * - phsel
     - 11 (ph270), the reset value
   * - modulator
     - three accumulators and the carry history

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Bits
     - Field
     - Meaning
   * - 15:12
     - band
     - band code in use
   * - 11:8
     - icp_trim
     - pump-current code in use
   * - 7:5
     - state
     - sequencer state, as in Start-up and lock
   * - 4
     - lol
     - a loss of lock or of the reference since enable (sticky)
   * - 3
     - search_fail
     - no band brings the count through W, or no reference before the first lock
   * - 2
     - ref_lost
     - the watchdog sees no reference now
   * - 1
     - range_err
     - the word is above 25 + 819/4096 and is clamped there
   * - 0
     - offset_on
     - off_en as driven

The status reads 0x8800 in reset.

Manual mode
-----------

With man high at enable there is no search, no calibration and no preset, because the bench
presets the filter itself. band and icp_trim follow man_band and man_trim. The PFD is held for
eight ph0 periods from enable and released on the falling ph0 edge after the eighth rising edge,
and the offset and clk_out open on that same edge. The lock detector runs with the offset rules
and drives lock. Standby works as in automatic mode, except that clk_out opens with the release
at exit.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Default
     - Meaning
   * - SHORT_WINDOW, LONG_WINDOW
     - 512, 8192
     - search and lock counts, calibration counts (ph0 periods)
   * - BIAS_SETTLE
     - 50
     - bias cell settling after enable, before the first search settling (ph0 periods)
   * - SEARCH_SETTLE
     - 10
     - settling before each search count (ph0 periods)
   * - CAL_SETTLE
     - 200
     - preset settling before each calibration count
   * - OFFSET_SETTLE
     - 500
     - settling after off_en rises, a stand-in of 5 us until the phase-domain model gives the
       offset step's settling time
   * - RELOCK_WINDOW, PROBATION
     - 2000, 10000
     - 20 us for a lock to return, 100 us that a relock must hold
   * - WATCHDOG, WATCHDOG_HELD
     - 8, 64
     - divider cycles without a reference toggle, with the PFD released and held
   * - KVCO_MHZ, RATIO_X10, STEP_MV
     - 100, 243, 150
     - the gain and ratio that code 8 suits, and the preset step

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What it checks
   * - ``tb_mash``
     - the modulus on every cycle against an integer model of the MASH 1-1-1, the sum over two
       4096-cycle windows, the running sum, the clamp and the freeze
   * - ``tb_reset``
     - every output known and at its reset value in and after reset, with either clock missing,
       in standby and in manual mode
   * - ``tb_logic``
     - the sequencer in a behavioural loop (below)

``make rtl`` runs the first two in a few seconds. ``make -s logic-bench`` runs all three and prints
``failures = N``, the failed checks of every bench. It exits non-zero when a bench stops early or
prints no count of its checks.

The loop of ``tb_logic`` has 16 bands from 2.24 to 2.68 GHz with steps growing from about 25 to
33 MHz, a gain of 100 MHz/V at vmid that falls to 70 MHz/V at 0.9 V, a PFD with the first cut's
latency and reset width, a pump of 20 uA x (12 + code) with the gated offset, the first-cut filter
integrated exactly between events, and a divider whose cycle is 16 + p oscillator periods. Every
count and timer runs at its product default. The oscillator gives two runt pulses whenever it
starts or stops. Each case starts from a random phase, and the seed is fixed.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Case
     - Expected
     - Covers
   * - target on a band, gain random within +-30 % and at -30 %
     - nearest band, trim within 8 % of the bandwidth target or at the end of the table, lock,
       1000 periods held with W +- 1 edges and a mean divider delay of 1.25 ns
     - R1
   * - target between bands and near a band edge
     - the same
     - R1, R2
   * - slow PFD (0.40 ns latency, 0.47 ns reset), strobe at 3.42 and 3.67 ns
     - lock held, no lol
     - D12
   * - curved tuning, crossing 0.12 V above and below vmid, and an S-shaped tuning
     - trim within 8 % where the secant would miss by 9 to 14 %
     - D21
   * - enable
     - first search window no earlier than 500 ns after en, at the vmid preset with the PFD held
     - bias cell
   * - reference never arrives
     - search_fail, ref_lost and lol set, PFD held, then a normal start when it comes
     - R5, specification
   * - reference lost after lock, back 20 us later
     - ref_lost within 12 divider cycles of the last reference edge, C1 at least 0.15 V above the
       pump's lower rail, within 1 us lock low, lol set, pump off, clk_out kept, then relock on
       the kept band within 130 us
     - R5, R8
   * - band out of reach above and below
     - search_fail, PFD held at the vmid preset
     - specification
   * - open loop 0.4 % fast and slow
     - no lock, two failed attempts start a new search
     - R6
   * - standing error 3 ns late and early
     - no lock
     - R6
   * - standing error 3 ns late with the slow PFD and the strobe at 3.67 ns, and with the fast
       PFD (0.205 ns latency, 0.24 ns reset) and the strobe at 3.22 ns
     - no lock
     - R6, D12
   * - divider edge 0.5 ns early after offset enable
     - lock held at 0.5, 2.0 and 1.25 ns, lost within 100 periods at -0.5 ns
     - D23
   * - standby cycle
     - lock and clk_out off before the oscillator stops, filter charge held 100 us, modulator
       state kept through the runts, relock within 20 us on the kept codes, no lol, clk_out only
       on the new lock
     - R7, S2
   * - channel change of 40 MHz in standby
     - full search at exit, new band, no lol
     - R9
   * - word out of range
     - range_err, ratio sum of the clamped word over 8192 cycles
     - specification
   * - loop railed 1.5 MHz and 0.4 % short
     - lol, lock stays low, two failed relocks, full search, lock on a higher band
     - R9, S4
   * - manual mode
     - codes from the pins, no preset, release after eight rising edges on a falling edge,
       offset and clk_out with the release, lock, standby and exit
     - loop bench
   * - a reset in each of the eight states
     - every output at its reset value, then a new search
     - specification

The planted fault ``tests/faults/watchdog_samples_ph0.patch`` makes the watchdog sample ph0
instead of its toggle, and the logic bench must then report failures.
