Phase-domain model
=================

The model in ``model/`` predicts the loop's bandwidth, peaking, jitter, temperature headroom,
relock time and fractional spurs at one corner from figures that the block benches measure at that
corner. The model bench fills a ``CornerInputs`` record (``model/inputs.py``) and calls
``model.run(inputs)``, which returns a dict of figures. A figure whose input is None is left out,
so the bench fails that row. Every noise and jitter figure is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient.

Linear loop
-----------

The loop gain from divider phase back to divider phase is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s} e^{-s t_r}

with K\ :sub:`vco` in Hz/V, Z(s) the measured transimpedance from pump current to the oscillator's
tuning node behind its control port, N the channel's mean ratio and t\ :sub:`r` the PFD's reset
width (the pump current ends that long after the divider edge). The closed loop is
H = G / (1 + G). ``bw_mhz`` is the first frequency where \|H\| falls 3 dB, and ``peaking_db`` is
the maximum of \|H\| in dB.

I\ :sub:`cp` is the calibrated current. The model repeats the logic's calibration: three
8192-period counts at vlo, vmid and vhi (0.375, 0.5 and 0.625 of vdd) on the measured tuning
curve, the slope where the parabola through them meets the window count, and the trim table of
``rtl/sikor_trim.sv``, which keeps I\ :sub:`cp` K\ :sub:`vco` / N near that of code 8 at
100 MHz/V. The pump figures are measured at ``trim_code`` and scaled by (12 + code) /
(12 + trim_code). The model bench simulates the chosen band at vlo, vmid and vhi at the corner's
temperature, so each count comes from a simulated point and not from a curve drawn between others.

``bw_mhz`` and ``peaking_db`` are the worst over the corner's own temperature and, when
``tuning_at`` and ``icp_at`` are given, -40 and 125 C with band and trim fixed. At the ends the
oscillator gain comes from ``tuning_at`` at the voltage that holds the channel, the pump current
from ``icp_at``, and the filter's resistors follow the PDK's rppd temperature coefficients. The
per-temperature figures are printed as ``bw_corner_mhz``, ``bw_cold_mhz``, ``bw_hot_mhz`` and the
matching ``peaking_*_db``.

Loop filter
-----------

The oscillator's control port (about 2.7 pF behind 2.7 kohm when the filter was sized, and
2.62 pF behind 1.14 kohm after the varactor bias change, vco bench at tt, schematic) adds to C3
through R3 at loop frequencies, so the first cut's R3 C3 pole near 9 MHz acts nearer 4 MHz and the first cut has
43 degrees of margin and 2.8 dB of peaking at tt. The port belongs to the oscillator, so R3 and
C3 were cut until R3, C3 and the port together sit at 18 MHz, and the loss of filtering was taken
back with a larger C2. C1 was then raised to move the zero down until peaking held with
margin over the corners, which lengthens the settling tail.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Drawn
     - Reason
   * - R1
     - 5.0 kohm
     - 4.9 kohm
     - 2.0 MHz at 400 uA, 100 MHz/V and N = 24.33
   * - C1
     - 126 pF
     - 146 pF (108 units)
     - zero at 222 kHz, peaking under 2 dB at every corner
   * - C2
     - 5.0 pF
     - 6.5 pF (5 units)
     - filter pole near 3 MHz, which holds the modulator's jitter
   * - R3, C3
     - 8 kohm, 2.2 pF
     - 2.5 kohm, 1.0 pF
     - with the port, poles at 17.8 and 139 MHz instead of 11.6 and 55 MHz

