Model notes
===========

1. Method
---------

The model builds the far-end eye by superposition of the driver's single-bit
response, which is taken from transistor runs at the same corner. The model
bench ``bench/model.tcl`` runs one ngspice deck (``bench/model/pulse.sp``)
that contains the driver of ``ip/driver.sp`` with its leaves, the transmit
pads, the 6 dB ladder and the far-end load of ``channel/pads.sp``. The
driver's input comes from a copy of the select stage of ``mux2_halfrate``
(its rppd loads, its 1.2 mA tail, the clock pair held on from a follower and
30 fF of wire at each output), whose bases are driven through 50 Ω with
25 ps edges, so the input swing follows the corner as in the lane (612, 665
and 563 mVppd at tt, ss and ff). The tails take vbn through 50 Ω
from a source set for 100 µA a unit at V_DS = 0.6 V, as in the driver
benches. The calibration code is the one nearest 50 Ω from a DC sweep of a
separate pull-up leg. For each peaking code that the deck lists, the deck
runs a ``.noise`` analysis of the pad voltage and a 2.5 ns
transient of one 1 bit after a steady 0, with steps of at most 3 ps (within
1 mV of a 2 ps run in the eye, at half its time).

The model searches exactly the codes that the deck in its run folder lists,
and the deck lists code 15 alone. The driver's first stage was given a lower
gain for the far-end eye at ff (driver notes, section 13), and with it the
output pair's settled steering at ss falls under 0.60 of the tail below code
12 and sits at 0.605 and 0.614 at codes 12 and 13, so the search was first
cut to codes 14 and 15. With those two the model chose code 14 at tt and ss
and code 15 at ff, and the lane at tt gave 198.7 mV at code 14. The
transistor runs of the whole PRBS7 pattern (``driver_prbs`` on the extracted
core) put code 15 ahead of code 14 at every corner, by 16.6 mV at tt,
10.8 mV at ss and 16.6 mV at ff, while the model's pattern eye puts code 14
ahead at tt (194.6 against 188.0 mV) and ss (186.1 against 172.8 mV). The
model adds the ringing of code 15's single-bit response linearly, and in a
pattern the output pair, which steers its whole tail on every transition at
that code, clips much of it (section 4). The search therefore holds code 15
alone. Codes 0 to 14 remain in the driver for the peaking range and for
channels other than the 6 dB one.

The 6 dB far end is taken from the transistor run through the SPICE ladder,
which is what the lane sees. Beyond the 2.5 ns of the run, by which time the
pad pulse has settled within 0.05 mV, and for the whole 2 dB channel, the far
end is the pad pulse carried by the line's transfer
from ``channel/rlgc.param``, in which :math:`Z_L` is the far-end 50 Ω and
200 fF of one line. The transfer depends only on the line and its far-end
load, so the driver's own output impedance does not enter it. The 2 dB case
keeps the pad voltage of the 6 dB run, so the differing reflections of the
shorter line are left out. On the 6 dB channel the two routes differ by up to
8 mV of a 225 mV pulse and by 6 mV in the pattern eye (tt, code 15), which is
the ladder's own difference from the distributed line.

The model uses the following equations, with T = 100 ps and bits
:math:`b_n \in \{0, 1\}` or symbols :math:`s_k = \pm 1`.

.. math::

   p(t) &= v(t) - v(0), \qquad v(t) = v(0) + \sum_n b_n\, p(t - nT) \\
   T_{line}(f) &= \frac{1}{\cosh \gamma l + (Z_0 / Z_L) \sinh \gamma l} \\
   c_k(x) &= p(t_c + x + kT) \\
   y &= s_0 c_0 / 2 + D + n, \qquad D = \sum_{k \ne 0} s_k c_k / 2,
   \qquad n \sim N(0, \sigma_n^2) \\
   \mathrm{BER}(v, x) &= \tfrac12 P(c_0/2 + D + n < v) + \tfrac12 P(-c_0/2 + D + n > v) \\
   \mathrm{BER}_j(v, x) &= \int \mathrm{BER}(v, x - \tau)\, g(\tau)\, d\tau,
   \qquad g = N(0, \sigma_j^2)

Here :math:`t_c` is the middle of the span where the pulse stays above half
its peak, and x is the sampling offset from it. The decided bit stays k = 0
while the jitter moves the sampling instant, so a sample that lands in a
neighbouring bit counts as an error when that bit differs. The eye height is
the largest threshold range, over all offsets, in which
:math:`\mathrm{BER}_j \le 10^{-12}`. The eye width is the offset range at the
mid level in which the same holds. D is built on a 50 µV grid, each cursor
splitting it into two copies shifted by :math:`\pm c_k/2`, rounded to the
nearest bin. Offsets are 1 ps apart over 1.5 UI, and the far-end record is
8 ns long.

The bench takes 74 s of CPU at tt, 86 s at ss and 61 s at ff, of which the
model itself takes 16 to 20 s.

The pattern eye repeats PRBS7 (x^7 + x^6 + 1) by the same superposition and
takes the lowest sampled 1 less the highest sampled 0 at the best offset,
with jitter and noise off. This is the figure that the lane compares with
its transistor eye (``model_agreement``, within 20 %).

2. Jitter and noise
-------------------

