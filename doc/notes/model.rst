Model notes
===========

1. Method
---------

The model builds the far-end eye by superposition of the driver's single-bit
response, which is taken from transistor runs at the same corner. The model
bench ``bench/model.tcl`` runs one ngspice deck (``bench/model/pulse.sp``)
that contains the driver of ``ip/driver.sp`` with its leaves, the transmit
pads, the 6 dB ladder and the far-end load of ``channel/pads.sp``. The
driver's input is fed at the top CML level of ``mux2_halfrate`` through its
250 Ω collector loads, with 25 ps edges. The tails take vbn through 50 Ω
from a source set for 100 µA a unit at V_DS = 0.6 V, as in the driver
benches. The calibration code is the one nearest 50 Ω from a DC sweep of a
separate pull-up leg. For each peaking code
0 to 15 the deck runs a ``.noise`` analysis of the pad voltage and a 2.5 ns
transient of one 1 bit after a steady 0, with steps of at most 3 ps (within
1 mV of a 2 ps run in the eye, at half its time).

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
     - 0.74 to 0.96 mV RMS at the 6 dB far end, best code, on the
       schematic driver, and 0.76 to 0.99 mV on the extracted driver (CI
       run at commit 4444255)
     - ``.noise`` of the pad voltage, 1 MHz to 30 GHz, at each code and
       corner, carried to each far end by :math:`|T_{line}(f)|^2`
   * - Target BER
     - 1e-12
     - the specification's eye rows

The noise run holds every device of the driver, the 250 Ω source resistors
and the bias stand-in (a source behind 50 Ω on vbn). The far-end termination
and the line's resistance are left out. A trial run of the far-end noise
taken directly, at tt and code 15 with the earlier 10 Ω output degeneration,
gave 0.823 mV, the same as the pad route, so they add nothing visible. The
transient runs carry no noise, because trnoise cannot be seeded, so noise
enters the eye only through this figure.

3. Results
----------

The peaking-code table below comes from the model on the schematic driver
with estimated wire loads (``bench/model.tcl`` under
``signoff sim ... model``, one run for each corner). The best code is the one
with the largest statistical eye height.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel
     - Best code
     - Eye height
     - Eye width
     - PRBS7 pattern eye
   * - tt
     - 6 dB
     - 15
     - 195.3 mV
     - 0.827 UI
     - 214.4 mV
   * - tt
     - 2 dB
     - 15
     - 257.3 mV
     - 0.820 UI
     - 275.9 mV
   * - ss
     - 6 dB
     - 14
     - 178.4 mV
     - 0.798 UI
     - 199.1 mV
   * - ss
     - 2 dB
     - 15
     - 231.7 mV
     - 0.787 UI
     - 252.7 mV
   * - ff
     - 6 dB
     - 15
     - 189.8 mV
     - 0.811 UI
     - 214.0 mV
   * - ff
     - 2 dB
     - 15
     - 266.9 mV
     - 0.842 UI
     - 285.8 mV

The driver is the one with 7 Ω output degeneration and 2.7 kΩ of stage-3
base resistance at the top code. On the 6 dB channel the best code is the
highest or next to it at every corner, so the driver has little peaking to
spare there, and the statistical eye stays below the specification's 200 mV
at every corner. ``doc/bathtub.png`` holds the bathtub at ss, 6 dB channel,
best code, from the same model run.

4. Limits
---------

Superposition assumes a linear driver. Only the response to a rising bit is
taken, so an output pair that compresses unequally on the two levels is not
seen, and the lane's comparison is the check on it. The 2 dB pulse leaves
out the shorter line's reflections at the driver. ISI more than 75 UI after
the peak is dropped, which is about 0.6 % of the launch in the line model.