We sized the values with ``python3 -m model.sweep``, which runs the linear loop over the PDK's
rppd and cap_cmim corners (sheet 234 to 286 ohm, capacitance 0.9 to 1.1), an Icp Kvco error of
+-6 % (trim step and calibration) and a port capacitance of 0.83 to 1.2 times 2.7 pF, with Icp R1
held as the bias intends. Its output (model, first-cut pump and oscillator figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Peaking, worst (dB)
     - Quantization, worst (ps, estimate)
     - 1 ns step within 10 ps (us)
   * - tt
     - 1.86 to 2.08
     - 1.69
     - 1.08
     - 2.03
   * - ss_hot
     - 1.81 to 2.05
     - 1.85
     - 0.84
     - 2.36
   * - ff_cold
     - 1.86 to 2.11
     - 1.82
     - 1.40
     - 1.71

The first cut gives 2.79 to 3.97 dB of peaking in the same sweep. The price of the new values is
a reference ripple about 11 dB larger (\|Z\| at 100 MHz 19.6 ohm against 5.5 ohm), which the
spur bench judges, and a settling tail about 0.25 us longer. A hand run of the linear loop on the
kit's .ac of the drawn filter at each corner, behind an ideal 2.7 kohm, 2.7 pF port, gave 1.96,
1.92 and 2.00 MHz with 1.6, 1.5 and 1.8 dB of peaking at tt, ss_hot and ff_cold (model on the
schematic filter).

Time-domain model
-----------------

The model takes one update per comparison period T. The divider edge of period k lands

.. math::

   d_k = d_0 + e_k + S_k / f_0, \qquad S_{k+1} = S_k + N_k - \bar N

after its reference edge, where d\ :sub:`0` is the delay at which the measured pump curve gives
zero net charge, e\ :sub:`k` the loop's own phase error and S\ :sub:`k` the modulator's
accumulated phase in oscillator periods. N\ :sub:`k` is the ratio set at edge k, which is the length
of the divider period from edge k to edge k + 1. The charge Q(d\ :sub:`k`) is read from the pump
curve (linear past its ends with the slope of its last nanosecond, full-period UP or DN beyond one
period, where a reference edge slips) and enters the filter's state space (R1 C1 C2 R3 C3 with RP
CP, from ``filter_values``) at d\ :sub:`0` into the period. The tuning node's mean over the period
sets the frequency through the measured tuning curve, and the timing advance grows by
T (f - f\ :sub:`0`) / f\ :sub:`0`. The matrix exponential and its integrals over one period make
the update exact for the linear filter.

A 1 ns step on the first cut at tt undershoots by 338 ps at 0.42 us and settles within 10 ps
after 1.77 us (model, first-cut figures). The first whole transistor loop run at tt undershot by
310 ps at 0.38 us, which only a model with the port reproduces. The drawn filter undershoots by
212 ps at 0.41 us. ``step_response``
is the function that the loop bench compares with its settling run.

Noise and jitter
----------------

Jitter is integrated from 10 kHz to 50 MHz and every part is an estimate.

- Modulator quantization is simulated in the time domain with the bit-true MASH 1-1-1
  (``model/mash.py``, compared cycle by cycle with ``rtl/sikor_mash.sv``) through the measured pump
  curve, so folding by the pump's residual nonlinearity is included. The output's timing advance
  over 32768 periods after 2000 periods of settling gives the rms from a Hann-window periodogram.
  The worst of eight channels is taken (frac 1365, 1, 5, 4091, 2047, 2053, 1025 and 683), each at
  the corner's control voltage and oscillator gain. The linear estimate
  2 \|H\|\ :sup:`2` (2 sin(pi f T))\ :sup:`4` / (12 f\ :sub:`ref` f\ :sub:`0`\ :sup:`2`) is
  printed beside it.
- Pump, offset source and bias: the current PSD times its duty, referred to input timing by
  (I\ :sub:`cp` f\ :sub:`ref`)\ :sup:`2`, through \|H\|\ :sup:`2`.
- Reference path and PFD, and the divider: edge-timing PSDs through \|H\|\ :sup:`2`. The divider's
  may be absent, and the total is then taken without it.
- Filter resistors: 4kTR of R1, R3 and RP at the corner's values and temperature, each through
  its own transfer to the tuning node and K\ :sub:`vco` / f, through \|1 / (1 + G)\|\ :sup:`2`.
- Oscillator: L(f) = Gamma\ :sub:`rms`\ :sup:`2` (i\ :sub:`n`\ :sup:`2`/df) /
  (2 q\ :sub:`max`\ :sup:`2` (2 pi f)\ :sup:`2`) per sideband, after "A General Theory of Phase
  Noise in Electrical Oscillators" (Hajimiri and Lee, IEEE JSSC, 1998), with Gamma\ :sub:`rms`
  from the measured impulse sensitivity, through \|1 / (1 + G)\|\ :sup:`2`. The noise current is
  taken as the tank's white noise, so flicker upconversion through the ISF's mean is not included.

``jitter_ps`` is the root sum of squares and needs the pump, reference and oscillator inputs.
``model.plot_noise(inputs, path)`` writes the phase noise by source as a small PNG.

Fractional spurs
----------------