The model assumes the jitter and noise in the following table. The BER of
1e-12 is an estimate of the model under these assumptions, never a measured
rate.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Random jitter
     - 1 ps RMS
     - stated, not simulated: the board's 5 GHz clock, the clock receiver
       and the half-rate mux, which sit ahead of the driver runs
   * - Voltage noise
     - 1.06, 1.09 and 1.00 mV RMS at the 6 dB far end at tt, ss and ff,
       code 15, extracted driver (model runs of section 3)
     - ``.noise`` of the pad voltage, 1 MHz to 30 GHz, at each code and
       corner, carried to each far end by :math:`|T_{line}(f)|^2`
   * - Target BER
     - 1e-12
     - the specification's eye rows

The noise run holds every device of the driver, the select-stage copy
that feeds it and the bias stand-in (a source behind 50 Ω on vbn). The far-end termination
and the line's resistance are left out. A trial run of the far-end noise
taken directly, at tt and code 15 with the earlier 10 Ω output degeneration,
gave 0.823 mV, the same as the pad route, so they add nothing visible. The
transient runs carry no noise, because trnoise cannot be seeded, so noise
enters the eye only through this figure.

3. Results
----------

The figures below come from the model on the extracted driver core of
commit c77e3e7, searching code 15 alone (``signoff sim signoff/rovex.toml
model --corner tt,ss,ff`` at commit 10e941c).

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel
     - Code
     - Eye height
     - Eye width
     - PRBS7 pattern eye
   * - tt
     - 6 dB
     - 15
     - 170.5 mV
     - 0.741 UI
     - 188.0 mV
   * - tt
     - 2 dB
     - 15
     - 195.3 mV
     - 0.753 UI
     - 219.0 mV
   * - ss
     - 6 dB
     - 15
     - 157.0 mV
     - 0.700 UI
     - 172.8 mV
   * - ss
     - 2 dB
     - 15
     - 200.6 mV
     - 0.703 UI
     - 223.7 mV
   * - ff
     - 6 dB
     - 15
     - 179.1 mV
     - 0.783 UI
     - 198.2 mV
   * - ff
     - 2 dB
     - 15
     - 212.5 mV
     - 0.791 UI
     - 232.9 mV

The statistical eye stays below the specification's 200 mV on the 6 dB
channel at every corner. With codes 14 and 15 searched (commit d5578d7) it
was 175.1, 165.4 and 179.1 mV at codes 14, 14 and 15, and on the 2 dB
channel code 14 gave 205.8 mV at tt and 228.4 mV at ff, so a 2 dB channel
loses 10 to 16 mV to the single code. ``doc/bathtub.png`` was made by an
earlier driver and was not redrawn.

3.1 Top code on the 2 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the model runs on the extracted core of commit b35fdeb
(``signoff sim signoff/rovex.toml model``, every code searched), the 2 dB
channel's best code was 15 at ss and ff, above the 6 dB channel's 14 at ss.
That comes from the driver, not from the search. Below the top codes the
launch falls short of its settled level within one bit, so on the short
channel the main cursor still rises with the code, from 224.8 mV at code 10
to 288.8 mV at code 15 at ss, while the ringing of the active-inductor loads
at +2 UI grows from -4.2 to -38.1 mV. The main cursor gains more than the
ringing costs, and the statistical eye rises to the top code (200.9 mV at
code 14 and 213.6 mV at code 15, ss). On the 6 dB channel at ss, code 15
adds 16.7 mV of main cursor but 12.1 mV at +1 UI and 8.8 mV more ringing at
+2 UI, so code 14 gives the larger eye (167.6 against 164.8 mV). The cursors
are the model's pulses sampled at its centre. The choice was the model's
correct answer for that driver. Since section 1 holds code 15 alone, the
2 dB channel takes code 15 too.

4. Limits
---------

Superposition assumes a linear driver. Only the response to a rising bit is
taken, so an output pair that compresses unequally on the two levels is not
seen, and the lane's comparison is the check on it. At code 15 the output
pair steers its whole tail on every transition, and the model's pattern eye
at ss is 172.8 mV against 209.6 mV from ``driver_prbs`` on the extracted
core, which is why the search holds that code alone (section 1). The 2 dB pulse leaves
out the shorter line's reflections at the driver. ISI more than 75 UI after
the peak is dropped, which is about 0.6 % of the launch in the line model.

5. Bound at 8 mA
----------------

The statistical eye row is out of reach at the specification's 8 mA tail,
and the three attempts of the driver notes (section 10) are recorded in
``doc/records``. The bound comes from the design review of the built slice
(finding V7), computed outside the project on the project's ladder with a
364 fF transmit pad, 1 ps RMS of jitter and 1 mV RMS of noise. It is given
in the following table, as the statistical eye at BER 1e-12 of the best
driver of each kind whose transitions are bounded by the tail.

=========================================  ===========  ==========
Driver                                     Ideal edges  20 ps edges
=========================================  ===========  ==========
best two- or three-tap, UI-spaced          190.0 mV     182.4 mV
half-UI pulse shaping                      203.3 mV     191.0 mV
=========================================  ===========  ==========

Without noise the best two-tap driver's worst-case eye is 197.2 mV. No
driver on this tail and channel with real edges therefore reaches 200 mV,
and the row stays printed as unmet with the model's best figure (section 3).
