Channel notes
=============

1. ESD capacitance measure
--------------------------

The first ``channel_esd_cap`` deck measured the pad current with
``par('imag(i(vpad))')``, which ngspice rejects because ``imag`` is not a
function of its expression parser. Measures on ``vi()`` and ``vdb()`` then
stopped the run with "no data saved" until the probed vectors were listed in a
``.save`` line. The deck now turns the pad current into a voltage with a
current-controlled source at the bench's edge and saves that node. ngspice
still prints a harmless "can't parse" warning for each such measure.

2. Transient run twice
----------------------

A ``.control`` block with ``run`` made ``ngspice -b`` simulate
``channel_pulse`` twice, once for the block and once more as the batch run.
The second pass printed every ``param`` measure as failed. A ``quit`` at the
end of the block ends the run after the waveforms are written.

3. Ladder sections
------------------

With 14 sections the 2 dB ladder differed from the line model by 2.0 % of the
launch amplitude (``channel_pulse``, tt), too close to the 2.5 % test limit.
It now has 16 sections of 4.4 ps and differs by 1.5 %. The 6 dB ladder has 40
sections of 5.2 ps and differs by 1.7 %.

4. Lossless known answer
------------------------

The lossless-line test first cut the spectrum at 100 GHz and overshot the unit
pulse by 0.9 %, which is ripple from the corners of the trapezoid. The test
now takes the spectrum to 400 GHz. The lossy channels keep the 100 GHz default,
because they remove far more than that ripple.