``frac_spur_dbc`` is the largest line between 15 kHz and the loop bandwidth in the same
time-domain runs, with a flat-top window, as 20 log10(pi f\ :sub:`0` a) for a timing line of
amplitude a. The channels include ones next to an integer and next to a half-integer, where the
fractional spur falls in band. The model has no random noise, so every part of its spectrum is a
line. Nonlinearity in the pump, which the gated offset keeps small, raises these lines, as
"Spurious-Tone Suppression Techniques Applied to a Wide-Bandwidth 2.4GHz Fractional-N PLL" (Wang,
Swaminathan and Galton, ISSCC 2008, paper 19.2) describes.

Band search and temperature ramp
--------------------------------

The search is the logic's: four binary 512-period counts from band 1000 at vmid, keeping a bit
when the count is at most W, then a fifth count on the neighbour across the crossing, keeping
whichever of the last two counts is nearer W (the fourth on a tie). A count is
floor(f W / (N f\ :sub:`ref`) + phase), and the start phase is taken at 0, 0.5 and 0.999.

``ramp_headroom_mv`` searches at -40 C and at 125 C, then ramps quasi-statically to the other end
in twelve steps with the band fixed, solving ``tuning_at`` for the control voltage that holds the
channel. Headroom is the least distance from 0.30 and 0.90 V, negative outside. The channels are
2.40 GHz, 25 + 819/4096 times 100 MHz, every 2 MHz between them, and the points where the nearer
band changes at vmid, +-0.2 MHz. ``ramp_headroom_ends_mv`` and ``ramp_headroom_between_mv`` give
the two groups, and ``ramp_search_failures`` counts the searches that would set search_fail.

Relock
------

``relock_us`` starts with 100 us of standby, in which ``leak_a`` flows out of the filter with the
pump off. At exit the oscillator needs ``vco_start_s`` and the modulator stays frozen for 32
periods, and the PFD is released after the later of the two. The loop then relocks with the
offset on from a divider phase anywhere in the period (24 phases, the worst is taken). The figure
is the time from exit to the end of the last period whose mean frequency is more than 1 ppm off.
The modulator's quantization is left out of this run, because alone it moves the per-period
frequency by about 80 ppm rms at tt (model) and no per-period criterion could settle.

Spur reduction
--------------

``spur.reduction_db(i1, d1, i2, d2, delta)`` gives the reference spur of the gated offset against
a fixed offset of equal average current,

.. math::

   20 \log_{10} \frac{I_1 \sin(\pi d_1)}{\left| I_1 \sin(\pi d_1) - I_2 \sin(\pi d_2) e^{j 2 \pi \Delta} \right|}

from the first Fourier terms of the pulse and the window ("Dynamic Current-Matching Charge Pump
and Gated-Offset Linearization Technique for Delta-Sigma Fractional-N PLLs", Lin, Ti and Liu,
IEEE TCAS-I, 2009, section III.B). It refuses a pulse as wide as the window or wider, duty cycles
outside 0 to 1, an offset of more than half a period and anything but finite real numbers.
``gating_gain_linear_db`` applies it to the corner's currents, window and PFD latency.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Needs
     - Meaning
   * - ``bw_mhz``, ``peaking_db``
     - always (ends with ``tuning_at`` and ``icp_at``)
     - worst over the corner's temperature and the ramp's ends
   * - ``jitter_ps``
     - pump, reference and oscillator noise
     - total estimate, worst channel
   * - ``jitter_<source>_estimate_ps``
     - that source's inputs
     - quantization (time domain), quantization_linear, pump, reference, divider, resistors,
       oscillator
   * - ``ramp_headroom_mv``
     - ``tuning_at``
     - least headroom over both search ends and all channels
   * - ``relock_us``
     - ``vco_start_s``
     - worst relock from standby exit
   * - ``frac_spur_dbc``
     - always
     - worst in-band line
   * - ``trim_code``, ``kvco_estimate_mhz_per_v``, ``phase_margin_deg``
     - always
     - calibration and margin, printed only

Three fields were added to the record, all with defaults: ``trim_code`` (8), the code at which
the pump was measured, ``icp_at`` (None), the pump current at another temperature, and
``vco_start_s`` (None), the oscillator's restart after standby.

Tests
-----

``tests/test_model.py`` checks the spur figures and garbled input, a second-order loop against
its closed forms, the filter against an independent nodal solution, the trim table, the band
search in both orders, the ramp and the noise integrals. ``tests/test_model_rtl.py`` compares the
modulator and the trim table with the RTL in Icarus. ``tests/test_model_phase.py`` compares the
time-domain step with the continuous loop, the relock with its definition, and the quantization
jitter with its linear estimate, and checks that the filter with R1 at half its value fails
bandwidth and peaking.
